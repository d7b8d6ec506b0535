import bisect
import math
from dataclasses import dataclass

import numpy as np

BANDS = 16
TRIMS = 32
BOLTZMANN = 1.380649e-23

# Gauss-Legendre nodes and weights on [0, 1], five points
_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(5)
GAUSS_NODES = tuple(float(x) for x in (_GAUSS_X + 1) / 2)
GAUSS_WEIGHTS = tuple(float(w) for w in _GAUSS_W / 2)


# INPUT CHECKS

def _array(name, values, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must hold numbers") from None
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), not {array.ndim}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value, positive=False, nonnegative=False):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is NaN or infinite")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    if nonnegative and value < 0:
        raise ValueError(f"{name} must not be negative, not {value}")
    return value


def _increasing(name, values):
    array = _array(name, values)
    if array.size >= 2 and np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def _code(name, value, count):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer code, not {value!r}")
    if not 0 <= value < count:
        raise ValueError(f"{name} {value} is outside 0 to {count - 1}")
    return int(value)


# NATURAL CUBIC SPLINE
# Natural end conditions make the linear extrapolation beyond the table continuous up to the
# second derivative, so Kvco has no step at the ends of the measured range.

class Spline:
    def __init__(self, x, y):
        x = _increasing("spline abscissa", x)
        y = _array("spline ordinate", y)
        if x.size != y.size:
            raise ValueError(f"spline has {x.size} abscissae and {y.size} ordinates")
        if x.size < 2:
            raise ValueError("a spline needs at least 2 points")
        h = np.diff(x)
        intervals = x.size - 1
        second = np.zeros(x.size)
        if intervals > 1:
            matrix = np.zeros((intervals - 1, intervals - 1))
            rhs = np.zeros(intervals - 1)
            for row in range(intervals - 1):
                matrix[row, row] = 2 * (h[row] + h[row + 1])
                if row > 0:
                    matrix[row, row - 1] = h[row]
                if row < intervals - 2:
                    matrix[row, row + 1] = h[row + 1]
                rhs[row] = 6 * ((y[row + 2] - y[row + 1]) / h[row + 1] - (y[row + 1] - y[row]) / h[row])
            second[1:-1] = np.linalg.solve(matrix, rhs)
        slope = np.diff(y) / h - h * (2 * second[:-1] + second[1:]) / 6
        self.knots = [float(v) for v in x]
        self.coefficients = [
            (float(y[i]), float(slope[i]), float(second[i] / 2), float((second[i + 1] - second[i]) / (6 * h[i])))
            for i in range(intervals)]
        self.y_end = float(y[-1])
        self.slope_start = float(slope[0])
        self.slope_end = float(slope[-1] + second[-2] * h[-1] + (second[-1] - second[-2]) * h[-1] / 2)

    def __call__(self, v):
        knots = self.knots
        if v <= knots[0]:
            return self.coefficients[0][0] + self.slope_start * (v - knots[0])
        if v >= knots[-1]:
            return self.y_end + self.slope_end * (v - knots[-1])
        i = bisect.bisect_right(knots, v) - 1
        a, b, c, d = self.coefficients[i]
        dx = v - knots[i]
        return a + dx * (b + dx * (c + dx * d))

    def derivative(self, v):
        knots = self.knots
        if v <= knots[0]:
            return self.slope_start
        if v >= knots[-1]:
            return self.slope_end
        i = bisect.bisect_right(knots, v) - 1
        _, b, c, d = self.coefficients[i]
        dx = v - knots[i]
        return b + dx * (2 * c + 3 * dx * d)


def _linear(xs, ys, v):
    """np.interp on lists, held flat beyond the ends."""
    if v <= xs[0]:
        return ys[0]
    if v >= xs[-1]:
        return ys[-1]
    i = bisect.bisect_right(xs, v) - 1
    return ys[i] + (ys[i + 1] - ys[i]) * (v - xs[i]) / (xs[i + 1] - xs[i])


# OSCILLATOR

