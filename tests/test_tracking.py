import numpy as np
import pytest

from tests.logic.tracking import BankSlew, Drift, TemperatureDrift, TrackingOffset
from tests.logic.waveforms import Constant, Ramp

BANDS = 4.4e9 * (1 - 0.012) ** np.arange(16)


# TEMPERATURE DRIFT

def test_drift_passes_its_points():
    drift = Drift([-40, 27, 125], [16e6, 0.0, -30e6])
    assert drift(-40) == pytest.approx(16e6) and drift(27) == pytest.approx(0.0, abs=1e-3)
    assert drift(125) == pytest.approx(-30e6)


def test_drift_needs_three_temperatures():
    with pytest.raises(ValueError):
        Drift([27, 27, 125], [0, 0, 1])


def test_temperature_drift_follows_the_ramp():
    drift = TemperatureDrift(Drift([-40, 27, 125], [10e6, 0, -10e6]), Ramp(0.0, 1e-3, 125, before=-40))
    assert drift(0.0) == pytest.approx(10e6) and drift(2e-3) == pytest.approx(-10e6)


# SLOWED BAND STEP

def test_step_ends_on_its_codes():
    slew = BankSlew.design()
    assert slew.band(7, 8, 0.0) == pytest.approx(7, abs=1e-6)
    assert slew.band(7, 8, slew.duration) == 8
    assert slew.band(8, 7, slew.duration) == 7


def test_mirrored_drives_stay_between_the_codes():
    slew = BankSlew.design()
    codes = [slew.band(7, 8, tau) for tau in slew.times]
    assert min(codes) >= 7 - 1e-6 and max(codes) <= 8 + 1e-6


def test_late_bit_shows_as_an_excursion():
    slew = BankSlew.design()
    late = slew.fall.copy()
    late[3] = np.interp(slew.times - 2e-6, slew.times, slew.fall[3], left=1.0)
    skewed = BankSlew(slew.times, slew.rise, late, slew.levels, slew.off_share)
    codes = [skewed.band(7, 8, tau) for tau in skewed.times]
    assert min(codes) < 6.5


# OFFSET SEEN BY THE LOOP MODEL

def test_offset_is_the_drift_without_a_step():
    offset = TrackingOffset(Constant(3e6), BankSlew.design(), BANDS)
    assert offset(1e-6) == pytest.approx(3e6)


def test_offset_starts_at_the_old_band():
    offset = TrackingOffset(0.0, BankSlew.design(), BANDS)
    offset.add_step(10e-6, 7, 8)
    assert offset(10e-6) == pytest.approx(BANDS[7] - BANDS[8], rel=1e-6)
    assert offset(10e-6 + offset.slew.duration) == 0.0
