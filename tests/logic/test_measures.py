import math
import pickle

import numpy as np
import pytest

from model import cold_start
from model.loop_model import design_params
from tests.logic.cases import lock_time, reaches
from tests.logic.closed_loop import ClosedLoop


class FakeModel:
    def __init__(self, t_fb, error, fref=125e6, unpaired=()):
        self.fref = fref
        self.t_fb = np.array(t_fb, dtype=float)
        self.error = np.array(error, dtype=float)
        self.fb_edges = sorted(list(t_fb) + list(unpaired))

    def phase_errors(self):
        return self.t_fb, self.error


def fake_loop(t_fb, error, t_release=0.5e-6, t_locked=None, t_enable=0.0, unpaired=()):
    loop = ClosedLoop(None, None)
    loop.model = FakeModel(t_fb, error, unpaired=unpaired)
    loop.t_release = t_release
    loop.t_locked = t_locked
    loop.t_enable = t_enable
    return loop


# LAST LARGE ERROR
def test_last_large_error_picks_the_last_edge_over_100_ps():
    times = [1e-6, 2e-6, 3e-6, 4e-6]
    loop = fake_loop(times, [500e-12, 50e-12, -150e-12, 20e-12])
    assert loop.last_large_error() == 3e-6


def test_last_large_error_in_the_other_order():
    times = [1e-6, 2e-6, 3e-6, 4e-6]
    loop = fake_loop(times, [-150e-12, 20e-12, 500e-12, 50e-12])
    assert loop.last_large_error() == 3e-6


def test_edges_before_release_do_not_count():
    loop = fake_loop([1e-6, 2e-6], [900e-12, 10e-12], t_release=1.5e-6)
    assert loop.last_large_error() == 1.5e-6


def test_an_unpaired_edge_is_a_large_error():
    loop = fake_loop([1e-6, 3e-6], [10e-12, 10e-12], unpaired=[2e-6])
    assert loop.last_large_error() == 2e-6


def test_no_release_gives_no_figure():
    loop = fake_loop([1e-6], [10e-12], t_release=None)
    assert loop.last_large_error() is None


# LOCK TIME
def test_lock_time_takes_the_flag_when_it_is_later():
    loop = fake_loop([1e-6, 2e-6], [300e-12, 10e-12], t_locked=5e-6, t_enable=1e-6)
    assert lock_time(loop) == pytest.approx(4e-6)


def test_lock_time_takes_the_error_when_it_is_later():
    loop = fake_loop([1e-6, 7e-6], [10e-12, 300e-12], t_locked=5e-6, t_enable=1e-6)
    assert lock_time(loop) == pytest.approx(6e-6)


def test_lock_time_without_lock_is_infinite():
    loop = fake_loop([1e-6], [10e-12], t_locked=None)
    assert math.isinf(lock_time(loop))


# BAND REACH
def test_reach_of_the_nearest_band_and_not_of_its_neighbours():
    params = design_params(125e6)
    assert reaches(params, 8, 11)
    assert not reaches(params, 6, 11)
    assert not reaches(params, 10, 11)


def test_reach_follows_the_offset():
    params = design_params(125e6)
    assert not reaches(params, 8, 11, f_offset=-150e6)


# COLD-START FILES
def test_plot_refuses_an_empty_trace(tmp_path):
    trace = tmp_path / "trace.csv"
    trace.write_text("time_us,state,band,trim,locked,preset,vctrl_v,f_osc_hz,phase_error_ps\n")
    with pytest.raises(ValueError):
        cold_start.plot(trace, tmp_path / "out.png")


def test_plot_refuses_an_unknown_state(tmp_path):
    trace = tmp_path / "trace.csv"
    trace.write_text("time_us,state,band,trim,locked,preset,vctrl_v,f_osc_hz,phase_error_ps\n"
                     "0.0,WAITING,8,31,0,1,0.9,4e9,0\n")
    with pytest.raises(ValueError):
        cold_start.plot(trace, tmp_path / "out.png")


def test_a_waveform_that_cannot_be_pickled_is_tabulated():
    table = cold_start.picklable(lambda t: 1e6 * t / 1e-6, 2e-6)
    pickle.dumps(table)
    assert table(1e-6) == pytest.approx(1e6)
    assert table(0.5e-6) == pytest.approx(0.5e6)