class VcoTable:
    def __init__(self, vctrl, f, trim_ref, trim_shift, amplitude, trip):
        self.vctrl = _increasing("vctrl", vctrl)
        self.f = _array("f", f, ndim=2)
        if self.f.shape != (BANDS, self.vctrl.size):
            raise ValueError(f"f must be {BANDS} x {self.vctrl.size}, not {self.f.shape[0]} x {self.f.shape[1]}")
        if np.any(self.f <= 0):
            raise ValueError("f must be positive")
        self.trim_ref = _code("trim_ref", trim_ref, TRIMS)
        self.trim_shift = _array("trim_shift", trim_shift)
        if self.trim_shift.size != TRIMS:
            raise ValueError(f"trim_shift must hold {TRIMS} values, not {self.trim_shift.size}")
        if abs(self.trim_shift[self.trim_ref]) > 1.0:
            raise ValueError(f"trim_shift must be 0 at trim_ref, not {self.trim_shift[self.trim_ref]:.4g} Hz")
        self.amplitude = _array("amplitude", amplitude)
        if self.amplitude.size != TRIMS:
            raise ValueError(f"amplitude must hold {TRIMS} values, not {self.amplitude.size}")
        self.trip = _number("trip", trip, positive=True)
        self.splines = [Spline(self.vctrl, row) for row in self.f]

    @classmethod
    def from_band(cls, vctrl, f_band, band, f_bands, trim_ref, trim_shift, amplitude, trip, v_band=0.9):
        """Every band from one measured band's tuning curve and each band's frequency at v_band.

        The tank is taken as a fixed inductor, so 1/f^2 is linear in capacitance and the analog
        varactor adds the same capacitance in every band.
        """
        vctrl = _increasing("vctrl", vctrl)
        f_band = _array("f_band", f_band)
        if f_band.size != vctrl.size:
            raise ValueError(f"f_band holds {f_band.size} values for {vctrl.size} control voltages")
        if np.any(f_band <= 0):
            raise ValueError("f_band must be positive")
        band = _code("band", band, BANDS)
        f_bands = _array("f_bands", f_bands)
        if f_bands.size != BANDS:
            raise ValueError(f"f_bands must hold {BANDS} values, not {f_bands.size}")
        if np.any(f_bands <= 0):
            raise ValueError("f_bands must be positive")
        v_band = _number("v_band", v_band)
        measured = Spline(vctrl, f_band)
        varactor = 1 / f_band**2 - 1 / measured(v_band) ** 2
        table = 1 / np.sqrt(1 / f_bands[:, None] ** 2 + varactor[None, :])
        table[band] = f_band
        return cls(vctrl, table, trim_ref, trim_shift, amplitude, trip)

    def _check(self, band, trim):
        return _code("band", band, BANDS), _code("trim", trim, TRIMS)

    def frequency(self, band, trim, vctrl):
        band, trim = self._check(band, trim)
        return self.splines[band](_number("vctrl", vctrl)) + float(self.trim_shift[trim])

    def kvco(self, band, trim, vctrl):
        band, trim = self._check(band, trim)
        return self.splines[band].derivative(_number("vctrl", vctrl))

    def amp_low(self, band, trim):
        band, trim = self._check(band, trim)
        return bool(self.amplitude[trim] < self.trip)


# LOOP PARAMETERS

@dataclass(kw_only=True)
class LoopParams:
    fref: float
    n: int = 32
    r: float
    c1: float
    c2: float
    pump_vctrl: np.ndarray
    icp_up: np.ndarray
    icp_dn: np.ndarray
    t_reset: float
    t_delay: float
    vpreset: float = 0.9
    leak: float = 0.0
    offset: float = 0.0
    vco: VcoTable

    def __post_init__(self):
        self.fref = _number("fref", self.fref, positive=True)
        if isinstance(self.n, bool) or not isinstance(self.n, (int, np.integer)) or self.n < 1:
            raise ValueError(f"n must be a positive integer, not {self.n!r}")
        self.n = int(self.n)
        self.r = _number("r", self.r, positive=True)
        self.c1 = _number("c1", self.c1, positive=True)
        self.c2 = _number("c2", self.c2, positive=True)
        self.pump_vctrl = _increasing("pump_vctrl", self.pump_vctrl)
        self.icp_up = _array("icp_up", self.icp_up)
        self.icp_dn = _array("icp_dn", self.icp_dn)
        if not self.pump_vctrl.size == self.icp_up.size == self.icp_dn.size:
            raise ValueError(f"pump_vctrl, icp_up and icp_dn hold {self.pump_vctrl.size}, "
                             f"{self.icp_up.size} and {self.icp_dn.size} values")
        if np.any(self.icp_up < 0) or np.any(self.icp_dn < 0):
            raise ValueError("icp_up and icp_dn are magnitudes and must not be negative")
        self.t_reset = _number("t_reset", self.t_reset, nonnegative=True)
        self.t_delay = _number("t_delay", self.t_delay, nonnegative=True)
        self.vpreset = _number("vpreset", self.vpreset)
        self.leak = _number("leak", self.leak)
        self.offset = _number("offset", self.offset)
        if not isinstance(self.vco, VcoTable):
            raise ValueError("vco must be a VcoTable")

    def icp(self, vctrl):
        """Up and down currents at vctrl."""
        vctrl = _number("vctrl", vctrl)
        return (float(np.interp(vctrl, self.pump_vctrl, self.icp_up)),
                float(np.interp(vctrl, self.pump_vctrl, self.icp_dn)))


