import math

import numpy as np
import pytest

from model import loop_model as lm

F0 = 4.0e9
KVCO = 110e6


def ideal_params(**changes):
    """A linear oscillator of 110 MHz/V through 4 GHz at 0.9 V in every band, and a matched pump."""
    vctrl = [0.0, 1.8]
    f = [[F0 + KVCO * (v - 0.9) for v in vctrl] for _ in range(16)]
    vco = lm.VcoTable(vctrl, f, 13, np.zeros(32), np.full(32, 0.45), 0.40)
    values = dict(fref=F0 / 32, r=50e3, c1=7e-12, c2=7e-12 / 24,
                  pump_vctrl=[0.5, 1.3], icp_up=[80e-6, 80e-6], icp_dn=[80e-6, 80e-6],
                  t_reset=200e-12, t_delay=1e-9, vco=vco)
    values.update(changes)
    return lm.LoopParams(**values)


def locked_loop(params, error=0.0, vctrl=0.9):
    """A loop in lock at vctrl, with the first reference edge moved so that fb - ref = error."""
    period = 1 / params.fref
    f = params.vco.frequency(8, 13, vctrl)
    phase = params.n - (period - params.t_delay) * f
    return lm.EdgeLoop(params, 8, 13, vctrl=vctrl, t_ref=period - error, vco_phase=phase)


# LOOP FILTER

def test_filter_matches_fine_explicit_integration():
    params = ideal_params()
    loop_filter = lm.Filter(params.r, params.c1, params.c2)
    vctrl, v_c1, current, duration = 0.9, 0.7, 50e-6, 30e-9
    exact = loop_filter.solve(vctrl, v_c1, current, duration)

    steps = 30000
    dt = duration / steps
    state = np.array([vctrl, v_c1])

    def slope(state):
        through_r = (state[0] - state[1]) / params.r
        return np.array([(current - through_r) / params.c2, through_r / params.c1])

    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert exact == pytest.approx(tuple(state), abs=1e-9)


def test_filter_charge_step_closed_form():
    params = ideal_params()
    loop_filter = lm.Filter(params.r, params.c1, params.c2)
    current, width = 80e-6, 1e-12
    charge = current * width

    vctrl, v_c1 = loop_filter.solve(0.9, 0.9, current, width)
    assert vctrl - 0.9 == pytest.approx(charge / params.c2, rel=1e-3)

    vctrl, v_c1 = loop_filter.solve(vctrl, v_c1, 0.0, 50 * loop_filter.tau)
    assert vctrl - 0.9 == pytest.approx(charge / (params.c1 + params.c2), rel=1e-9)
    assert v_c1 == pytest.approx(vctrl, abs=1e-15)


# OSCILLATOR PHASE

def test_feedback_edges_follow_the_exact_phase_integral():
    leak, swing, f_mod = 1e-6, 2e6, 3.1e6
    params = ideal_params(leak=leak)
    loop = lm.EdgeLoop(params, 8, 13, vctrl=0.9)
    loop.pump_enable = False
    loop.f_offset = lambda t: swing * math.sin(2 * math.pi * f_mod * t)
    loop.run_until(1e-6)

    loop_filter = lm.Filter(params.r, params.c1, params.c2)
    target = leak * params.r * loop_filter.share
    base = 0.9 + loop_filter.share * target
    excess = -loop_filter.share * target
    slope = leak / loop_filter.c_total
    tau = loop_filter.tau

    def phase(t):
        return ((F0 + KVCO * (base - 0.9)) * t + KVCO * slope * t**2 / 2
                + KVCO * excess * tau * (1 - math.exp(-t / tau))
                + swing * (1 - math.cos(2 * math.pi * f_mod * t)) / (2 * math.pi * f_mod))

    counts = [phase(t - params.t_delay) for t in loop.fb_edges]
    assert len(counts) > 120
    # 1e-6 cycles is 0.25 fs at 4 GHz
    assert np.max(np.abs(np.array(counts) - 32 * np.arange(1, len(counts) + 1))) < 1e-6
    assert loop.vctrl > 0.9 + 0.9 * slope * 1e-6


def test_preset_holds_vctrl():
    params = ideal_params(leak=1e-6)
    loop = locked_loop(params, error=300e-12)
    loop.preset = True
    loop.run_until(20 / params.fref)
    assert loop.vctrl == 0.9 and loop.v_c1 == 0.9
    periods = np.diff(loop.fb_edges)
    assert periods == pytest.approx(32 / F0, rel=1e-12)


