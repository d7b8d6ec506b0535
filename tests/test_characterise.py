import math

import numpy as np
import pytest

from model import characterise, supply_paths, tank
from model.characterise import SimulationError

R, C1, C2 = 50e3, 7e-12, 0.29e-12


def admittance(freq, r=R, c1=C1, c2=C2):
    s = 2j * np.pi * np.asarray(freq)
    return s * c2 + s * c1 / (1 + s * r * c1)


# LOG AND DATA FILES

def test_printed_reads_the_last_value():
    log = "iup0 = 8.1e-05\nnoise\niup0 = 8.2e-05\nwup = 2.2e-10\n"
    assert characterise.printed(log, ["iup0", "wup"]) == {"iup0": 8.2e-05, "wup": 2.2e-10}


@pytest.mark.parametrize("log", ["wup = 2e-10\n", "iup0 = nan\n", "iup0 = 8.1e-05x\n", "iup0 =\n"])
def test_printed_missing_or_garbled(log):
    with pytest.raises(SimulationError):
        characterise.printed(log, ["iup0"])


def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency y_a\n 1.0e3 2.0 3.0\n 2.0e3 4.0 5.0\n")
    assert characterise.read_columns(path, 3).tolist() == [[1e3, 2.0, 3.0], [2e3, 4.0, 5.0]]


@pytest.mark.parametrize("text", ["", "header only\n", " 1.0 2.0\n", " 1.0 2.0 abc\n", " 1.0 nan 3.0\n"])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        characterise.read_columns(path, 3)


