import numpy as np


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional list of numbers")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edges(name, times, least=2):
    times = _series(name, times)
    if times.size < least:
        raise ValueError(f"{name} hold {times.size}, at least {least} are needed")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must increase monotonically")
    return times


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is NaN or infinite")
    return value


def _mean_period(times):
    return (times[-1] - times[0]) / (times.size - 1)


# EDGES AND FREQUENCY

def crossings(t, v, level, edge="rise"):
    t = _series("time", t)
    v = _series("signal", v)
    level = _number("level", level)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but the signal has {v.size}")
    if t.size < 2:
        raise ValueError("a crossing needs at least 2 points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase monotonically")

    if edge == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    i = np.flatnonzero(hits)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(times):
    times = _edges("edge times", times)
    return 1 / _mean_period(times), 1 / np.diff(times)


# PHASE ERROR

def pair_edges(ref_edges, fb_edges):
    ref = _edges("reference edges", ref_edges)
    fb = _edges("feedback edges", fb_edges)
    ref_period = _mean_period(ref)
    fb_period = _mean_period(fb)
    if abs(fb_period - ref_period) > 0.25 * ref_period:
        raise ValueError(
            f"feedback period {fb_period:.4g} s and reference period {ref_period:.4g} s "
            "differ by more than 25%, so the edges cannot be paired")

    after = np.searchsorted(ref, fb).clip(1, ref.size - 1)
    before = after - 1
    nearest = np.where(fb - ref[before] <= ref[after] - fb, before, after)
    paired = np.abs(fb - ref[nearest]) <= ref_period / 2

    inside = (fb > ref[0]) & (fb < ref[-1])
    if np.any(inside & ~paired):
        gap = fb[inside & ~paired][0]
        raise ValueError(f"no reference edge within half a period of the feedback edge at {gap:.6g} s")
    if not paired.any():
        raise ValueError("no feedback edge lies within half a period of a reference edge")
    return ref[nearest[paired]], fb[paired]


def phase_errors(ref_edges, fb_edges):
    ref, fb = pair_edges(ref_edges, fb_edges)
    return fb - ref


def lock_error(errors, last=20):
    errors = _series("phase errors", errors)
    if errors.size < last:
        raise ValueError(f"phase errors hold {errors.size} cycles, the last {last} are needed")
    return float(np.max(np.abs(errors[-last:])))


def settle_index(errors, limit=100e-12):
    errors = _series("phase errors", errors)
    outside = np.flatnonzero(np.abs(errors) >= limit)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        raise ValueError(f"the phase error is still {errors[-1]:.4g} s at the last cycle, above {limit:.4g} s")
    return int(outside[-1] + 1)


def settling_time(times, errors, limit=100e-12):
    times = _series("cycle times", times)
    if times.size != len(errors):
        raise ValueError(f"{times.size} cycle times for {len(errors)} phase errors")
    return float(times[settle_index(errors, limit)])


# CYCLE COUNT

def cycle_counts(vco_edges, fb_edges):
    vco = _edges("oscillator edges", vco_edges, least=1)
    fb = _edges("feedback edges", fb_edges)
    if vco[0] >= fb[0] or vco[-1] <= fb[-1]:
        raise ValueError("oscillator edges must start before the first feedback edge and end after the last")
    return np.diff(np.searchsorted(vco, fb, side="right"))


def count_error(counts, n=32):
    counts = _series("cycle counts", counts)
    if np.any(counts != np.round(counts)):
        raise ValueError("cycle counts must be whole numbers")
    return int(np.max(np.abs(counts - n)))


# CORRECTION SIGN

def correction_sign(initial_error, vctrl_start, vctrl_later, kvco_sign):
    initial_error = _number("initial phase error", initial_error)
    movement = _number("control voltage movement", vctrl_later) - _number("control voltage", vctrl_start)
    if initial_error == 0:
        raise ValueError("a zero phase error gives no direction to correct")
    if movement == 0:
        raise ValueError("the control voltage did not move")
    if kvco_sign not in (1, -1):
        raise ValueError(f"kvco_sign must be 1 or -1, not {kvco_sign!r}")

    # fb late needs a faster oscillator
    wanted = np.sign(initial_error) * kvco_sign
    return 1 if np.sign(movement) == wanted else -1


# POWER

def average_power(t, i_supply, v_supply, t0, t1):
    t = _series("time", t)
    current = _series("supply current", i_supply)
    if np.ndim(v_supply) == 0:
        v_supply = np.broadcast_to(v_supply, t.shape)
    voltage = _series("supply voltage", v_supply)
    t0 = _number("window start", t0)
    t1 = _number("window end", t1)
    if not t.size == current.size == voltage.size:
        raise ValueError(f"time, current and voltage have {t.size}, {current.size} and {voltage.size} points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase monotonically")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is empty or outside the data {t[0]:.4g} to {t[-1]:.4g} s")

    # a source that delivers power carries negative current in ngspice
    power = -current * voltage
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(grid, t, power), grid) / (t1 - t0))


