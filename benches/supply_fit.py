import math
import os
import sys
from pathlib import Path

import numpy as np

FIT_START = 0.25e-6   # after the frequency has settled from the kick


def rising_crossings(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or signal holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase monotonically")
    i = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[i] + -v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def fit_ripple(edges, ripple_hz, start, periods=1):
    """Frequency deviation (amplitude in Hz, phase in degrees) at ripple_hz from rising edges.

    The cycle count at each edge is fitted with an offset, a frequency, a slow linear drift of
    frequency and the integral of a*cos + b*sin of the ripple over whole ripple periods from
    start. The deviation a*cos(w t) + b*sin(w t) = amplitude*sin(w t + phase), so the phase is
    that of the frequency deviation against a ripple that goes as sin(w t).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a one-dimensional list of numbers")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase monotonically")
    if not ripple_hz > 0:
        raise ValueError("ripple frequency must be positive")
    stop = start + periods / ripple_hz
    if edges.size == 0 or edges[-1] < stop or edges[0] > start:
        raise ValueError(f"the edges do not cover {start:.3g} s to {stop:.3g} s")
    window = edges[(edges >= start) & (edges <= stop)]
    if window.size < 100:
        raise ValueError(f"only {window.size} edges in the fit window")

    # Time is counted in ripple periods, so every column is of order one.
    omega = 2 * math.pi * ripple_hz
    x = (window - start) * ripple_hz
    count = np.arange(window.size, dtype=float)
    columns = np.column_stack([np.ones_like(x), x, x * x, np.sin(omega * window), -np.cos(omega * window)])
    solution, *_ = np.linalg.lstsq(columns, count, rcond=None)
    a, b = solution[3] * omega, solution[4] * omega
    residual = count - columns @ solution
    frequency = solution[1] * ripple_hz
    return math.hypot(a, b), math.degrees(math.atan2(a, b)), float(frequency), float(np.max(np.abs(residual)))


def read_tank(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=0, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path} must hold two columns, time and tank voltage")
    return data[:, 0], data[:, 1]


def parameter(name):
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        if key in os.environ:
            return float(os.environ[key])
    raise ValueError(f"{name} is not set by the corner")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        ripple_v = parameter("ripple_v")
        ripple_hz = parameter("ripple_hz")
        t, v = read_tank(folder / "supply_tank.txt")
        amplitude, phase, frequency, residual = fit_ripple(rising_crossings(t, v), ripple_hz, FIT_START)
    except (KeyError, ValueError) as error:
        sys.exit(f"supply_fit: {error}")
    print(f"push_ripple_mhz_v = {amplitude / ripple_v / 1e6:.6g}")
    print(f"push_ripple_deg = {phase:.6g}")
    print(f"fit_frequency_ghz = {frequency / 1e9:.8g}")
    print(f"fit_residual_cycles = {residual:.4g}")


if __name__ == "__main__":
    main()