# CLOSED LOOP EDGE BY EDGE

def test_phase_step_settles_and_corrects_the_right_way():
    params = ideal_params()
    loop = locked_loop(params, error=500e-12)
    loop.run_until(1.5 / params.fref)
    # fb late: the pump raises vctrl, which speeds up an oscillator of positive gain
    assert loop.v_c1 > 0.9
    loop.run_until(200.5 / params.fref)
    _, error = loop.phase_errors()
    assert error[0] == pytest.approx(500e-12, rel=1e-6)
    assert abs(error[40]) < 0.2 * error[0]
    assert np.max(np.abs(error[150:])) < 0.05 * error[0]


def test_pump_mismatch_and_offset_give_the_static_error():
    mismatched = ideal_params(icp_dn=[88e-6, 88e-6])
    loop = locked_loop(mismatched)
    loop.run_until(300.5 / mismatched.fref)
    # up (error + reset) balances dn (reset): error = reset (dn / up - 1)
    assert loop.phase_errors()[1][-1] == pytest.approx(20e-12, rel=0.01)

    shifted = ideal_params(offset=30e-12)
    loop = locked_loop(shifted)
    loop.run_until(300.5 / shifted.fref)
    assert loop.phase_errors()[1][-1] == pytest.approx(30e-12, rel=0.01)


def test_leak_is_balanced_by_down_charge():
    params = ideal_params(leak=100e-9)
    loop = locked_loop(params)
    loop.run_until(300.5 / params.fref)
    # 100 nA over 8 ns is taken off by 80 uA for 10 ps, so fb leads
    assert loop.phase_errors()[1][-1] == pytest.approx(-10e-12, rel=0.02)


def test_edge_model_follows_the_linear_step_response():
    params = ideal_params()
    period = 1 / params.fref
    step = 20e-12
    loop = locked_loop(params, error=-step)
    loop.run_until(60.5 * period)
    t_fb, error = loop.phase_errors()
    # The pump delivers each cycle's correction at its start, where the linear model spreads it
    # over the period, so sample k is compared with the linear error half a period later.
    times = t_fb[1:] - t_fb[0] + period / 2
    linear = lm.step_error(params, 8, 13, 0.9, step, times)
    assert np.max(np.abs(error[1:] - linear)) < 0.1 * step
    assert linear[0] == pytest.approx(error[1], abs=0.15 * step)


def test_reference_frequency_change_takes_effect_after_the_next_edge():
    params = ideal_params()
    loop = locked_loop(params)
    loop.run_until(2.5 / params.fref)
    loop.fref = params.fref * 1.01
    loop.run_until(5.5 / params.fref)
    gaps = np.diff(loop.ref_edges)
    assert gaps[0] == pytest.approx(1 / params.fref)
    assert gaps[-1] == pytest.approx(1 / (1.01 * params.fref))


# LINEAR LOOP

def test_bandwidth_and_margin_of_the_design_values():
    params = lm.design_params()
    fc, margin = lm.bandwidth_margin(params, 8, 13, 0.9)

    # hand calculation of the type-II loop
    kvco = params.vco.kvco(8, 13, 0.9)
    c_total = params.c1 + params.c2
    f_zero = 1 / (2 * math.pi * params.r * params.c1)
    f_pole = 25 * f_zero
    gain = 80e-6 * kvco / (32 * c_total * (2 * math.pi) ** 2)

    def magnitude(f):
        return gain / f**2 * math.hypot(1, f / f_zero) / math.hypot(1, f / f_pole)

    assert magnitude(fc) == pytest.approx(1, rel=1e-6)
    assert 2.0e6 < fc < 2.25e6
    lead = math.degrees(math.atan(fc / f_zero) - math.atan(fc / f_pole))
    lag = 360 * fc * (0.5 / params.fref + params.t_delay)
    assert margin == pytest.approx(lead - lag, abs=1e-6)
    assert 66.5 < lead < math.degrees(math.atan(24 / 10))
    assert 3 < lag < 4.5