def design_params(fref=125e6):
    """The plan's design values, before any block is measured."""
    fref = _number("fref", fref, positive=True)
    vctrl = np.linspace(0.3, 1.5, 7)
    kvco = 110e6
    f_lock = 4.0e9
    bands = 4.40e9 * (1 - 0.012) ** np.arange(BANDS)
    lock_band = int(np.argmin(np.abs(bands - f_lock)))
    f_band = bands[lock_band] + kvco * (vctrl - 0.9)
    trims = np.arange(TRIMS)
    trim_ref = 13
    amplitude = 0.45 * (10 + trims) / (10 + trim_ref)
    trim_shift = -280e6 * (amplitude - amplitude[trim_ref])
    vco = VcoTable.from_band(vctrl, f_band, lock_band, bands, trim_ref, trim_shift, amplitude, 0.40)
    c1 = 7e-12
    return LoopParams(
        fref=fref, n=32, r=50e3, c1=c1, c2=c1 / 24,
        pump_vctrl=np.array([0.5, 0.9, 1.3]), icp_up=np.full(3, 80e-6), icp_dn=np.full(3, 80e-6),
        t_reset=200e-12, t_delay=1e-9, vco=vco)


# LOOP FILTER
# R in series with C1, and C2 across, with vctrl on the C2 node. Under a constant current i the
# total charge rises linearly and the voltage across R relaxes with tau = R C1 C2 / (C1 + C2).

class Filter:
    def __init__(self, r, c1, c2):
        self.r, self.c1, self.c2 = r, c1, c2
        self.c_total = c1 + c2
        self.tau = r * c1 * c2 / self.c_total
        self.share = c1 / self.c_total           # of the resistor voltage seen on vctrl

    def solve(self, vctrl, v_c1, current, dt):
        """(vctrl, v_c1) after dt under a constant current into vctrl, exactly."""
        mean, difference, target = self._split(vctrl, v_c1, current)
        mean += current * dt / self.c_total
        difference = target + (difference - target) * math.exp(-dt / self.tau)
        return mean + self.share * difference, mean - (1 - self.share) * difference

    def _split(self, vctrl, v_c1, current):
        mean = (self.c1 * v_c1 + self.c2 * vctrl) / self.c_total
        return mean, vctrl - v_c1, current * self.r * self.share

    def vctrl_function(self, vctrl, v_c1, current):
        """vctrl as a function of the time since the segment began."""
        mean, difference, target = self._split(vctrl, v_c1, current)
        slope = current / self.c_total
        excess = self.share * (difference - target)
        base = mean + self.share * target
        tau = self.tau
        return lambda t: base + slope * t + excess * math.exp(-t / tau)


# EDGE-BY-EDGE LOOP

