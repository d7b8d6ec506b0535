import math
from pathlib import Path

import numpy as np
import pytest

from model import design_space as ds

W = 2 * math.pi * ds.F_CHAR
CASES = Path(__file__).parent / "cases/design_space"

# Figures of the vco and amplitude benches at tt on the extracted core, typed in from
# build/runs/vco_tt/spec/vco/tt/run.log and build/runs/amp_tt/spec/amplitude/tt/run.log
# (signoff sim signoff/pll.toml vco|amplitude --corner tt, on d15059d).
BENCH_TT = {
    "f_low_ghz": 3.7408265581, "f_high_ghz": 4.4510884358, "overlap_pct": 100.69976330,
    "band_reach_step": 1.0096555563, "lock_band": 9, "trim_table": 9,
    "kvco_05_mhz_v": 110.93276765, "kvco_09_mhz_v": 93.729126184, "kvco_13_mhz_v": 102.73660007,
    "kvco_ratio": 1.1835463764, "core_conductance_ms": 11.692010700, "tank_loss_ms": 0.71559070000,
    "startup_margin": 3.9197583095, "margin_f_ghz": 3.6648620000, "tail_top_ma": 5.8402743782,
    "amp_top_mv": 670.15705000,
}
# coil loss across the tank at Q = 10, the same vco run (g_q10_at at f_resonance)
BENCH_G_Q10 = (3.664862e9, 2.2672e-3)

# Wiring terms of that run's extracted core (build/extracted_merged/vco_core.spice) by
# read_wiring, fF a side.
WIRING_TT = ds.Wiring(
    node=134.586e-15, tail=143.55e-15,
    top_plate={"analog_high_p": 36.22e-15, "analog_low_p": 36.255e-15, "bank0_p": 12.913e-15,
               "bank1_p": 24.349e-15, "bank2_p": 50.612e-15, "bank3_p": 99.574e-15},
    gate={"analog_high_p": 55.041e-15, "analog_low_p": 55.262e-15, "bank0_p": 24.156e-15,
          "bank1_p": 42.72e-15, "bank2_p": 82.682e-15, "bank3_p": 160.447e-15})


def synthetic_devices(core):
    """A pair of 2.3 fF and 0.3 mS per um, gm of 0.33 mS per um, and flat varactors."""
    widths = np.array(ds.WIDTHS, dtype=float)
    voltages = ds.SWEEP.astype(float)
    step = np.where(voltages > 0.3, 1.0, 0.0)
    return ds.Devices(
        widths=widths, c_nmos=2.3e-15 * widths, gm=0.33e-3 * widths, gds=0.03e-3 * widths,
        v_var=voltages, c_lvt=1.44e-15 + 2.52e-15 * step, g_lvt=np.full(voltages.size, 1e-6),
        c_hvt=1.5e-15 + 1.6e-15 * step, g_hvt=np.full(voltages.size, 1e-6),
        mim_area=2e-15, mim_perimeter=0.15e-15, c_load=30e-15, g_load=0.1e-3,
        c_tail_off=200e-15, c_tail_switch=[20e-15, 40e-15, 80e-15, 160e-15, 320e-15],
        resistors={varactor.bias: 1 / (1000 * varactor.bias[1]) + 0j for varactor in core.varactors})


def zero_wiring(core):
    gates = {varactor.gate: 0.0 for varactor in core.varactors}
    return ds.Wiring(node=0.0, top_plate=dict(gates), gate=dict(gates))