def test_open_loop_phase_carries_lag_and_delay():
    params = lm.design_params()
    f = np.array([1e5, 2e6, 3e7])
    g = lm.open_loop(params, 8, 13, 0.9, f)
    unwrapped = lm.open_loop_phase_deg(params, 8, 13, 0.9, f)
    assert np.angle(g, deg=True) == pytest.approx((unwrapped + 180) % 360 - 180, abs=1e-9)
    # at 30 MHz the sampling lag and the delay take 54 degrees
    assert unwrapped[2] == pytest.approx(-180 + 89.13 - 69.25 - 43.2 - 10.8, abs=0.05)


def test_closed_loop_transfers():
    params = lm.design_params()
    f = np.array([1e3, 1e6, 1e9])
    h, e = lm.closed_loop(params, 8, 13, 0.9, f)
    assert h + e == pytest.approx(np.ones(3))
    assert abs(h[0]) == pytest.approx(1, abs=1e-4)
    assert abs(e[0]) < 1e-4 and abs(e[2]) == pytest.approx(1, abs=1e-3)


# SUPPLY JITTER

def test_supply_paths_add_with_their_phases():
    params = lm.design_params()
    delay = 1e-12 / 0.02
    same = {"a": ("fb_delay", delay), "b": ("fb_delay", delay)}
    opposite = {"a": ("fb_delay", delay), "b": ("fb_delay", -delay)}
    single, own = lm.supply_jitter(params, 8, 13, 0.9, {"a": ("fb_delay", delay)}, 1e6, 0.02)
    both, _ = lm.supply_jitter(params, 8, 13, 0.9, same, 1e6, 0.02)
    cancelled, own_each = lm.supply_jitter(params, 8, 13, 0.9, opposite, 1e6, 0.02)
    h, _ = lm.closed_loop(params, 8, 13, 0.9, 1e6)
    assert single == pytest.approx(2e-12 * abs(h))
    assert both == pytest.approx(2 * single)
    assert cancelled < 1e-9 * single
    assert own_each["b"] == pytest.approx(single)

    # a static offset of the pump moves the output against a delay of fb
    mixed = {"delay": ("fb_delay", delay), "offset": ("offset", delay)}
    assert lm.supply_jitter(params, 8, 13, 0.9, mixed, 1e6, 0.02)[0] < 1e-9 * single


def test_frequency_path_known_answer():
    params = lm.design_params()
    push = 30e6
    total, _ = lm.supply_jitter(params, 8, 13, 0.9, {"vreg": ("frequency", push)}, 1e6, 0.001)
    g = complex(lm.open_loop(params, 8, 13, 0.9, 1e6))
    expected = 2 * push * 0.001 * abs(1 / (1 + g)) / (2 * math.pi * 1e6 * 4e9)
    assert total == pytest.approx(expected, rel=1e-9)
    assert 0.5e-12 < total < 3e-12


# SPUR

def test_spur_formula():
    assert lm.spur_dbc(110e6, 1e-4, 125e6) == pytest.approx(20 * math.log10(4.4e-5), abs=1e-9)
    assert lm.spur_dbc(220e6, 1e-4, 125e6) - lm.spur_dbc(110e6, 1e-4, 125e6) == pytest.approx(6.0206, abs=1e-3)


# DESIGN VALUES

def test_design_params():
    params = lm.design_params(122e6)
    vco = params.vco
    assert params.fref == 122e6 and params.c2 == pytest.approx(params.c1 / 24)
    bands = [vco.frequency(band, 13, 0.9) for band in range(16)]
    assert bands[0] == pytest.approx(4.40e9, rel=0.01)
    assert np.diff(bands) / bands[1:] == pytest.approx(-0.012, rel=0.05)
    assert vco.kvco(8, 13, 0.9) == pytest.approx(110e6, rel=0.05)
    assert vco.amplitude[13] == pytest.approx(0.45)
    assert vco.amp_low(8, 10) and not vco.amp_low(8, 11)
    # lower trim, lower amplitude, higher frequency
    assert vco.frequency(8, 11, 0.9) - vco.frequency(8, 13, 0.9) == pytest.approx(280e6 * 0.45 * 2 / 23)