class EdgeLoop:
    """The loop event by event: reference and feedback edges and the end of each PFD reset.

    vco_phase is the oscillator's progress through the divider's count at t0, in oscillator
    cycles, so the first count of n completes after n - vco_phase cycles.
    """

    def __init__(self, params, band, trim, vctrl=None, t0=0.0, t_ref=None, vco_phase=0.0):
        if not isinstance(params, LoopParams):
            raise ValueError("params must be a LoopParams")
        self.params = params
        self.band = _code("band", band, BANDS)
        self.trim = _code("trim", trim, TRIMS)
        self.time = _number("t0", t0)
        self.vctrl = params.vpreset if vctrl is None else _number("vctrl", vctrl)
        self.v_c1 = self.vctrl
        self.fref = params.fref
        self._next_ref = self.time + 1 / self.fref if t_ref is None else _number("t_ref", t_ref)
        if self._next_ref < self.time:
            raise ValueError("the first reference edge must not come before t0")
        vco_phase = _number("vco_phase", vco_phase)
        if not 0 <= vco_phase < params.n:
            raise ValueError(f"vco_phase must lie in 0 to {params.n} cycles")
        self.preset = False
        self.pump_enable = True
        self.f_offset = 0.0
        self.ref_edges = []
        self.fb_edges = []
        self.up = False
        self.dn = False
        self._cycles_left = params.n - vco_phase
        self._fb_pending = []
        self._reset_end = None
        self._filter = Filter(params.r, params.c1, params.c2)
        self._pump_x = [float(v) for v in params.pump_vctrl]
        self._pump_up = [float(v) for v in params.icp_up]
        self._pump_dn = [float(v) for v in params.icp_dn]

    # oscillator
    def _frequency_function(self):
        vco = self.params.vco
        spline = vco.splines[_code("band", self.band, BANDS)]
        shift = float(vco.trim_shift[_code("trim", self.trim, TRIMS)])
        return lambda v: spline(v) + shift

    def _offset_integral(self, t_start, dt):
        offset = self.f_offset
        if callable(offset):
            return dt * sum(w * offset(t_start + x * dt) for x, w in zip(GAUSS_NODES, GAUSS_WEIGHTS))
        return offset * dt

    def _offset_at(self, t):
        offset = self.f_offset
        return offset(t) if callable(offset) else offset

    # pump
    def _current(self):
        if self.preset:
            return 0.0
        current = self.params.leak
        if self.pump_enable:
            v = self.vctrl
            if self.up:
                current += _linear(self._pump_x, self._pump_up, v)
            if self.dn:
                current -= _linear(self._pump_x, self._pump_dn, v)
        return current

    # events
    def _next_event(self):
        times = [self._next_ref + self.params.offset]
        if self._reset_end is not None:
            times.append(self._reset_end)
        if self._fb_pending:
            times.append(self._fb_pending[0])
        return min(times)

    def _fire(self, t):
        """Every event due at t, in the order reset, reference, feedback."""
        params = self.params
        if self._reset_end is not None and self._reset_end <= t:
            self.up = self.dn = False
            self._reset_end = None
        if self._next_ref + params.offset <= t:
            self.ref_edges.append(self._next_ref)
            self._next_ref += 1 / self.fref
            self._pfd_edge(t, "up")
        while self._fb_pending and self._fb_pending[0] <= t:
            self.fb_edges.append(self._fb_pending.pop(0))
            self._pfd_edge(t, "dn")

    def _pfd_edge(self, t, side):
        # An edge that arrives while the reset is asserted is lost, as in a flip-flop PFD.
        if self._reset_end is not None:
            return
        setattr(self, side, True)
        if self.up and self.dn:
            self._reset_end = t + self.params.t_reset

    # segments
    def _segment(self, t_end):
        """Advance the filter and the oscillator from self.time to t_end with no event between."""
        dt = t_end - self.time
        if dt <= 0:
            return
        frequency = self._frequency_function()
        if self.preset:
            self.vctrl = self.v_c1 = self.params.vpreset
        current = self._current()
        vctrl_at = self._filter.vctrl_function(self.vctrl, self.v_c1, current)
        t_start = self.time

        def phase(t):
            tau = t - t_start
            cycles = tau * sum(w * frequency(vctrl_at(x * tau)) for x, w in zip(GAUSS_NODES, GAUSS_WEIGHTS))
            return cycles + self._offset_integral(t_start, tau)

        def rate(t):
            return frequency(vctrl_at(t - t_start)) + self._offset_at(t)

        cycles = phase(t_end)
        while cycles >= self._cycles_left:
            t_count = self._crossing(phase, rate, t_start, t_end, self._cycles_left, cycles)
            self._fb_pending.append(t_count + self.params.t_delay)
            self._cycles_left += self.params.n
            # a zero delay puts the fb edge inside this segment, so the segment ends there
            if t_count + self.params.t_delay < t_end:
                t_end = t_count + self.params.t_delay
                cycles = phase(t_end)
        self._fb_pending.sort()
        self._cycles_left -= cycles
        self.vctrl, self.v_c1 = self._filter.solve(self.vctrl, self.v_c1, current, t_end - t_start)
        if self.preset:
            self.vctrl = self.v_c1 = self.params.vpreset
        self.time = t_end

    @staticmethod
    def _crossing(phase, rate, t_start, t_end, target, cycles_end):
        """Time in (t_start, t_end] at which the phase reaches target, by safeguarded Newton steps."""
        low, high = t_start, t_end
        t = t_start + (t_end - t_start) * target / cycles_end
        for _ in range(60):
            error = phase(t) - target
            if error > 0:
                high = t
            else:
                low = t
            slope = rate(t)
            t_next = t - error / slope if slope > 0 else (low + high) / 2
            if not low < t_next < high:
                t_next = (low + high) / 2
            if abs(t_next - t) < 1e-19 or high - low < 1e-19:
                return t_next
            t = t_next
        raise ArithmeticError("the feedback edge did not converge")

    def run_until(self, t_end):
        """Advance to t_end; returns the fb edge times reached in the interval."""
        t_end = _number("t_end", t_end)
        if t_end < self.time:
            raise ValueError(f"t_end {t_end:.6g} s lies before the model time {self.time:.6g} s")
        first = len(self.fb_edges)
        while True:
            t_next = self._next_event()
            if t_next > t_end:
                self._segment(t_end)
                break
            self._segment(t_next)
            # the segment can end early on a feedback edge that it found
            self._fire(self.time)
        return self.fb_edges[first:]

    def phase_errors(self):
        """(t_fb, fb - ref) for every fb edge with a reference edge within half a period."""
        ref = np.asarray(self.ref_edges, dtype=float)
        fb = np.asarray(self.fb_edges, dtype=float)
        if ref.size == 0 or fb.size == 0:
            return np.zeros(0), np.zeros(0)
        after = np.searchsorted(ref, fb).clip(0, ref.size - 1)
        before = (after - 1).clip(0, ref.size - 1)
        nearest = np.where(np.abs(fb - ref[before]) <= np.abs(ref[after] - fb), before, after)
        error = fb - ref[nearest]
        keep = np.abs(error) <= 0.5 / self.fref
        return fb[keep], error[keep]


