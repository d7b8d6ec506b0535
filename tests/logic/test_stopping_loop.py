import numpy as np
import pytest

from model.loop_model import EdgeLoop, design_params
from tests.logic.closed_loop import ClosedLoop, StoppingLoop

FREF = 125e6


def edges(model, t_end):
    model.preset = True
    return np.array(model.run_until(t_end))


# OSCILLATOR STOP
def test_with_no_stop_the_edges_are_those_of_the_edge_loop():
    params = design_params(FREF)
    plain = edges(EdgeLoop(params, band=8, trim=11), 2e-6)
    stopping = edges(StoppingLoop(params, band=8, trim=11), 2e-6)
    assert np.array_equal(plain, stopping)


def test_no_feedback_edge_inside_a_stop_and_the_rate_comes_back():
    params = design_params(FREF)
    model = StoppingLoop(params, band=8, trim=11)
    model.stops.append((1e-6, 3e-6))
    t_fb = edges(model, 5e-6)

    # the divider's delay and one reference period may carry an edge just past each end
    slack = params.t_delay + 1 / FREF
    assert not np.any((t_fb > 1e-6 + slack) & (t_fb < 3e-6))
    before = np.diff(t_fb[t_fb < 1e-6]).mean()
    after = np.diff(t_fb[t_fb > 3e-6 + slack]).mean()
    assert after == pytest.approx(before, rel=1e-3)


# AMPLITUDE COMPARATOR
def amplitude_loop(stops=()):
    params = design_params(FREF)
    loop = ClosedLoop(None, params)
    loop.model = StoppingLoop(params, band=8, trim=11)
    loop.model.stops.extend(stops)
    return loop


def test_amp_low_follows_the_table_when_running():
    loop = amplitude_loop()
    assert loop._amp_low(0.0) == 0
    loop.model.trim = 10
    assert loop._amp_low(0.0) == 1


def test_amp_low_is_high_while_the_oscillator_stands_still():
    loop = amplitude_loop([(1e-6, 2e-6)])
    assert loop._amp_low(1.5e-6) == 1
    assert loop._amp_low(2e-6) == 0


def test_a_forced_comparator_wins_over_the_table():
    loop = amplitude_loop([(1e-6, 2e-6)])
    loop.amp_forced = 0
    assert loop._amp_low(1.5e-6) == 0
    loop.amp_forced = 1
    assert loop._amp_low(0.0) == 1