def test_from_band_keeps_the_lc_law():
    vctrl = [0.5, 0.9, 1.3]
    measured = [3.95e9, 4.0e9, 4.05e9]
    bands = 4.4e9 * 0.988 ** np.arange(16)
    vco = lm.VcoTable.from_band(vctrl, measured, 8, bands, 13, np.zeros(32), np.full(32, 0.45), 0.4)
    assert vco.frequency(8, 13, 0.5) == pytest.approx(3.95e9)
    assert vco.frequency(0, 13, 0.9) == pytest.approx(4.4e9)
    # Kvco scales with f cubed
    ratio = vco.kvco(0, 13, 0.9) / vco.kvco(8, 13, 0.9)
    assert ratio == pytest.approx((4.4 / 4.0) ** 3, rel=0.01)


def test_spline_is_smooth_and_extrapolates_linearly():
    spline = lm.Spline([0.5, 0.9, 1.3], [1.0, 2.0, 2.5])
    assert spline(0.9) == 2.0
    assert spline.derivative(0.5) > spline.derivative(1.3)
    assert spline(2.3) == pytest.approx(2.5 + spline.derivative(1.3) * 1.0)
    assert spline(0.9 - 1e-9) == pytest.approx(spline(0.9 + 1e-9))


# GARBLED INPUT

@pytest.mark.parametrize("change", [
    {"r": -1.0}, {"c1": None}, {"fref": "fast"}, {"icp_up": [80e-6]}, {"pump_vctrl": [1.3, 0.5]},
    {"icp_dn": [80e-6, float("nan")]}, {"n": 0}, {"vco": None},
])
def test_bad_loop_parameters_raise(change):
    with pytest.raises(ValueError):
        ideal_params(**change)


def test_bad_tables_and_calls_raise():
    good = dict(vctrl=[0.5, 0.9], f=np.full((16, 2), 4e9), trim_ref=13, trim_shift=np.zeros(32),
                amplitude=np.full(32, 0.45), trip=0.4)
    for key, value in [("f", np.full((15, 2), 4e9)), ("vctrl", [0.9, 0.5]), ("trim_shift", np.full(32, 1e3)),
                       ("amplitude", np.ones(31)), ("trip", None), ("trim_ref", 32), ("f", "garbled")]:
        with pytest.raises(ValueError):
            lm.VcoTable(**{**good, key: value})
    params = ideal_params()
    with pytest.raises(ValueError):
        params.vco.frequency(16, 13, 0.9)
    with pytest.raises(ValueError):
        lm.EdgeLoop(params, 8, 32)
    loop = lm.EdgeLoop(params, 8, 13)
    loop.run_until(1e-8)
    with pytest.raises(ValueError):
        loop.run_until(5e-9)
    with pytest.raises(ValueError):
        lm.spur_dbc("a lot", 1e-4, 125e6)
    with pytest.raises(ValueError):
        lm.supply_jitter(params, 8, 13, 0.9, {"x": ("voltage", 1.0)}, 1e6, 0.02)
    with pytest.raises(ValueError):
        lm.supply_jitter(params, 8, 13, 0.9, {}, 1e6, 0.02)
    with pytest.raises(ValueError):
        lm.step_error(params, 8, 13, 0.9, 1e-12, [-1e-9])
    falling = lm.VcoTable([0.5, 0.9], np.full((16, 2), 4e9) - [[0, 1e8]], 13, np.zeros(32), np.full(32, 0.45), 0.4)
    with pytest.raises(ValueError):
        lm.bandwidth_margin(ideal_params(vco=falling), 8, 13, 0.7)


# NOISE

def test_flat_spectrum_integrates_to_the_closed_form():
    f = np.geomspace(1e3, 1e8, 50)
    jitter = lm.integrated_jitter(f, np.full(f.size, -100.0), 4e9)
    expected = math.sqrt(2 * 1e-10 * (40e6 - 10e3)) / (2 * math.pi * 4e9)
    assert jitter == pytest.approx(expected, rel=1e-3)
    assert jitter == pytest.approx(3.56e-12, rel=0.01)