# LINEAR LOOP

def _loop_point(params, band, trim, vctrl):
    kvco = params.vco.kvco(band, trim, vctrl)
    if kvco <= 0:
        raise ValueError(f"the oscillator gain at {vctrl} V is {kvco:.4g} Hz/V; the loop needs a positive gain")
    up, dn = params.icp(vctrl)
    icp = (up + dn) / 2
    if icp <= 0:
        raise ValueError("the pump current is zero")
    return kvco, icp


def filter_impedance(params, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * params.r * params.c1) / (
        s * (params.c1 + params.c2) * (1 + s * params.r * params.c1 * params.c2 / (params.c1 + params.c2)))


def open_loop(params, band, trim, vctrl, f):
    """G(j 2 pi f) = Icp Z Kvco / (s N) with the pump's sampling lag and the loop delay."""
    kvco, icp = _loop_point(params, band, trim, vctrl)
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or not np.all(np.isfinite(f)):
        raise ValueError("frequencies must be positive and finite")
    s = 2j * np.pi * f
    lag = np.exp(-s / (2 * params.fref) - s * params.t_delay)
    return icp * filter_impedance(params, f) * kvco / (s * params.n) * lag


def open_loop_phase_deg(params, band, trim, vctrl, f):
    """Phase of G without wrapping, in degrees."""
    _loop_point(params, band, trim, vctrl)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    zero = 1 / (params.r * params.c1)
    pole = (params.c1 + params.c2) / (params.r * params.c1 * params.c2)
    radians = -np.pi + np.arctan(w / zero) - np.arctan(w / pole) - w / (2 * params.fref) - w * params.t_delay
    return np.degrees(radians)


