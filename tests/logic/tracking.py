import math

import numpy as np

from tests.logic.closed_loop import ClosedLoop
from tests.logic.waveforms import Constant

BITS = 4
WEIGHTS = (1, 2, 4, 8)
STEP_WINDOW = 80e-6       # a band step is judged from its start to this time after it


# TEMPERATURE
class Drift:
    """Oscillator frequency offset in Hz at a temperature, quadratic through three measured points.

    The offsets are relative to the temperature at which the oscillator table was measured.
    """

    def __init__(self, temperatures, offsets):
        temperatures = np.asarray(temperatures, dtype=float)
        offsets = np.asarray(offsets, dtype=float)
        if temperatures.size != 3 or offsets.size != 3 or np.unique(temperatures).size != 3:
            raise ValueError("the drift needs offsets at three different temperatures")
        self.coefficients = tuple(float(c) for c in np.polyfit(temperatures, offsets, 2))

    def __call__(self, temperature):
        a, b, c = self.coefficients
        return (a * temperature + b) * temperature + c


class TemperatureDrift:
    """Frequency offset over time for a temperature waveform (a callable of time)."""

    def __init__(self, drift, temperature):
        self.drift = drift
        self.temperature = temperature

    def __call__(self, t):
        return self.drift(self.temperature(t))


# BANK STEP
class BankSlew:
    """Each bit's share of its capacitance over a slowed band step.

    rise and fall hold every bit's drive on the time grid, as a share of vbank, for a drive that
    rises (band bit set to 0) and one that falls (band bit set to 1). off_share maps a drive level
    (share of vbank, increasing) to the share of the bit's capacitance change that has gone, from
    0 at 0 V (full capacitance) to 1 at vbank.
    """

    def __init__(self, times, rise, fall, levels, off_share):
        self.times = np.asarray(times, dtype=float)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        self.levels = np.asarray(levels, dtype=float)
        self.off_share = np.asarray(off_share, dtype=float)
        if self.rise.shape != (BITS, self.times.size) or self.fall.shape != (BITS, self.times.size):
            raise ValueError("rise and fall need one drive waveform a bit on the time grid")
        if np.any(np.diff(self.times) <= 0) or np.any(np.diff(self.levels) <= 0):
            raise ValueError("times and levels must increase")

    @property
    def duration(self):
        return float(self.times[-1])

    def band(self, old, new, tau):
        """Effective band code, in units of bit 0's capacitance, tau after the step from old to new."""
        if tau >= self.duration:
            return float(new)
        code = 0.0
        for bit in range(BITS):
            was, now = (old >> bit) & 1, (new >> bit) & 1
            if was == now:
                code += WEIGHTS[bit] * now
                continue
            drive = self.fall[bit] if now else self.rise[bit]
            level = float(np.interp(max(tau, 0.0), self.times, drive))
            code += WEIGHTS[bit] * (1.0 - float(np.interp(level, self.levels, self.off_share)))
        return code

    @classmethod
    def design(cls, tau_rc=8e-6, width=0.12, points=400):
        """RC drives of one time constant on every bit and a C-V transition centred at mid-rail."""
        times = np.linspace(0.0, 8 * tau_rc, points)
        rise = np.tile(1 - np.exp(-times / tau_rc), (BITS, 1))
        fall = np.tile(np.exp(-times / tau_rc), (BITS, 1))
        levels = np.linspace(0.0, 1.0, 101)
        share = 1 / (1 + np.exp(-(levels - 0.5) / width))
        share = (share - share[0]) / (share[-1] - share[0])
        return cls(times, rise, fall, levels, share)