def device_log(devices):
    lines = []
    for index in range(len(ds.WIDTHS)):
        lines.append(f"nmos {index} {devices.gm[index]} {devices.gds[index]}")
        lines.append(f"pair {index} 0.01 {-devices.c_nmos[index] * W}")
    for tag, (w, l) in ((1, (10, 10)), (2, (30, 5))):
        c = ds.mim_capacitance(w, l, devices.mim_area, devices.mim_perimeter)
        lines.append(f"mim {tag} 0 {-c * W}")
    lines.append(f"load 0 {-devices.g_load} {-devices.c_load * W}")
    lines.append(f"tailnet 0 0 {-devices.c_tail_off * W}")
    for bit, c in enumerate(devices.c_tail_switch):
        lines.append(f"tailnet {bit + 1} 0 {-(devices.c_tail_off + c) * W}")
    for (w, l), y in devices.resistors.items():
        lines.append(f"res {w} {l} {-y.real} {-y.imag}")
    for index, v in enumerate(devices.v_var):
        lines.append(f"var {v} {-devices.g_lvt[index]} {-devices.c_lvt[index] * W} "
                     f"{-devices.g_hvt[index]} {-devices.c_hvt[index] * W}")
    return "\n".join(["ngspice banner", *lines, "done"])


def test_spice_numbers():
    assert ds.spice_number("10f") == pytest.approx(1e-14)
    assert ds.spice_number("1meg") == pytest.approx(1e6)
    assert ds.spice_number("2.5M") == pytest.approx(2.5e-3)
    with pytest.raises(ValueError):
        ds.spice_number("vss")


def test_core_netlist_reads_the_sized_devices():
    core = ds.read_core()
    assert core.width == 72 and core.length == 0.15
    bank = sum(v.units for v in core.varactors if v.group == "bank")
    analog = [v.units for v in core.varactors if v.group != "bank"]
    assert bank == 22 + 44 + 88 + 176
    assert analog == [58, 58]
    assert {v.gate for v in core.varactors} == set(WIRING_TT.gate)
    assert ds.bank_bits(core) == [0, 1, 2, 3] and ds.top_band(core) == 15
    assert len(core.tail_network) == 11
    coil = ds.read_coil()
    assert coil.l_half == pytest.approx(1e-9) and coil.c_ox == pytest.approx(30e-15) and coil.q27 == 11
    assert ds.read_fixture_wire() == pytest.approx(6e-15)


def test_fixed_tank_capacitor_stops_the_script(tmp_path):
    text = ds.CORE.read_text().replace(".ends vco_core", "cfixed vco_p vss 50f\n.ends vco_core")
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(ValueError, match="cfixed"):
        ds.read_core(tmp_path / "core.spice")


def test_coil_loss_matches_the_bench_coil():
    f, g_differential = BENCH_G_Q10
    assert ds.read_coil().conductance(f, 10) / 2 == pytest.approx(g_differential, rel=2e-3)


def test_wiring_terms_follow_the_counting_rules(tmp_path):
    wiring = ds.read_wiring({"bank0_p", "analog_low_p"}, CASES / "wiring.spice")
    # the other half counts twice, the top plate sits beside the MIM, and p and n are averaged
    assert wiring.node == pytest.approx(24e-15)
    assert wiring.top_plate == pytest.approx({"bank0_p": 21e-15, "analog_low_p": 0.0})
    assert wiring.gate == pytest.approx({"bank0_p": 10.25e-15, "analog_low_p": 5.25e-15})
    assert wiring.tail == pytest.approx(8e-15)

    with pytest.raises(FileNotFoundError):
        ds.read_wiring({"bank0_p"}, tmp_path / "missing.spice")
    (tmp_path / "garbled.spice").write_text("Cw0 vco_p vss\n")
    with pytest.raises(ValueError):
        ds.read_wiring({"bank0_p"}, tmp_path / "garbled.spice")
    (tmp_path / "bare.spice").write_text("X0 vco_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n")
    with pytest.raises(ValueError):
        ds.read_wiring({"bank0_p"}, tmp_path / "bare.spice")