def bandwidth_margin(params, band, trim, vctrl):
    """(unity-gain frequency in Hz, phase margin in degrees) at one control voltage."""
    def log_gain(log_f):
        return math.log(abs(complex(open_loop(params, band, trim, vctrl, math.exp(log_f)))))

    low, high = math.log(1e3), math.log(params.fref / 2)
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError("no unity-gain crossing between 1 kHz and half the reference frequency")
    for _ in range(100):
        middle = (low + high) / 2
        if log_gain(middle) > 0:
            low = middle
        else:
            high = middle
    fc = math.exp((low + high) / 2)
    return fc, float(180 + open_loop_phase_deg(params, band, trim, vctrl, fc))


def closed_loop(params, band, trim, vctrl, f):
    """(H, E): reference to output phase normalised to 1 in band, and the error transfer 1/(1+G)."""
    g = open_loop(params, band, trim, vctrl, f)
    return g / (1 + g), 1 / (1 + g)


# SUPPLY JITTER
# Time deviations are counted as advances of the output edge (phase / (2 pi f0)). A frequency
# deviation df gives df / (j w f0) E. A delay of the feedback edge at the PFD pulls the output
# earlier by H times the delay. A static offset of the PFD and pump (fb - ref at which the net
# charge is zero) moves the output the other way.

PATH_KINDS = ("frequency", "fb_delay", "offset")


def supply_jitter(params, band, trim, vctrl, paths, ripple_hz, ripple_v):
    """Peak-to-peak output jitter for ripple_v of ripple at ripple_hz, summed with phases.

    paths maps a name to (kind, complex sensitivity): kind "frequency" in Hz/V, "fb_delay" or
    "offset" in s/V. Returns (total peak to peak in s, {name: own peak to peak in s}).
    """
    ripple_hz = _number("ripple_hz", ripple_hz, positive=True)
    ripple_v = _number("ripple_v", ripple_v, nonnegative=True)
    if not paths:
        raise ValueError("no supply paths given")
    f0 = params.n * params.fref
    h, e = (complex(x) for x in closed_loop(params, band, trim, vctrl, ripple_hz))
    w = 2 * math.pi * ripple_hz
    total = 0j
    own = {}
    for name, path in paths.items():
        try:
            kind, value = path
            value = complex(value)
        except (TypeError, ValueError):
            raise ValueError(f"path {name} must be (kind, complex sensitivity)") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"path {name} holds NaN or infinite values")
        if kind == "frequency":
            advance = value / (1j * w * f0) * e
        elif kind == "fb_delay":
            advance = value * h
        elif kind == "offset":
            advance = -value * h
        else:
            raise ValueError(f"path {name} has kind {kind!r}, not one of {PATH_KINDS}")
        total += advance
        own[name] = 2 * abs(advance) * ripple_v
    return 2 * abs(total) * ripple_v, own


# REFERENCE SPUR

def spur_dbc(kvco, ripple_amplitude_v, fref):
    """Sideband at fref from a ripple of amplitude a at fref on vctrl, narrowband FM."""
    kvco = _number("kvco", kvco)
    ripple = _number("ripple_amplitude_v", ripple_amplitude_v, positive=True)
    fref = _number("fref", fref, positive=True)
    if kvco == 0:
        raise ValueError("kvco must not be zero")
    return 20 * math.log10(abs(kvco) * ripple / (2 * fref))


# LINEAR STEP RESPONSE

def step_error(params, band, trim, vctrl, step, times):
    """fb - ref of the linear loop at each time after the reference is delayed by step at t = 0.

    The inverse transform of E(s)/s is taken by the cosine integral of its real part, which holds
    for a causal response that settles, as the error of a type-II loop does.
    """
    step = _number("step", step)
    times = _array("times", times)
    if np.any(times <= 0):
        raise ValueError("times must be after the step")
    f_max = 4 * params.fref
    resolution = min(0.02 / times.max(), 0.02 / (params.t_delay + 0.5 / params.fref)) / (2 * np.pi)
    f = np.linspace(resolution, f_max, int(f_max / resolution) + 1)
    _, e = closed_loop(params, band, trim, vctrl, f)
    w = 2 * np.pi * f
    integrand = (e / (1j * w)).real
    response = np.empty(times.size)
    for index, t in enumerate(times):
        values = integrand * np.cos(w * t)
        response[index] = (2 / np.pi) * np.trapezoid(values, w)
    return -step * response


