from model.loop_model import VcoTable


class BandAmplitudeVco(VcoTable):
    """The design table with an amplitude that falls with the band code, as the core's does."""

    def __init__(self, base, trim_shift, trim_ref, slope):
        super().__init__(base.vctrl, base.f, trim_ref, trim_shift, base.amplitude, base.trip)
        self.slope = slope

    def amp_low(self, band, trim):
        band, trim = self._check(band, trim)
        return bool(self.amplitude[trim] * (1 - self.slope * (band - 8)) < self.trip)


class HeldSpline:
    """A tuning curve held flat beyond low and high, as a varactor past its C-V transition."""

    def __init__(self, spline, low, high):
        self.spline = spline
        self.low = low
        self.high = high

    def __call__(self, v):
        return self.spline(min(max(v, self.low), self.high))

    def derivative(self, v):
        return self.spline.derivative(v) if self.low < v < self.high else 0.0


class SaturatingVco(VcoTable):
    """The design table with every band held flat outside the measured control range."""

    def __init__(self, base):
        super().__init__(base.vctrl, base.f, base.trim_ref, base.trim_shift, base.amplitude, base.trip)
        low, high = float(base.vctrl[0]), float(base.vctrl[-1])
        self.splines = [HeldSpline(spline, low, high) for spline in self.splines]