def test_noise_sum_shapes_each_source():
    params = lm.design_params()
    f = np.geomspace(1e3, 1e8, 200)
    # -110 dBc/Hz at 1 MHz, falling 20 dB a decade
    vco = -110 - 20 * np.log10(f / 1e6)
    result = lm.noise_sum(params, 8, 13, 0.9, f, {"vco": ("vco_dbc", vco)}, temperature=None)
    assert result.vco_l_1mhz == pytest.approx(-110, abs=1e-6)
    # the loop takes the oscillator's noise away in band and leaves it alone far out
    assert result.l_out[0] < -110 - 20 * math.log10(10e3 / 1e6) - 40
    assert result.l_out[-1] == pytest.approx(-110 - 20 * math.log10(40), abs=0.3)
    assert set(result.shares) == {"vco"} and result.fractions["vco"] == pytest.approx(1)

    # frequency noise of S_f gives S_phi = S_f / f^2, the same spectrum as above
    s_f = 2 * 10 ** (-110 / 10) * 1e12 * np.ones(f.size)
    same = lm.noise_sum(params, 8, 13, 0.9, f, {"tail": ("frequency", s_f)}, temperature=None)
    assert same.jitter == pytest.approx(result.jitter, rel=1e-9)
    assert same.vco_l_1mhz == pytest.approx(-110, abs=1e-6)


def test_in_band_floor_of_pump_and_pfd_noise():
    params = lm.design_params()
    f = np.geomspace(1e3, 1e8, 200)
    pump = 1e-24
    result = lm.noise_sum(params, 8, 13, 0.9, f, {"pump": ("pump_current", pump)}, temperature=None)
    # in band the output is N^2 (2 pi / Icp)^2 S_i
    floor = 10 * math.log10((32 * 2 * math.pi / 80e-6) ** 2 * pump / 2)
    assert result.l_out[0] == pytest.approx(floor, abs=0.1)

    time_noise = 1e-30
    result = lm.noise_sum(params, 8, 13, 0.9, f, {"pfd": ("pfd_time", time_noise)}, temperature=None)
    floor = 10 * math.log10((2 * math.pi * 4e9) ** 2 * time_noise / 2)
    assert result.l_out[0] == pytest.approx(floor, abs=0.05)

    result = lm.noise_sum(params, 8, 13, 0.9, f, {"pfd": ("pfd_time", time_noise)})
    assert 0 < result.shares["filter_resistor"] < result.jitter
    assert result.fractions["pfd"] + result.fractions["filter_resistor"] == pytest.approx(1)


def test_isf_phase_noise_known_answers():
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    density, q_max, offset = 1e-22, 1e-12, 1e6
    white = density * 0.5 / (2 * q_max**2 * (2 * math.pi * offset) ** 2)
    stationary = lm.isf_phase_noise(np.cos(phases), [(density, 0.0)], q_max, [offset])
    assert stationary[0] == pytest.approx(10 * math.log10(white), abs=1e-6)

    # noise present only while cos is positive halves Gamma_eff,rms^2
    gated = density * (np.cos(phases) > 0)
    half = lm.isf_phase_noise(np.cos(phases), [(gated, 0.0)], q_max, [offset])
    assert half[0] == pytest.approx(stationary[0] - 10 * math.log10(2), abs=0.01)

    # flicker acts through the mean of Gamma: 0.09 against 0.59 for white, ten times at 100 kHz
    shifted = lm.isf_phase_noise(0.3 + np.cos(phases), [(density, 1e6)], q_max, [1e5])
    expected = density * (0.59 + 0.09 * 10) / (2 * q_max**2 * (2 * math.pi * 1e5) ** 2)
    assert shifted[0] == pytest.approx(10 * math.log10(expected), abs=1e-6)

    assert lm.isf_from_kicks(1e-15, [0.001, -0.002], 1e-12) == pytest.approx([1.0, -2.0])


def test_bad_noise_inputs_raise():
    params = lm.design_params()
    f = np.geomspace(1e3, 1e8, 50)
    for sources in [{}, {"x": ("voltage", np.ones(50))}, {"x": ("vco_phase", np.ones(49))},
                    {"x": ("vco_phase", -np.ones(50))}, {"x": "garbled"}]:
        with pytest.raises(ValueError):
            lm.noise_sum(params, 8, 13, 0.9, f, sources)
    with pytest.raises(ValueError):
        lm.noise_sum(params, 8, 13, 0.9, np.geomspace(1e5, 1e8, 50), {"x": ("vco_phase", 1e-12)})
    with pytest.raises(ValueError):
        lm.integrated_jitter(f, np.full(50, np.nan), 4e9)
    with pytest.raises(ValueError):
        lm.isf_phase_noise(np.ones(8), [(np.ones(7), 0.0)], 1e-12, [1e6])
