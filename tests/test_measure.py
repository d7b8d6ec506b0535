import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure, raw

CASES = Path(__file__).parent / "cases"
RC = 1e-9
PERIOD = 8e-9
VCO_PERIOD = PERIOD / 32


def sine(f, phase, cycles=20, steps=200):
    t = np.arange(cycles * steps + 1) / (f * steps)
    return t, np.sin(2 * math.pi * f * t + phase)


def divided_edges(divide, count=10, delay=30e-12):
    vco = np.arange(divide * count + 40) * VCO_PERIOD
    return vco, vco[5::divide][:count] + delay


# RAW FILES

@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    subprocess.run(["ngspice", "-b", str(CASES / "rc_step.sp")], cwd=folder,
                   capture_output=True, check=True, timeout=60)
    return folder


@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_raw_rc_step(rc_step, name):
    data = raw.read(rc_step / name, ["v(in)", "V(OUT)", "i(vdd)"])
    t = data["time"]
    assert set(data) == {"time", "v(in)", "v(out)", "i(vdd)"}
    assert t[0] == 0 and t[-1] == pytest.approx(8e-9)

    # input ramps from 1 ns over 10 ps, output lags by RC ln 2
    assert measure.crossings(t, data["v(in)"], 0.5) == pytest.approx([1.005e-9], abs=1e-13)
    assert measure.crossings(t, data["v(in)"], 0.5, "fall") == pytest.approx([5.015e-9], abs=1e-13)
    assert measure.crossings(t, data["v(out)"], 0.5) == pytest.approx([1.005e-9 + RC * math.log(2)], abs=1e-12)
    peak = 1 - math.exp(-4.01e-9 / RC)
    assert measure.crossings(t, data["v(out)"], 0.5, "fall") == pytest.approx(
        [5.015e-9 + RC * math.log(2 * peak)], abs=1e-12)

    # the rail source delivers 1 mA into 1.8 kohm
    assert data["i(vdd)"] == pytest.approx(-1e-3)
    assert measure.average_power(t, data["i(vdd)"], 1.8, 0, 8e-9) == pytest.approx(1.8e-3, rel=1e-9)


def test_raw_binary_and_ascii_agree(rc_step):
    binary = raw.read(rc_step / "rc_step_binary.raw")
    text = raw.read(rc_step / "rc_step_ascii.raw")
    for name in binary:
        assert text[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-18)


def test_raw_missing_vector(rc_step):
    with pytest.raises(raw.RawFileError, match="v\\(nowhere\\)"):
        raw.read(rc_step / "rc_step_binary.raw", ["v(out)", "v(nowhere)"])
    data = raw.read(rc_step / "rc_step_binary.raw")
    with pytest.raises(ValueError, match="v\\(nowhere\\)"):
        data["v(nowhere)"]