def test_read_columns_missing(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        characterise.read_columns(tmp_path / "absent.txt", 3)


# LOOP FILTER

def test_fit_filter_known_answer():
    freq = np.geomspace(1e4, 1e8, 41)
    r, c1, c2 = characterise.fit_filter(freq, admittance(freq))
    assert r == pytest.approx(R, rel=1e-6)
    assert c1 == pytest.approx(C1, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


def test_fit_filter_tells_c1_from_c2():
    freq = np.geomspace(1e4, 1e8, 41)
    r, c1, c2 = characterise.fit_filter(freq, admittance(freq, r=2 * R, c1=C2 * 10, c2=C1 / 10))
    assert (r, c1, c2) == pytest.approx((2 * R, C2 * 10, C1 / 10), rel=1e-6)


@pytest.mark.parametrize("freq, values", [([1e4, 1e5], [1j, 2j]), ([1e4, 1e5, 1e6], [1j, np.nan, 2j]),
                                          ([1e4, 1e5, 1e6], [1, 1, 1]), ([-1e4, 1e5, 1e6], [1j, 2j, 3j])])
def test_fit_filter_bad_input(freq, values):
    with pytest.raises(ValueError):
        characterise.fit_filter(freq, values)


# OSCILLATOR

def test_trim_table_picks_the_lowest_code_above_the_trip():
    codes = [0, 10, 20, 31]
    margins = [-0.10, -0.02, 0.08, 0.19]
    frequencies = [4.10e9, 4.08e9, 4.06e9, 4.04e9]
    frequency, margin, trim = tank.trim_table(codes, frequencies, margins)
    assert trim == 13
    assert margin[12] <= 0 < margin[13]
    assert frequency[5] == pytest.approx(4.09e9)


def test_trim_table_never_above_the_trip():
    with pytest.raises(ValueError, match="below the trip"):
        tank.trim_table([0, 31], [4.1e9, 4.0e9], [-0.2, -0.01])


@pytest.mark.parametrize("codes", [[0], [10, 0], [0, 0]])
def test_trim_table_bad_codes(codes):
    with pytest.raises(ValueError):
        tank.trim_table(codes, [4e9] * len(codes), [0.1] * len(codes))


def test_lock_band():
    bands = 4.4e9 * (1 - 0.012) ** np.arange(16)
    assert tank.lock_band(bands, 4.0e9) == 8
    assert tank.lock_band(bands, 4.4e9) == 0
    with pytest.raises(ValueError):
        tank.lock_band(bands[::-1], 4.0e9)
    with pytest.raises(ValueError):
        tank.lock_band(bands[:15], 4.0e9)


# LOAD ON VCTRL

def test_step_capacitance_cancels_the_common_drift():
    t = np.linspace(0, 50e-9, 5001)
    load, step = 0.9e-12, 0.01
    settle = 1 - np.exp(-np.clip(t - 5e-9, 0, None) / 10e-9)
    charge = load * step * settle
    drift = 3e-6 * np.exp(-t / 8e-9)
    # each source takes the opposite of the charge that the circuit draws
    up = -(np.gradient(charge, t) + drift)
    down = -(-np.gradient(charge, t) + drift)
    assert -tank.step_capacitance(t, up, down, 45e-9, step) == pytest.approx(load * settle[-1], rel=0.01)
    with pytest.raises(ValueError):
        tank.step_capacitance(t, up, down, 60e-9, step)
    with pytest.raises(ValueError):
        tank.step_capacitance(t[::-1], up, down, 45e-9, step)


def test_bias_nodeset_names_the_regulator_only_when_asked():
    assert "v(vreg)=1.35" in characterise.bias_nodeset("vreg")
    assert "vreg" not in characterise.bias_nodeset()
    assert characterise.bias_nodeset().startswith(".nodeset v(xpll.bias_high)=1.5")


# DIVIDER DELAY

def test_step_fractions_and_latency():
    step = 25e-12
    leads = np.array([0.2, 0.45, 0.7, 0.95]) * 1e-9
    own = np.array([0.0, 0.2, 0.8, 1.0])
    shifts = step * (np.arange(4) + own)
    fractions = supply_paths.step_fractions(shifts, step)
    assert fractions == pytest.approx(own)
    assert supply_paths.latency(leads, fractions) == pytest.approx(0.575e-9)


def test_latency_must_be_bracketed():
    leads = np.array([0.2, 0.45, 0.7]) * 1e-9
    with pytest.raises(ValueError, match="do not cross"):
        supply_paths.latency(leads, [0.0, 0.1, 0.3])
    with pytest.raises(ValueError, match="do not cross"):
        supply_paths.latency(leads, [0.7, 0.9, 1.0])
    with pytest.raises(ValueError):
        supply_paths.latency(leads[::-1], [0.0, 0.5, 1.0])


# NULL OFFSET AND SPUR

def test_null_offset():
    icp = 80e-6
    probes = (-30e-12, 30e-12)
    offset = 8e-12
    charges = tuple(icp * (t - offset) for t in probes)
    assert characterise.null_offset(probes, charges) == pytest.approx(offset)
    assert characterise.null_offset(probes, tuple(icp * (t + offset) for t in probes)) == pytest.approx(-offset)


def test_null_offset_swapped_pump():
    with pytest.raises(ValueError, match="swapped"):
        characterise.null_offset((-30e-12, 30e-12), (1e-15, -1e-15))
    with pytest.raises(ValueError):
        characterise.null_offset((30e-12, -30e-12), (-1e-15, 1e-15))


def test_fundamental_known_answer():
    period = 8e-9
    t = np.linspace(0, 4 * period, 4001)
    v = 0.9 + 1e-3 * np.sin(2 * math.pi * t / period + 0.3) + 2e-4 * np.cos(4 * math.pi * t / period)
    v += 1e-3 * t / period    # slow drift, taken out
    assert characterise.fundamental(t, v, period, 3.5 * period) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_outside():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(ValueError):
        characterise.fundamental(t, np.zeros(100), 8e-9, 2e-8)
    with pytest.raises(ValueError):
        characterise.fundamental(t[::-1], np.zeros(100), 8e-9, 9e-9)


# TOP-LEVEL VARIANTS

def test_top_variant_drops_renames_and_ports():
    text = characterise.top_variant("pll_test", drops=("pfd",), ports=("vbank",),
                                    renames={"xbank": {"vdd18": "vdd_bank"}})
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "pll_test"]
    assert lines[0].split()[-2:] == ["vbank", "vdd_bank"]
    assert not any(line.startswith("xpfd ") for line in lines)
    bank = next(line for line in lines if line.startswith("xbank "))
    assert "vdd_bank" in bank.split() and "vdd18" not in bank.split()
    assert lines[-1] == ".ends pll_test"


def test_top_variant_unknown_names():
    with pytest.raises(SimulationError, match="no instance"):
        characterise.top_variant("pll_test", drops=("nokit_block",))
    with pytest.raises(SimulationError, match="no net"):
        characterise.top_variant("pll_test", renames={"xbank": {"nowhere": "vdd_bank"}})


# OSCILLATOR NOISE

def test_kick_phase_shifts_known_answer():
    period = 250e-12
    kicks = 1e-9 + period * (6 * np.arange(4) + 0.3)
    shifts = np.array([0.02, -0.01, 0.005, -0.03])
    crossings = []
    t, delay, k = 0.0, 0.0, 0
    while t < kicks[-1] + 8 * period:
        while k < kicks.size and t > kicks[k]:
            delay -= shifts[k] / (2 * math.pi) * period
            k += 1
        crossings.append(t + delay)
        t += period
    measured = tank.kick_phase_shifts(np.array(crossings), kicks, period)
    assert measured == pytest.approx(shifts, abs=1e-9)


def test_kick_phase_shifts_needs_crossings():
    with pytest.raises(ValueError, match="too few crossings"):
        tank.kick_phase_shifts(np.arange(3) * 250e-12, np.array([1e-9, 2e-9]), 250e-12)


def test_crossing_phases_and_grid():
    crossings = np.arange(10) * 1e-9
    assert tank.crossing_phases([2.25e-9, 5.5e-9], crossings) == pytest.approx([0.25, 0.5])
    with pytest.raises(ValueError):
        tank.crossing_phases([9.5e-9], crossings)
    grid = tank.on_grid([0.75, 0.25, 0.5, 0.0], [3.0, 1.0, 2.0, 0.0], 8)
    assert grid == pytest.approx([0, 0.5, 1, 1.5, 2, 2.5, 3, 1.5])


def test_white_and_corner():
    assert tank.white_and_corner(1e4, 101e-22, 1e-22) == pytest.approx((1e-22, 1e6))
    assert tank.white_and_corner(1e4, 0.5e-22, 1e-22) == (1e-22, 0.0)


def test_edge_time_variance():
    freq = np.linspace(1e6, 2e10, 20001)
    density = np.full(freq.size, 1e-18)
    slew, vdd = 2e10, 1.8
    start = slew / (math.pi * vdd)
    expected = 1e-18 * (2e10 - start) / slew**2
    assert characterise.edge_time_variance(freq, density, slew, vdd) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        characterise.edge_time_variance(freq, density, -slew, vdd)
    with pytest.raises(ValueError):
        characterise.edge_time_variance(freq[::-1], density, slew, vdd)


def test_noise_density(tmp_path):
    freq = np.geomspace(1e4, 1e8, 41)
    (tmp_path / "n.txt").write_text("".join(f" {f:.8e} {1e-9 * (1e6 / f) ** 0.5:.8e}\n" for f in freq))
    assert characterise.noise_density(tmp_path, "n", [1e6, 1e5]) == pytest.approx([1e-18, 1e-17], rel=1e-6)
    with pytest.raises(SimulationError, match="short of"):
        characterise.noise_density(tmp_path, "n", [1e9])
    with pytest.raises(SimulationError):
        characterise.noise_density(tmp_path, "absent", [1e6])


# SUPPLY PATHS

def test_path_sensitivity_filters_only_the_slow_part():
    assert supply_paths.path_sensitivity(-4e6, 1e6, 0.01) == pytest.approx(1e6 - 5e6 * 0.01)
    assert supply_paths.path_sensitivity(-4e6, 1e6, 1.0) == pytest.approx(-4e6)


def test_worst_ratio_in_both_orders():
    small, large = (1.0, 0.1 - 0.1j), (2.0, -1.0 + 0.2j)
    assert supply_paths.worst_ratio([small, large]) == pytest.approx(-0.5 + 0.1j)
    assert supply_paths.worst_ratio([large, small]) == pytest.approx(-0.5 + 0.1j)
    with pytest.raises(SimulationError):
        supply_paths.ratio(0.0, 1.0)
    with pytest.raises(ValueError):
        supply_paths.worst_ratio([])


# START-UP

def test_startup_offset():
    t = np.array([0, 100e-9, 1e-6, 2e-6, 6e-6])
    waves = {"time": t, "vreg": np.array([0, 0, 1.30, 1.34, 1.35]), "vbank": np.array([0, 0, 1.0, 1.7, 1.8])}
    offset = supply_paths.startup_offset(waves, {"vreg": 4e6, "vbank": -1e6})
    assert offset(1e-6 - 100e-9) == pytest.approx(4e6 * -0.05 - 1e6 * -0.8)
    assert offset(10e-6) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        supply_paths.Waveform([1.0, 0.0], [0.0, 1.0])


def test_startup_offset_held_before_start_ends():
    t = np.array([0, 100e-9, 1e-6, 2e-6, 6e-6])
    waves = {"time": t, "vreg": np.array([0, 0, 1.30, 1.34, 1.35])}
    offset = supply_paths.startup_offset(waves, {"vreg": 4e6}, hold_until=1.9e-6)
    assert offset(0.0) == pytest.approx(4e6 * -0.01)
    assert offset(1.9e-6) == pytest.approx(4e6 * -0.01)
    assert offset(3.0e-6) == pytest.approx(4e6 * -0.01 * (5.9e-6 - 3.0e-6) / 4e-6)


def test_offset_per_volt():
    slope = 80e-6    # charge per second of offset, the pump current
    # 20 mV that moves the null 0.2 ps later leaves 16 aC less charge at the old null
    assert characterise.offset_per_volt(0.0, -80e-6 * 0.2e-12, slope, 0.02) == pytest.approx(10e-12)
    assert characterise.offset_per_volt(0.0, 80e-6 * 0.2e-12, slope, 0.02) == pytest.approx(-10e-12)
    with pytest.raises(ValueError):
        characterise.offset_per_volt(0.0, 1e-18, -slope, 0.02)
    with pytest.raises(ValueError):
        characterise.offset_per_volt(0.0, 1e-18, slope, 0.0)


# CROSS PAIR IN THE SIMULATED NETLIST

CORE_NETLIST = """.subckt vco_core vco_p vco_n vctrl tail_x vss
X0 tail vco_n vco_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=18
X1 vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=18
X2 vco_n vco_p tail vss sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=0.15 m=36
X3 tail dac_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=11.75 l=0.5 m=20
X4 vco_p analog_p sky130_fd_pr__cap_mim_m3_1 w=19.81 l=19.81
C0 vco_p vss 12f
.ends vco_core
"""


class Netlist:
    def __init__(self, path):
        self.netlist = str(path)


def test_cross_pair_found_by_its_connections(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE_NETLIST)
    model, sizes = tank.cross_device(Netlist(path))
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert sizes == "w=72 l=0.15 nf=36"

    quiet = tank.quiet_core(Netlist(path))
    assert quiet.startswith(".subckt vco_core_quiet") and quiet.endswith(".ends vco_core_quiet")
    assert "X0 " not in quiet and "X2 " not in quiet and "X3 " in quiet and "C0 " in quiet


def test_cross_pair_missing(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE_NETLIST.replace("vco_n vco_p tail", "vco_n dac_gate tail"))
    with pytest.raises(SimulationError):
        tank.cross_device(Netlist(path))
    path.write_text("* no core\n")
    with pytest.raises(SimulationError):
        tank.quiet_core(Netlist(path))