def test_device_log_round_trip_and_failures():
    core = ds.read_core()
    devices = synthetic_devices(core)
    parsed = ds.parse_device_log(device_log(devices))
    assert parsed.c_nmos == pytest.approx(devices.c_nmos)
    assert parsed.mim_area == pytest.approx(2e-15) and parsed.mim_perimeter == pytest.approx(0.15e-15)
    assert parsed.c_lvt == pytest.approx(devices.c_lvt)
    assert parsed.c_load == pytest.approx(30e-15) and parsed.g_load == pytest.approx(0.1e-3)
    assert parsed.c_tail_switch == pytest.approx(devices.c_tail_switch)
    assert parsed.resistors == pytest.approx(devices.resistors)

    lines = device_log(devices).splitlines()
    for dropped in ("mim 2", "load", "tailnet 3", "res"):
        with pytest.raises(ValueError):
            ds.parse_device_log("\n".join(line for line in lines if not line.startswith(dropped)))
    with pytest.raises(ValueError):
        ds.parse_device_log("\n".join(lines).replace("nmos 3 ", "nmos 3 garbled "))
    with pytest.raises(ValueError):
        ds.parse_device_log("")


def test_large_signal_log_and_failures():
    text = (CASES / "large_signal_10.log").read_text()
    run = ds.parse_large_signal_log(text, 10, ds.trim_current(5.84e-3, 10), 0.5e-12)
    c_pair = run.admittance.imag / W
    # negative conductance falls with swing, and the capacitance dips well below its balanced value
    assert np.all(np.diff(run.admittance.real) > 0) and run.admittance.real[0] < 0
    assert c_pair.min() < 0.7 * c_pair[0]
    with pytest.raises(ValueError):
        ds.parse_large_signal_log(text.replace("Fourier analysis for i(vsp7)", "Fourier analysis for i(other)"),
                                  10, 2.4e-3, 0.5e-12)
    with pytest.raises(ValueError):
        ds.parse_large_signal_log("", 10, 2.4e-3, 0.5e-12)


def test_large_signal_capacitance():
    voltages = np.linspace(-2, 2, 401)
    linear = 1.0 + 0.5 * voltages
    assert ds.large_signal_capacitance(voltages, linear, 0.3, 0.4) == pytest.approx(1.15, rel=1e-3)
    step = np.where(voltages > 0, 3.0, 1.0)
    assert ds.large_signal_capacitance(voltages, step, 0.0, 0.5) == pytest.approx(2.0, rel=0.02)


def test_boundaries_meet_their_conditions():
    core = ds.read_core()
    devices = synthetic_devices(core)
    coil = ds.read_coil()
    design = ds.build_design(core, devices, zero_wiring(core), coil, 6e-15)
    assert design.c_fixed == pytest.approx(30e-15 + 30e-15 + 6e-15)
    width = 60.0
    ratio = design.network.c_max / design.network.c_min
    assert 1.5 < ratio < 3

    lower = design.lower_range_limit(width)
    assert ds.tank_frequency(design.parasitic(width) + lower, 1e-9) == pytest.approx(ds.F_LOW)
    upper = design.upper_range_limit(width)
    assert ds.tank_frequency(design.parasitic(width) + upper / ratio, 1e-9) == pytest.approx(ds.F_HIGH)

    startup = design.startup_limit(width)
    assert design.gm(width) - design.gds(width) == pytest.approx(3 * design.g_tank(width, startup), rel=1e-6)
    amplitude = design.amplitude_limit(width)
    assert design.amplitude(width, amplitude) == pytest.approx(0.45, rel=1e-6)
    c_var = 1.2e-12
    f = ds.tank_frequency(design.c_nmos(width) + design.c_fixed + c_var, 1e-9)
    assert design.g_tank(width, c_var) > coil.conductance(f, 10) + devices.g_load
    assert design.amplitude(width, c_var) == pytest.approx(2 * ds.TAIL_TOP / (math.pi * design.g_tank(width, c_var)))

    # more width, more gm and more capacitance: start-up eases and the tuning limits fall
    assert design.startup_limit(80.0) > startup
    assert design.lower_range_limit(80.0) < lower