def test_raw_missing_file(tmp_path):
    with pytest.raises(raw.RawFileError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("name, keep", [("rc_step_binary.raw", -800), ("rc_step_ascii.raw", -800),
                                        ("rc_step_ascii.raw", -3), ("rc_step_binary.raw", 300)])
def test_raw_truncated(rc_step, tmp_path, name, keep):
    content = (rc_step / name).read_bytes()
    (tmp_path / name).write_bytes(content[:keep])
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read(tmp_path / name)


@pytest.mark.parametrize("name, old, new, message", [
    ("rc_step_binary.raw", b"Title:", b"Titel:", "not an ngspice raw file"),
    ("rc_step_binary.raw", b"Flags: real", b"Flags: complex", "complex"),
    ("rc_step_binary.raw", b"Flags: real", b"Flags: float", "unknown data format"),
    ("rc_step_binary.raw", b"No. Variables: 4", b"No. Variables: 5", "variables"),
    ("rc_step_ascii.raw", b"e-09\n", b"x-09\n", "garbled number"),
    ("rc_step_ascii.raw", b"\n 7\t", b"\n 8\t", "garbled point index"),
])
def test_raw_garbled(rc_step, tmp_path, name, old, new, message):
    content = (rc_step / name).read_bytes()
    assert old in content
    (tmp_path / name).write_bytes(content.replace(old, new, 1))
    with pytest.raises(raw.RawFileError, match=message):
        raw.read(tmp_path / name)


def test_raw_plots(rc_step, tmp_path):
    content = (rc_step / "rc_step_binary.raw").read_bytes()
    (tmp_path / "two.raw").write_bytes(content + content)
    assert len(raw.read_plots(tmp_path / "two.raw")) == 2
    with pytest.raises(raw.RawFileError, match="2 transient plots"):
        raw.read(tmp_path / "two.raw")


def test_ngspice_on_path():
    assert shutil.which("ngspice"), "ngspice must be on PATH for the raw file tests"


# CROSSINGS AND FREQUENCY

def test_crossings_sine():
    f, phase = 4e9, 0.3
    t, v = sine(f, phase)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    first = (1 - phase / (2 * math.pi)) / f
    assert rise == pytest.approx(first + np.arange(20) / f, abs=1e-15)
    assert fall == pytest.approx(first - 0.5 / f + np.arange(20) / f, abs=1e-15)

    # level 0.5 is reached 1/12 of a cycle after each zero crossing, and once before the first
    expected = first + 1 / (12 * f) + np.arange(-1, 19) / f
    assert measure.crossings(t, v, 0.5) == pytest.approx(expected, abs=1e-14)


def test_crossings_exact_sample_counts_once():
    assert measure.crossings([0, 1, 2, 3], [0, 0.5, 1, 0], 0.5) == pytest.approx([1])
    assert measure.crossings([0, 1, 2, 3], [0, 0.5, 1, 0], 0.5, "fall") == pytest.approx([2.5])


@pytest.mark.parametrize("t, v, message", [
    ([], [], "empty"),
    ([0, 1, 2], [0, 1], "points"),
    ([0, 2, 1], [0, 1, 0], "monotonic"),
    ([0, 1, 1], [0, 1, 0], "monotonic"),
    ([0, 1, 2], [0, float("nan"), 1], "NaN"),
    ([0], [0], "at least 2"),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]], "one-dimensional"),
    (["a", "b"], [0, 1], "numbers"),
])
def test_crossings_garbled(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_bad_edge():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency():
    t, v = sine(4e9, 1.0)
    mean, per_cycle = measure.frequency(measure.crossings(t, v, 0.0))
    assert mean == pytest.approx(4e9, rel=1e-9)
    assert per_cycle == pytest.approx(np.full(19, 4e9), rel=1e-9)

    mean, per_cycle = measure.frequency([0, 1e-9, 3e-9])
    assert mean == pytest.approx(2 / 3e-9)
    assert per_cycle == pytest.approx([1e9, 0.5e9])


@pytest.mark.parametrize("times", [[], [1e-9], [0, 2e-9, 1e-9], [0, float("nan")]])
def test_frequency_garbled(times):
    with pytest.raises(ValueError):
        measure.frequency(times)


# PHASE ERROR

def test_phase_errors_late_and_early():
    ref = np.arange(30) * PERIOD
    assert measure.phase_errors(ref, ref + 600e-12) == pytest.approx(np.full(30, 600e-12), abs=1e-18)
    assert measure.phase_errors(ref, ref - 600e-12) == pytest.approx(np.full(30, -600e-12), abs=1e-18)


def test_phase_errors_pair_nearest():
    ref = np.arange(30) * PERIOD
    fb = ref[:20] + 5e-9
    assert measure.phase_errors(ref, fb) == pytest.approx(np.full(20, 5e-9 - PERIOD), abs=1e-18)

    # the first feedback edge has no reference edge within half a period
    fb = np.arange(-2, 25) * PERIOD + 300e-12
    ref_paired, fb_paired = measure.pair_edges(ref, fb)
    assert fb_paired == pytest.approx(fb[2:], abs=1e-18)
    assert fb_paired - ref_paired == pytest.approx(np.full(25, 300e-12), abs=1e-18)


def test_phase_errors_varying():
    ref = np.arange(10) * PERIOD
    offset = np.array([700, -400, 250, -90, 40, 0, -10, 5, 0, 0]) * 1e-12
    assert measure.phase_errors(ref, ref + offset) == pytest.approx(offset, abs=1e-18)


@pytest.mark.parametrize("ref, fb, message", [
    ([], [0, PERIOD], "empty"),
    ([0, PERIOD], [], "empty"),
    ([0], [0, PERIOD], "at least 2"),
    ([0, PERIOD], [PERIOD], "at least 2"),
    (np.arange(10) * PERIOD, np.arange(10) * PERIOD * 1.3, "25%"),
    (np.arange(10) * PERIOD, np.arange(10) * PERIOD * 0.7, "25%"),
    (np.arange(10) * PERIOD, np.arange(40, 50) * PERIOD, "no feedback edge"),
    (np.delete(np.arange(10) * PERIOD, 5), np.arange(10) * PERIOD, "half a period"),
    (np.arange(10) * PERIOD, [0, float("nan")], "NaN"),
])
def test_phase_errors_unpaired(ref, fb, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_errors(ref, fb)


@pytest.mark.parametrize("worst, where", [(90e-12, 0), (90e-12, -1), (-90e-12, 0), (-90e-12, -1)])
def test_lock_error_worst(worst, where):
    errors = np.full(25, 40e-12)
    errors[4] = 500e-12
    errors[5:][where] = worst
    assert measure.lock_error(errors) == pytest.approx(90e-12)


def test_lock_error_window():
    errors = np.concatenate([[-300e-12], np.full(20, 10e-12)])
    assert measure.lock_error(errors, last=20) == pytest.approx(10e-12)
    assert measure.lock_error(errors, last=21) == pytest.approx(300e-12)


@pytest.mark.parametrize("errors", [[], np.full(19, 1e-12), [0] * 19 + [float("nan")]])
def test_lock_error_short(errors):
    with pytest.raises(ValueError):
        measure.lock_error(errors)


def test_settle_index():
    errors = np.array([600, -300, 150, 50, -120, 40, 20, -99, 10, 5, 0]) * 1e-12
    assert measure.settle_index(errors) == 5
    assert measure.settle_index(-errors) == 5
    assert measure.settle_index(errors[5:]) == 0
    boundary = errors.copy()
    boundary[7] = 100e-12
    assert measure.settle_index(boundary) == 8

    times = np.arange(errors.size) * PERIOD
    assert measure.settling_time(times, errors) == pytest.approx(5 * PERIOD)
    assert measure.settling_time(times, errors, limit=30e-12) == pytest.approx(8 * PERIOD)


@pytest.mark.parametrize("errors", [[], [10e-12, 100e-12], [10e-12, -150e-12], [float("nan")]])
def test_settle_index_never(errors):
    with pytest.raises(ValueError):
        measure.settle_index(errors)


# CYCLE COUNT

@pytest.mark.parametrize("divide, error", [(31, 1), (32, 0), (33, 1), (16, 16)])
def test_count_error_divider(divide, error):
    vco, fb = divided_edges(divide)
    counts = measure.cycle_counts(vco, fb)
    assert list(counts) == [divide] * 9
    assert measure.count_error(counts) == error


def test_cycle_counts_gained_edge():
    vco, fb = divided_edges(32)
    fb = np.append(fb[:4], fb[4:] - VCO_PERIOD)
    assert list(measure.cycle_counts(vco, fb)) == [32, 32, 32, 31, 32, 32, 32, 32, 32]


@pytest.mark.parametrize("counts", [[35, 30, 32], [30, 35, 32], [32, 30, 35], [32, 35, 30], [29, 34], [34, 29]])
def test_count_error_worst(counts):
    assert measure.count_error(counts) == 3


@pytest.mark.parametrize("vco, fb, message", [
    ([], [0, 1], "empty"),
    (np.arange(100), [], "empty"),
    (np.arange(100), [50], "at least 2"),
    (np.arange(10, 100), [5, 37], "start before"),
    (np.arange(100), [5, 99], "end after"),
    (np.arange(100), [37, 5], "monotonic"),
])
def test_cycle_counts_garbled(vco, fb, message):
    with pytest.raises(ValueError, match=message):
        measure.cycle_counts(vco, fb)


@pytest.mark.parametrize("counts", [[], [32.5, 32], [float("nan")]])
def test_count_error_garbled(counts):
    with pytest.raises(ValueError):
        measure.count_error(counts)


# CORRECTION SIGN

@pytest.mark.parametrize("error, later, kvco, sign", [
    (600e-12, 0.95, 1, 1),
    (600e-12, 0.85, 1, -1),
    (-600e-12, 0.85, 1, 1),
    (-600e-12, 0.95, 1, -1),
    (600e-12, 0.85, -1, 1),
    (600e-12, 0.95, -1, -1),
    (-600e-12, 0.95, -1, 1),
])
def test_correction_sign(error, later, kvco, sign):
    assert measure.correction_sign(error, 0.9, later, kvco) == sign


@pytest.mark.parametrize("error, start, later, kvco", [
    (600e-12, 0.9, 0.9, 1),
    (0, 0.9, 0.95, 1),
    (600e-12, 0.9, float("nan"), 1),
    (float("nan"), 0.9, 0.95, 1),
    (600e-12, None, 0.95, 1),
    (600e-12, 0.9, 0.95, 0),
])
def test_correction_sign_garbled(error, start, later, kvco):
    with pytest.raises(ValueError):
        measure.correction_sign(error, start, later, kvco)


# POWER

def test_average_power_time_weighted():
    t = np.concatenate([np.linspace(0, 1e-6, 11), [1e-6 + 1e-15, 2e-6]])
    current = np.where(t <= 1e-6, -1e-3, -3e-3)
    assert measure.average_power(t, current, 1.0, 0, 2e-6) == pytest.approx(2e-3, rel=1e-6)
    assert measure.average_power(t, current, 1.0, 0.5e-6, 2e-6) == pytest.approx(3.5e-3 / 1.5, rel=1e-6)
    assert measure.average_power(t, current, 1.0, 0.25e-6, 0.75e-6) == pytest.approx(1e-3, rel=1e-9)


def test_average_power_sign_and_voltage():
    t = np.linspace(0, 1e-6, 101)
    assert measure.average_power(t, np.full(101, -2e-3), 1.8, 0, 1e-6) == pytest.approx(3.6e-3)
    assert measure.average_power(t, np.full(101, 2e-3), 1.8, 0, 1e-6) == pytest.approx(-3.6e-3)
    voltage = np.linspace(1.0, 2.0, 101)
    assert measure.average_power(t, np.full(101, -1e-3), voltage, 0, 1e-6) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("t, current, voltage, t0, t1, message", [
    ([], [], 1.8, 0, 1, "empty"),
    ([0, 1, 2], [-1, -1], 1.8, 0, 1, "points"),
    ([0, 1, 2], [-1, -1, -1], [1.8, 1.8], 0, 1, "points"),
    ([0, 1, 2], [-1, float("nan"), -1], 1.8, 0, 1, "NaN"),
    ([0, 1, 2], [-1, -1, -1], float("nan"), 0, 1, "NaN"),
    ([0, 2, 1], [-1, -1, -1], 1.8, 0, 1, "monotonic"),
    ([0, 1, 2], [-1, -1, -1], 1.8, 1, 1, "window"),
    ([0, 1, 2], [-1, -1, -1], 1.8, 1, 0.5, "window"),
    ([0, 1, 2], [-1, -1, -1], 1.8, -1, 1, "window"),
    ([0, 1, 2], [-1, -1, -1], 1.8, 1, 3, "window"),
])
def test_average_power_garbled(t, current, voltage, t0, t1, message):
    with pytest.raises(ValueError, match=message):
        measure.average_power(t, current, voltage, t0, t1)


# LOCK SLOPE

@pytest.mark.parametrize("slope", [2e-12, -0.5e-12])
def test_error_slope(slope):
    errors = np.concatenate([np.full(30, 400e-12), 30e-12 + slope * np.arange(20)])
    assert measure.error_slope(errors) == pytest.approx(slope, rel=1e-9)
    assert measure.error_slope(errors, last=20) == pytest.approx(slope, rel=1e-9)


def test_error_slope_flat_with_ripple():
    errors = 30e-12 + 1e-12 * (-1) ** np.arange(40)
    assert abs(measure.error_slope(errors)) < 0.2e-12


@pytest.mark.parametrize("errors, last", [([], 20), (np.zeros(19), 20), (np.zeros(5), 1),
                                          ([0.0] * 19 + [float("nan")], 20)])
def test_error_slope_garbled(errors, last):
    with pytest.raises(ValueError):
        measure.error_slope(errors, last)


# DIVIDER DELAY

def chain(first, second):
    """Oscillator edges every 250 ps, a /2 stage after `first`, fb after `second` on every 16th /2 edge."""
    vco = np.arange(400) * VCO_PERIOD + 10e-12
    half = vco[::2] + first
    fb = half[3::16] + second
    return vco, half, fb


@pytest.mark.parametrize("first, second", [(60e-12, 400e-12), (200e-12, 90e-12)])
def test_chain_delay(first, second):
    vco, half, fb = chain(first, second)
    assert measure.chain_delay([vco, half, fb]) == pytest.approx(first + second, abs=1e-15)
    assert measure.chain_delay([half, fb]) == pytest.approx(second, abs=1e-15)


def test_chain_delay_skips_fb_without_earlier_edges():
    vco, half, fb = chain(60e-12, 400e-12)
    assert measure.chain_delay([vco[vco > fb[0]], half, fb]) == pytest.approx(460e-12, abs=1e-15)


@pytest.mark.parametrize("stages, message", [
    ([np.arange(10.0)], "two stages"),
    ([[], [1.0, 2.0]], "empty"),
    ([np.arange(10.0), [float("nan")]], "NaN"),
    ([np.arange(10.0) + 5, [1.0, 2.0]], "no output edge"),
    ([[3.0, 1.0], [4.0]], "monotonic"),
])
def test_chain_delay_garbled(stages, message):
    with pytest.raises(ValueError, match=message):
        measure.chain_delay(stages)


# TUNING CURVE

VCTRL_FIT = np.array([0.5, 0.7, 0.9, 1.1, 1.3])


def cubic(v):
    u = v - 0.9
    return 4.0e9 + 110e6 * u + 20e6 * u**2 - 30e6 * u**3


def test_tuning_curve_known_cubic():
    curve = measure.TuningCurve(VCTRL_FIT, cubic(VCTRL_FIT))
    assert curve(0.9) == pytest.approx(4.0e9, abs=1)
    assert curve(0.62) == pytest.approx(cubic(0.62), abs=1)
    assert curve.kvco(0.9) == pytest.approx(110e6, rel=1e-6)
    assert curve.kvco(1.3) == pytest.approx(110e6 + 40e6 * 0.4 - 90e6 * 0.16, rel=1e-6)
    assert curve.residual < 1


def test_tuning_curve_straight_beyond_the_ends():
    curve = measure.TuningCurve(VCTRL_FIT, cubic(VCTRL_FIT))
    assert curve(1.5) == pytest.approx(cubic(1.3) + 0.2 * curve.kvco(1.3), abs=1)
    assert curve(0.3) == pytest.approx(cubic(0.5) - 0.2 * curve.kvco(0.5), abs=1)
    assert curve.kvco(1.6) == pytest.approx(curve.kvco(1.3))


@pytest.mark.parametrize("gain", [110e6, -110e6])
def test_tuning_curve_lock_voltage(gain):
    f = 4.0e9 + gain * (VCTRL_FIT - 0.9)
    curve = measure.TuningCurve(VCTRL_FIT, f)
    assert curve.lock_voltage(4.0e9 + gain * 0.25) == pytest.approx(1.15, abs=1e-9)
    assert curve.lock_voltage(4.0e9 - gain * 0.3) == pytest.approx(0.6, abs=1e-9)


def test_tuning_curve_lock_voltage_outside():
    curve = measure.TuningCurve(VCTRL_FIT, cubic(VCTRL_FIT))
    with pytest.raises(ValueError, match="outside"):
        curve.lock_voltage(4.2e9)
    with pytest.raises(ValueError, match="outside"):
        curve.lock_voltage(3.9e9)


@pytest.mark.parametrize("vctrl, f, message", [
    (VCTRL_FIT[:4], cubic(VCTRL_FIT[:4]), "at least 5"),
    (VCTRL_FIT, cubic(VCTRL_FIT)[:4], "control voltages for"),
    (VCTRL_FIT[::-1], cubic(VCTRL_FIT), "increase"),
    (VCTRL_FIT, 4.0e9 + 1e9 * (VCTRL_FIT - 0.9) ** 2, "one way"),
    (VCTRL_FIT, [4e9, 4e9, float("nan"), 4e9, 4e9], "NaN"),
    (VCTRL_FIT, -cubic(VCTRL_FIT), "positive"),
])
def test_tuning_curve_garbled(vctrl, f, message):
    with pytest.raises(ValueError, match=message):
        measure.TuningCurve(vctrl, f)


# MODEL AGREEMENT

def test_agreement_known_answer():
    reference = np.array([0.90, 0.70, 0.80, 0.85, 0.86, 0.86])
    model = reference.copy()
    model[2] += 0.016
    # peak excursion from the final 0.86 V is 0.16 V
    assert measure.agreement_pct(reference, model) == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(0.02, -0.01), (-0.01, 0.02), (0.01, -0.02), (-0.02, 0.01)])
