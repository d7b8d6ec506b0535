import numpy as np


class Constant:
    def __init__(self, value):
        self.value = float(value)

    def __call__(self, t):
        return self.value


class Step:
    def __init__(self, t_step, value, before=0.0):
        self.t_step = t_step
        self.value = value
        self.before = before

    def __call__(self, t):
        return self.value if t >= self.t_step else self.before


class Ramp:
    """Linear from before at t_start to value at t_end, then held."""

    def __init__(self, t_start, t_end, value, before=0.0):
        self.t_start = t_start
        self.t_end = t_end
        self.value = value
        self.before = before

    def __call__(self, t):
        if t <= self.t_start:
            return self.before
        if t >= self.t_end:
            return self.value
        share = (t - self.t_start) / (self.t_end - self.t_start)
        return self.before + share * (self.value - self.before)


class Table:
    """A waveform sampled on a time grid, interpolated linearly and held beyond the ends."""

    def __init__(self, times, values):
        self.times = np.asarray(times, dtype=float)
        self.values = np.asarray(values, dtype=float)

    def __call__(self, t):
        return float(np.interp(t, self.times, self.values))


class Delayed:
    """A waveform of the time since t_zero, held at its start value before t_zero."""

    def __init__(self, waveform, t_zero):
        self.waveform = waveform
        self.t_zero = t_zero

    def __call__(self, t):
        return self.waveform(max(t - self.t_zero, 0.0))