class TrackingOffset:
    """Frequency offset of the oscillator from temperature drift and from bands still in transition.

    The loop model switches band at once, so a slowed step is the difference between the band
    frequencies at the effective code and at the new code, at 0.9 V and the loop's trim.
    """

    def __init__(self, drift, slew, band_frequencies):
        self.drift = drift if callable(drift) else Constant(drift)
        self.slew = slew
        self.band_frequencies = np.asarray(band_frequencies, dtype=float)
        if self.band_frequencies.size != 16:
            raise ValueError("band_frequencies must hold 16 values")
        self.steps = []
        self.cached = (None, 0.0)

    def band_frequency(self, code):
        f = self.band_frequencies
        if code <= 0:
            return float(f[0] + code * (f[1] - f[0]))
        if code >= 15:
            return float(f[15] + (code - 15) * (f[15] - f[14]))
        return float(np.interp(code, np.arange(16), f))

    def add_step(self, t, old, new):
        self.steps.append((t, old, new))
        self.cached = (None, 0.0)

    def __call__(self, t):
        # The offset moves on microsecond scales, so one value serves each nanosecond of the
        # model's many Gauss-node calls.
        slot = math.floor(t * 1e9)
        if self.cached[0] == slot:
            return self.cached[1]
        t = slot * 1e-9
        offset = self.drift(t)
        for t_step, old, new in self.steps[-2:]:
            tau = t - t_step
            if 0 <= tau < self.slew.duration:
                offset += self.band_frequency(self.slew.band(old, new, tau)) - self.band_frequency(new)
        self.cached = (slot, offset)
        return offset


# WINDOW COMPARATOR AND LOOP
class TrackingLoop(ClosedLoop):
    """The closed loop with the control-voltage window and slowed band steps while preset is low.

    window holds the thresholds (high rising, high falling, low falling, low rising) in V. The
    comparators are read at every reference edge from the model's vctrl, which the two-flop
    synchroniser in the logic then delays.
    """

    def __init__(self, dut, params, offset, window, **options):
        super().__init__(dut, params, **options)
        self.offset = offset
        self.high_up, self.high_down, self.low_down, self.low_up = window
        self.vctrl_high = 0
        self.vctrl_low = 0
        self.t_first_lock = None
        self.unlocked_edges = 0
        self.vctrl_range = [math.inf, -math.inf]
        self.step_times = []
        self.samples = []
        self.sample_every = 256

    async def start(self, reset_cycles=4):
        await super().start(reset_cycles)
        self.model.f_offset = self.offset

    def _apply_outputs(self, outputs, t, first=False):
        model = self.model
        if not first and model is not None and outputs["band"] != model.band and not outputs["preset"]:
            self.offset.add_step(t, model.band, outputs["band"])
            self.step_times.append(t)
        super()._apply_outputs(outputs, t, first)

    async def _edge(self):
        rising = await super()._edge()
        model = self.model
        v = model.vctrl
        high = int(v > self.high_up or (self.vctrl_high and v > self.high_down))
        low = int(v < self.low_down or (self.vctrl_low and v < self.low_up))
        if high != self.vctrl_high:
            self.vctrl_high = high
            self.drive("vctrl_high", high)
        if low != self.vctrl_low:
            self.vctrl_low = low
            self.drive("vctrl_low", low)
        if self.t_first_lock is None and self.outputs.get("locked"):
            self.t_first_lock = model.time
        if self.t_first_lock is not None:
            if not self.outputs.get("locked"):
                self.unlocked_edges += 1
            self.vctrl_range = [min(self.vctrl_range[0], v), max(self.vctrl_range[1], v)]
        if self.edges_seen % self.sample_every == 0:
            self.samples.append((model.time, model.band, v, self.outputs.get("locked", 0)))
        return rising

    def step_errors(self):
        """Largest |fb - ref| over each band step's window, in s.

        A feedback edge with no reference edge within half a period is a slip, which phase_errors
        leaves out, so it counts here as an infinite error.
        """
        t_fb, error = self.model.phase_errors()
        t_fb = np.asarray(t_fb, dtype=float)
        error = np.abs(np.asarray(error, dtype=float))
        paired = set(t_fb.tolist())
        slips = np.array([t for t in self.model.fb_edges if t not in paired], dtype=float)
        worst = []
        for t_step in self.step_times:
            end = t_step + STEP_WINDOW
            inside = (t_fb >= t_step) & (t_fb < end)
            if np.any((slips >= t_step) & (slips < end)) or not inside.any():
                worst.append(math.inf)
            else:
                worst.append(float(error[inside].max()))
        return worst