def test_agreement_worst(first, second):
    reference = np.array([0.90, 0.70, 0.80, 0.85, 0.86, 0.86])
    model = reference.copy()
    model[1] += first
    model[3] += second
    assert measure.agreement_pct(reference, model) == pytest.approx(12.5)


def test_agreement_excursion_of_the_reference_only():
    reference = np.array([0.90, 0.70, 0.80, 0.86])
    model = np.array([0.90, 0.50, 0.80, 0.86])
    assert measure.agreement_pct(reference, model) == pytest.approx(125.0)
    assert measure.agreement_pct(model, reference) == pytest.approx(200 / 3.6)


@pytest.mark.parametrize("reference, model, message", [
    ([0.9, 0.8, 0.86], [0.9, 0.8], "samples"),
    ([0.9], [0.9], "at least 2"),
    ([0.86, 0.86, 0.86], [0.9, 0.8, 0.86], "does not move"),
    ([0.9, float("nan"), 0.86], [0.9, 0.8, 0.86], "NaN"),
    ([], [], "empty"),
])
def test_agreement_garbled(reference, model, message):
    with pytest.raises(ValueError, match=message):
        measure.agreement_pct(reference, model)


@pytest.mark.parametrize("second", [300e-12, 550e-12, 700e-12])
def test_chain_delay_longer_than_the_input_period(second):
    vco, half, fb = chain(60e-12, second)
    assert measure.chain_delay([vco, half, fb], [0.0, 250e-12]) == pytest.approx(60e-12 + second, abs=1e-15)
    if second > 2 * VCO_PERIOD:
        assert measure.chain_delay([vco, half, fb]) == pytest.approx(60e-12 + second - 2 * VCO_PERIOD, abs=1e-15)


@pytest.mark.parametrize("least, message", [([0.0], "least delays"), ([0.0, float("nan")], "NaN")])
def test_chain_delay_bad_least(least, message):
    vco, half, fb = chain(60e-12, 400e-12)
    with pytest.raises(ValueError, match=message):
        measure.chain_delay([vco, half, fb], least)