# NOISE
# L(f) is the single-sideband phase noise in dBc/Hz, L = S_phi / 2 with S_phi the one-sided
# phase spectrum, and the rms jitter is sqrt(2 x integral of 10^(L/10) df) / (2 pi f0).

F_LOW = 10e3
F_HIGH = 40e6
GRID_POINTS = 4000
SOURCE_KINDS = ("vco_phase", "vco_dbc", "frequency", "pump_current", "pfd_time")


def _log_resample(f, values, grid, name):
    """values(f) log-log interpolated onto grid; exact for power laws between the points."""
    if np.any(values < 0):
        raise ValueError(f"{name} holds negative densities")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(values, floor))))


def _grid(f, f_low, f_high):
    f = _increasing("frequency grid", f)
    if f[0] <= 0:
        raise ValueError("the frequency grid must be positive")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"the frequency grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                         f"{f_low:.4g} to {f_high:.4g} Hz")
    return f


def integrated_jitter(f, l_dbc, f0, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s of L(f) in dBc/Hz, integrated from f_low to f_high."""
    f = _grid(f, f_low, f_high)
    l_dbc = _array("L", l_dbc)
    if l_dbc.size != f.size:
        raise ValueError(f"L holds {l_dbc.size} values for {f.size} frequencies")
    f0 = _number("f0", f0, positive=True)
    grid = np.geomspace(f_low, f_high, GRID_POINTS)
    density = _log_resample(f, 10 ** (l_dbc / 10), grid, "L")
    return math.sqrt(2 * np.trapezoid(density, grid)) / (2 * math.pi * f0)


@dataclass
class NoiseResult:
    jitter: float                  # rms, s
    shares: dict                   # rms jitter of each source alone, s
    fractions: dict                # share of the variance
    vco_l_1mhz: float              # free-running oscillator, dBc/Hz
    f: np.ndarray
    l_out: np.ndarray              # closed-loop output, dBc/Hz
    l_sources: dict                # closed-loop output of each source, dBc/Hz


def noise_sum(params, band, trim, vctrl, f, sources, temperature=300.15, f_low=F_LOW, f_high=F_HIGH):
    """Output phase noise and integrated jitter of the closed loop.

    sources maps a name to (kind, spectrum on f): "vco_phase" (free-running S_phi, rad^2/Hz),
    "vco_dbc" (free-running L, dBc/Hz), "frequency" (oscillator frequency noise, Hz^2/Hz),
    "pump_current" (pump output noise current averaged over its on-time, A^2/Hz) or "pfd_time"
    (time noise at the PFD inputs, s^2/Hz). The filter resistor's 4kTR at temperature (K) is
    added as "filter_resistor" unless temperature is None.
    """
    f = _grid(f, f_low, f_high)
    if not sources:
        raise ValueError("no noise sources given")
    kvco, _ = _loop_point(params, band, trim, vctrl)
    f0 = params.n * params.fref
    grid = np.geomspace(f_low, f_high, GRID_POINTS)
    h, e = closed_loop(params, band, trim, vctrl, grid)
    vco_gain = kvco / grid                    # rad per V s, 2 pi Kvco / (2 pi f)

    output = {}
    free_at_1mhz = 0.0
    for name, source in sources.items():
        try:
            kind, spectrum = source
        except (TypeError, ValueError):
            raise ValueError(f"source {name} must be (kind, spectrum)") from None
        spectrum = _array(f"source {name}", np.atleast_1d(spectrum))
        if spectrum.size == 1:
            spectrum = np.full(f.size, spectrum[0])
        if spectrum.size != f.size:
            raise ValueError(f"source {name} holds {spectrum.size} values for {f.size} frequencies")
        if kind == "vco_dbc":
            spectrum = 2 * 10 ** (spectrum / 10)
            kind = "vco_phase"
        if kind == "vco_phase":
            s_phi = _log_resample(f, spectrum, grid, name)
            free_at_1mhz += _log_resample(f, spectrum, np.array([1e6]), name)[0] / 2
            output[name] = s_phi * np.abs(e) ** 2
        elif kind == "frequency":
            s_f = _log_resample(f, spectrum, grid, name)
            free_at_1mhz += _log_resample(f, spectrum, np.array([1e6]), name)[0] / 1e12 / 2
            output[name] = s_f / grid**2 * np.abs(e) ** 2
        elif kind == "pump_current":
            s_i = _log_resample(f, spectrum, grid, name)
            output[name] = s_i * np.abs(filter_impedance(params, grid)) ** 2 * vco_gain**2 * np.abs(e) ** 2
        elif kind == "pfd_time":
            s_t = _log_resample(f, spectrum, grid, name)
            output[name] = (2 * math.pi * f0) ** 2 * s_t * np.abs(h) ** 2
        else:
            raise ValueError(f"source {name} has kind {kind!r}, not one of {SOURCE_KINDS}")

    if temperature is not None:
        temperature = _number("temperature", temperature, positive=True)
        s = 2j * np.pi * grid
        divider = params.c1 / (params.c1 + params.c2 + s * params.r * params.c1 * params.c2)
        output["filter_resistor"] = (4 * BOLTZMANN * temperature * params.r * np.abs(divider) ** 2
                                     * vco_gain**2 * np.abs(e) ** 2)

    variances = {name: np.trapezoid(s_phi, grid) / (2 * math.pi * f0) ** 2 for name, s_phi in output.items()}
    total = sum(variances.values())
    if total <= 0:
        raise ValueError("the sources carry no noise")
    total_phi = sum(output.values())
    return NoiseResult(
        jitter=math.sqrt(total),
        shares={name: math.sqrt(v) for name, v in variances.items()},
        fractions={name: v / total for name, v in variances.items()},
        vco_l_1mhz=10 * math.log10(free_at_1mhz) if free_at_1mhz > 0 else -math.inf,
        f=grid,
        l_out=10 * np.log10(total_phi / 2),
        l_sources={name: 10 * np.log10(np.maximum(s_phi, np.finfo(float).tiny) / 2) for name, s_phi in output.items()},
    )


# OSCILLATOR PHASE NOISE FROM THE IMPULSE SENSITIVITY
# The method of "A general theory of phase noise in electrical oscillators" (Hajimiri and Lee):
# a cyclostationary source with density S(phase) = S0 alpha^2(phase) acts through
# Gamma_eff = Gamma alpha. White noise gives L = Gamma_eff,rms^2 S0 / (2 q_max^2 dw^2), and
# flicker noise below its corner acts through the mean of Gamma_eff, c0 / 2.

def isf_from_kicks(charge, phase_shift, q_max):
    """Gamma at each kick from the charge injected (C) and the lasting phase shift (rad)."""
    charge = _number("charge", charge)
    if charge == 0:
        raise ValueError("the kick charge must not be zero")
    q_max = _number("q_max", q_max, positive=True)
    return _array("phase_shift", phase_shift) * q_max / charge


def isf_phase_noise(gamma, sources, q_max, offsets):
    """L(offset) in dBc/Hz of the free-running oscillator.

    gamma holds the ISF at equally spaced phases over one cycle. Each source is (density,
    corner): density in A^2/Hz at each of those phases (or one value for a stationary source),
    corner the flicker corner in Hz (0 for none).
    """
    gamma = _array("gamma", gamma)
    if gamma.size < 4:
        raise ValueError("gamma needs at least 4 phases")
    q_max = _number("q_max", q_max, positive=True)
    offsets = _array("offsets", offsets)
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    if not sources:
        raise ValueError("no noise sources given")
    dw2 = (2 * np.pi * offsets) ** 2
    total = np.zeros(offsets.size)
    for index, source in enumerate(sources):
        try:
            density, corner = source
        except (TypeError, ValueError):
            raise ValueError(f"source {index} must be (density, corner)") from None
        density = _array(f"density of source {index}", np.atleast_1d(density))
        if density.size == 1:
            density = np.full(gamma.size, density[0])
        if density.size != gamma.size:
            raise ValueError(f"source {index} holds {density.size} densities for {gamma.size} phases")
        if np.any(density < 0):
            raise ValueError(f"source {index} holds negative densities")
        corner = _number(f"corner of source {index}", corner, nonnegative=True)
        gamma_eff = gamma * np.sqrt(density)
        total += np.mean(gamma_eff**2) / (2 * q_max**2 * dw2)
        total += np.mean(gamma_eff) ** 2 / (2 * q_max**2 * dw2) * corner / offsets
    return 10 * np.log10(total)
