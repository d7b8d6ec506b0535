import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "supply_fit", Path(__file__).resolve().parent.parent / "benches" / "supply_fit.py")
supply_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(supply_fit)

F0 = 4.0e9
RIPPLE_HZ = 1e6


def modulated_tank(deviation, phase_deg, drift=2e12, stop=1.25e-6, steps=60):
    """Tank voltage whose frequency is F0 + drift*t + deviation*sin(w t + phase)."""
    omega = 2 * math.pi * RIPPLE_HZ
    phase = math.radians(phase_deg)
    t = np.arange(int(stop * F0 * steps)) / (F0 * steps)
    cycles = F0 * t + drift * t * t / 2 - deviation / omega * (np.cos(omega * t + phase) - math.cos(phase))
    return t, np.sin(2 * math.pi * cycles)


@pytest.mark.parametrize("deviation, phase_deg", [(24e3, 150.0), (6e3, -40.0), (60e3, 0.0)])
def test_known_deviation_and_phase(deviation, phase_deg):
    t, v = modulated_tank(deviation, phase_deg)
    edges = supply_fit.rising_crossings(t, v)
    amplitude, phase, frequency, residual = supply_fit.fit_ripple(edges, RIPPLE_HZ, 0.2e-6)
    assert amplitude == pytest.approx(deviation, rel=0.02)
    assert (phase - phase_deg + 180) % 360 - 180 == pytest.approx(0, abs=2)
    assert frequency == pytest.approx(F0 + 2e12 * 0.2e-6, rel=1e-6)
    assert residual < 0.01


def test_sign_of_pushing_turns_the_phase():
    t, v = modulated_tank(20e3, 90.0)
    rising = supply_fit.fit_ripple(supply_fit.rising_crossings(t, v), RIPPLE_HZ, 0.2e-6)
    t, v = modulated_tank(20e3, -90.0)
    falling = supply_fit.fit_ripple(supply_fit.rising_crossings(t, v), RIPPLE_HZ, 0.2e-6)
    assert rising[1] == pytest.approx(90, abs=2)
    assert falling[1] == pytest.approx(-90, abs=2)


def test_unmodulated_tank_gives_no_deviation():
    t, v = modulated_tank(0.0, 0.0)
    amplitude, *_ = supply_fit.fit_ripple(supply_fit.rising_crossings(t, v), RIPPLE_HZ, 0.2e-6)
    assert amplitude < 200


def test_short_run_fails():
    t, v = modulated_tank(20e3, 0.0, stop=0.9e-6)
    with pytest.raises(ValueError, match="do not cover"):
        supply_fit.fit_ripple(supply_fit.rising_crossings(t, v), RIPPLE_HZ, 0.2e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        supply_fit.read_tank(tmp_path / "supply_tank.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 0.1\n1e-12 oops\n")
    with pytest.raises(ValueError):
        supply_fit.read_tank(garbled)
    one_column = tmp_path / "one_column.txt"
    one_column.write_text("0.0\n1e-12\n2e-12\n")
    with pytest.raises(ValueError, match="two columns"):
        supply_fit.read_tank(one_column)


def test_unsorted_time_fails():
    with pytest.raises(ValueError, match="increase"):
        supply_fit.rising_crossings([0.0, 2e-12, 1e-12], [-1.0, 1.0, -1.0])