@pytest.fixture(scope="module")
def sized_design():
    """The sized core from the logs of the kit runs that went with BENCH_TT, without a simulation.

    devices_tt.log and large_signal_<code>.log are the logs that `python3 -m model.design_space
    --work` wrote in that run, for the trim codes it asked for (31, then 14, then 10).
    """
    core = ds.read_core()
    devices = ds.parse_device_log((CASES / "devices_tt.log").read_text())
    tail = BENCH_TT["tail_top_ma"] * 1e-3

    def pair_runs(code):
        path = CASES / f"large_signal_{code}.log"
        if not path.is_file():
            raise FileNotFoundError(f"no large-signal log for trim code {code}")
        return ds.parse_large_signal_log(path.read_text(), code, ds.trim_current(tail, code),
                                         ds.tail_capacitance(devices, WIRING_TT, code))

    design = ds.build_design(core, devices, WIRING_TT, ds.read_coil(), ds.read_fixture_wire())
    design.tail = tail
    design.pair_runs = pair_runs
    design.pair_ratio = ds.pair_ratio(design, core.width)
    return design, ds.predicted_figures(design, core.width)


AGREEING = ["f_low_ghz", "f_high_ghz", "band_reach_step", "kvco_05_mhz_v", "kvco_09_mhz_v", "kvco_13_mhz_v",
            "kvco_ratio", "core_conductance_ms", "tank_loss_ms", "startup_margin", "margin_f_ghz", "amp_top_mv"]


@pytest.mark.parametrize("name", AGREEING)
def test_prediction_agrees_with_the_bench_within_5_percent(sized_design, name):
    _, predicted = sized_design
    assert predicted[name] == pytest.approx(BENCH_TT[name], rel=ds.TOLERANCE_PCT / 100)


@pytest.mark.xfail(strict=True, reason="the method puts the step from band 7 to 8 2.6% high and band 8's reach "
                                       "above 0.9 V 2.5% low, so the overlap is 94.2% against 100.7%")
def test_overlap_agrees_with_the_bench_within_5_percent(sized_design):
    _, predicted = sized_design
    assert predicted["overlap_pct"] == pytest.approx(BENCH_TT["overlap_pct"], rel=ds.TOLERANCE_PCT / 100)


def test_codes_and_the_sized_core(sized_design):
    design, predicted = sized_design
    width, c_max = design.core.width, design.network.c_max
    assert predicted["lock_band"] == BENCH_TT["lock_band"]
    assert abs(predicted["trim_table"] - BENCH_TT["trim_table"]) <= 1
    assert design.valid(width, c_max)
    # the architecture's coarse range at tt: the top is reached, the bottom (3.65 GHz) is not
    assert c_max < design.upper_range_limit(width, ds.PLAN_HIGH)
    assert c_max < design.lower_range_limit(width, ds.PLAN_LOW)


def test_bench_figures_take_one_log_of_each_bench(tmp_path):
    vco = tmp_path / "vco"
    amplitude = tmp_path / "amplitude"
    vco.mkdir()
    amplitude.mkdir()
    (vco / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in BENCH_TT.items()
                                         if key != "amp_top_mv"))
    (amplitude / "run.log").write_text("amp_top_mv = 670.15\ntrim_table = 9\nlock_band = 9\n")
    for order in ([vco, amplitude], [amplitude, vco]):
        figures = ds.bench_figures(order)
        assert figures["amp_top_mv"] == 670.15 and figures["f_low_ghz"] == BENCH_TT["f_low_ghz"]

    with pytest.raises(ValueError):
        ds.bench_figures([vco])
    with pytest.raises(ValueError):
        ds.bench_figures([vco, vco, amplitude])
    with pytest.raises(FileNotFoundError):
        ds.read_bench_log(tmp_path / "missing")
    (tmp_path / "short.log").write_text("f_low_ghz = 3.6\nf_high_ghz = garbled\n")
    with pytest.raises(ValueError):
        ds.bench_figures([tmp_path / "short.log", amplitude])
    with pytest.raises(ValueError):
        ds.main([])
