import math

import numpy as np
import pytest

from model import design_space as ds

W = 2 * math.pi * ds.F_CHAR


def synthetic_devices():
    """A pair of 2.3 fF and 0.3 mS per um, gm of 0.33 mS per um, and flat varactors."""
    widths = np.array(ds.WIDTHS, dtype=float)
    voltages = ds.SWEEP.astype(float)
    step = np.where(voltages > 0.3, 1.0, 0.0)
    return ds.Devices(
        widths=widths, c_nmos=2.3e-15 * widths, gm=0.33e-3 * widths, gds=0.03e-3 * widths,
        v_var=voltages, c_lvt=1.44e-15 + 2.52e-15 * step, g_lvt=np.full(voltages.size, 1e-6),
        c_hvt=1.5e-15 + 1.6e-15 * step, g_hvt=np.full(voltages.size, 1e-6),
        mim_area=2e-15, mim_perimeter=0.15e-15)


def device_log(devices):
    lines = []
    for index in range(len(ds.WIDTHS)):
        lines.append(f"nmos {index} {devices.gm[index]} {devices.gds[index]}")
        lines.append(f"pair {index} 0.01 {-devices.c_nmos[index] * W}")
    for tag, (w, l) in ((1, (10, 10)), (2, (30, 5))):
        c = ds.mim_capacitance(w, l, devices.mim_area, devices.mim_perimeter)
        lines.append(f"mim {tag} 0 {-c * W}")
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
    lhalf, cox = ds.read_coil()
    assert lhalf == pytest.approx(1e-9) and cox == pytest.approx(30e-15)


def test_device_log_round_trip_and_failures():
    devices = synthetic_devices()
    parsed = ds.parse_device_log(device_log(devices))
    assert parsed.c_nmos == pytest.approx(devices.c_nmos)
    assert parsed.mim_area == pytest.approx(2e-15) and parsed.mim_perimeter == pytest.approx(0.15e-15)
    assert parsed.c_lvt == pytest.approx(devices.c_lvt)

    lines = device_log(devices).splitlines()
    with pytest.raises(ValueError):
        ds.parse_device_log("\n".join(line for line in lines if not line.startswith("mim 2")))
    with pytest.raises(ValueError):
        ds.parse_device_log("\n".join(lines).replace("nmos 3 ", "nmos 3 garbled "))
    with pytest.raises(ValueError):
        ds.parse_device_log("")


def test_large_signal_capacitance():
    voltages = np.linspace(-2, 2, 401)
    linear = 1.0 + 0.5 * voltages
    assert ds.large_signal_capacitance(voltages, linear, 0.3, 0.4) == pytest.approx(1.15, rel=1e-3)
    step = np.where(voltages > 0, 3.0, 1.0)
    assert ds.large_signal_capacitance(voltages, step, 0.0, 0.5) == pytest.approx(2.0, rel=0.02)


def test_boundaries_meet_their_conditions():
    devices = synthetic_devices()
    core = ds.read_core()
    design = ds.build_design(core, devices, 1e-9, 30e-15)
    width = 60.0
    ratio = design.network.c_max / design.network.c_min
    assert 1.5 < ratio < 3

    lower = design.lower_range_limit(width)
    assert ds.tank_frequency(design.parasitic(width) + lower, 1e-9) == pytest.approx(ds.F_LOW)
    upper = design.upper_range_limit(width)
    assert ds.tank_frequency(design.parasitic(width) + upper / ratio, 1e-9) == pytest.approx(ds.F_HIGH)

    startup = design.startup_limit(width)
    assert design.gm(width) == pytest.approx(3 * design.g_tank(width, startup), rel=1e-6)
    amplitude = design.amplitude_limit(width)
    assert design.amplitude(width, amplitude) == pytest.approx(0.45, rel=1e-6)
    # lossless varactors: 2 I R / pi with R = Q w L a side
    design.network = ds.Network(design.network.c_max, design.network.c_min, 0.0)
    c_var = 1.2e-12
    f = ds.tank_frequency(design.parasitic(width) + c_var, 1e-9)
    expected = 2 * ds.TAIL_TOP * 10 * 2 * math.pi * f * 1e-9 / math.pi
    assert design.amplitude(width, c_var) == pytest.approx(expected, rel=1e-9)
    assert 0.8 < expected < 1.05

    # more width, more gm and more capacitance: start-up eases and the tuning limits fall
    assert design.startup_limit(80.0) > startup
    assert design.lower_range_limit(80.0) < lower


def test_bench_figures_pick_the_extremes_in_either_order(tmp_path):
    first = tmp_path / "tt"
    second = tmp_path / "ss"
    for folder, low, high, gm in ((first, 3.670, 4.472, 24.2), (second, 3.677, 4.420, 20.4)):
        folder.mkdir()
        (folder / "run.log").write_text(
            f"f_low_ghz = {low}\nf_high_ghz = {high}\ncore_conductance_ms = {gm}\namp_top_mv = 552\n")
    for order in ([first, second], [second, first]):
        assert ds.bench_figures(order) == (3.670, 4.472, 20.4, 552)

    with pytest.raises(FileNotFoundError):
        ds.read_bench_log(tmp_path / "missing")
    (tmp_path / "short.log").write_text("f_low_ghz = 3.6\nf_high_ghz = garbled\ncore_conductance_ms = 20\n")
    with pytest.raises(ValueError):
        ds.read_bench_log(tmp_path / "short.log")
    with pytest.raises(ValueError):
        ds.bench_figures([])
    with pytest.raises(ValueError):
        ds.main([])