def error_slope(errors, last=20):
    """Least-squares slope of the phase error over the last cycles, in seconds a cycle."""
    errors = _series("phase errors", errors)
    if errors.size < last or last < 2:
        raise ValueError(f"phase errors hold {errors.size} cycles, the last {last} are needed")
    return float(np.polyfit(np.arange(last), errors[-last:], 1)[0])


# DIVIDER DELAY

def chain_delay(stages, least=None):
    """Mean delay from the first stage's edges to the last's, walked back one stage at a time.

    Each stage's edge is paired with the latest edge of the stage before it that comes at least
    least[i] earlier (zero by default), so every stage's delay must lie within one period of its
    input past that least delay.
    """
    if len(stages) < 2:
        raise ValueError("a chain needs at least two stages of edges")
    least = [0.0] * (len(stages) - 1) if least is None else [_number("least delay", x) for x in least]
    if len(least) != len(stages) - 1:
        raise ValueError(f"{len(least)} least delays for {len(stages) - 1} stages")
    stages = [_edges(f"edges of stage {index}", edges, least=1) for index, edges in enumerate(stages)]
    delays = []
    for t_out in stages[-1]:
        t = t_out
        for earlier, gap in zip(reversed(stages[:-1]), reversed(least)):
            before = earlier[earlier <= t - gap]
            if before.size == 0:
                t = None
                break
            t = before[-1]
        if t is not None:
            delays.append(t_out - t)
    if not delays:
        raise ValueError("no output edge has an edge of every stage before it")
    return float(np.mean(delays))


# TUNING CURVE

class TuningCurve:
    """Cubic fit of f(vctrl) about the middle of the measured span, straight beyond its ends."""

    def __init__(self, vctrl, f):
        vctrl = _series("control voltages", vctrl)
        f = _series("frequencies", f)
        if vctrl.size != f.size:
            raise ValueError(f"{vctrl.size} control voltages for {f.size} frequencies")
        if vctrl.size < 5:
            raise ValueError(f"a cubic fit needs at least 5 points, not {vctrl.size}")
        if np.any(np.diff(vctrl) <= 0):
            raise ValueError("control voltages must increase")
        if np.any(f <= 0):
            raise ValueError("frequencies must be positive")
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.centre = (self.low + self.high) / 2
        self.coefficients = tuple(float(c) for c in np.polyfit(vctrl - self.centre, f, 3)[::-1])
        slopes = [self.kvco(v) for v in np.linspace(self.low, self.high, 81)]
        if min(slopes) * max(slopes) <= 0:
            raise ValueError("the fitted frequency does not move one way over the control range")
        self.residual = float(np.max(np.abs([self(v) for v in vctrl] - f)))

    def _polynomial(self, u, order=0):
        c = self.coefficients
        if order == 0:
            return c[0] + c[1] * u + c[2] * u**2 + c[3] * u**3
        return c[1] + 2 * c[2] * u + 3 * c[3] * u**2

    def __call__(self, vctrl):
        vctrl = _number("vctrl", vctrl)
        edge = min(max(vctrl, self.low), self.high)
        u = edge - self.centre
        return self._polynomial(u) + self._polynomial(u, 1) * (vctrl - edge)

    def kvco(self, vctrl):
        vctrl = _number("vctrl", vctrl)
        return self._polynomial(min(max(vctrl, self.low), self.high) - self.centre, 1)

    def lock_voltage(self, f_target):
        """The control voltage inside the measured span that gives f_target."""
        f_target = _number("target frequency", f_target)
        ends = (self(self.low), self(self.high))
        if not min(ends) <= f_target <= max(ends):
            raise ValueError(f"{f_target / 1e9:.5f} GHz lies outside {ends[0] / 1e9:.5f} to {ends[1] / 1e9:.5f} GHz "
                             f"over {self.low} to {self.high} V")
        low, high = self.low, self.high
        rising = ends[1] > ends[0]
        for _ in range(60):
            middle = (low + high) / 2
            if (self(middle) < f_target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# MODEL AGREEMENT

def agreement_pct(reference, model):
    """Largest difference of model and reference, as a share of the reference's peak excursion from its final value."""
    reference = _series("reference response", reference)
    model = _series("model response", model)
    if reference.size != model.size:
        raise ValueError(f"the reference holds {reference.size} samples and the model {model.size}")
    if reference.size < 2:
        raise ValueError("a response needs at least 2 samples")
    excursion = np.max(np.abs(reference - reference[-1]))
    if excursion == 0:
        raise ValueError("the reference response does not move")
    return float(100 * np.max(np.abs(model - reference)) / excursion)
