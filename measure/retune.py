import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import curve_fit

from measure import MeasureError
from measure.edges import crossings

TOLERANCE = 20e6             # Hz, 0.5% at 4.0 GHz
MIN_PERIODS = 1
SHAPE_POINTS = 4           # a cubic through four points holds 3 MHz on the measured curve


def ring_frequency(time, difference, start):
    """Mean frequency over the whole periods of rising zero crossings after start."""
    rising = crossings(time, difference, 0.0, "rising")
    rising = rising[rising > start]
    if rising.size < MIN_PERIODS + 1:
        raise MeasureError(f"{rising.size} rising crossings after {start * 1e9:.3f} ns, "
                           f"fewer than {MIN_PERIODS + 1}")
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} {value!r} is not finite")
    return value


def accepted(frequency, target, tolerance=TOLERANCE):
    """Whether a confirming run lands within tolerance of the target."""
    frequency = finite(frequency, "frequency")
    target = finite(target, "target")
    if frequency <= 0 or target <= 0:
        raise MeasureError(f"frequency {frequency:g} Hz or target {target:g} Hz is not positive")
    return abs(frequency - target) <= tolerance


class Curve:
    """The nominal tuning curve: frequency against band and vctrl, from open-loop points without
    mismatch.

    A band measured at SHAPE_POINTS or more control voltages is read on a cubic spline through its
    own points. A band measured only at the middle of the window takes the shape of the preset
    band, scaled to its own middle, because the steered share of the band current does not depend
    on the band.
    """

    def __init__(self, points, preset_band, low, middle, high):
        if not low < middle < high:
            raise MeasureError(f"control window {low} < {middle} < {high} is out of order")
        self.low, self.middle, self.high = float(low), float(middle), float(high)
        self.preset_band = preset_band
        self.splines = {}
        self.bands = {}
        for (band, vctrl), frequency in points.items():
            if isinstance(band, bool) or int(band) != band or not 0 <= band <= 31:
                raise MeasureError(f"band {band!r} is not a code from 0 to 31")
            vctrl = finite(vctrl, "vctrl")
            frequency = finite(frequency, "frequency")
            if frequency <= 0:
                raise MeasureError(f"band {band} at {vctrl:.4f} V has frequency {frequency:g} Hz")
            self.bands.setdefault(int(band), []).append((vctrl, frequency))
        for band, curve in self.bands.items():
            curve.sort()
            for (v_a, f_a), (v_b, f_b) in zip(curve, curve[1:]):
                if not (v_b > v_a and f_b > f_a):
                    raise MeasureError(f"band {band} does not rise from {v_a:.4f} V to {v_b:.4f} V")

    def middle_of(self, band):
        for vctrl, frequency in self.bands.get(band, []):
            if abs(vctrl - self.middle) < 1e-6:
                return frequency
        return None

    def middles(self):
        return {band: f for band in self.bands if (f := self.middle_of(band)) is not None}

    def spline(self, band):
        if band not in self.splines:
            curve = self.bands.get(band, [])
            if len(curve) < SHAPE_POINTS:
                raise MeasureError(f"band {band} has {len(curve)} measured points, fewer than {SHAPE_POINTS}")
            self.splines[band] = CubicSpline(*zip(*curve))
        return self.splines[band]

    def frequency(self, band, vctrl):
        if len(self.bands.get(band, [])) >= SHAPE_POINTS:
            return float(self.spline(band)(vctrl))
        middle = self.middle_of(band)
        if middle is None:
            raise MeasureError(f"band {band} is not measured at the middle of the window")
        shape = self.spline(self.preset_band)
        return float(middle * shape(vctrl) / shape(self.middle))

    def vctrl_for(self, band, target):
        """Control voltage of band for the target, or None where the window does not reach it."""
        below = self.frequency(band, self.low) - target
        above = self.frequency(band, self.high) - target
        if below > 0 or above < 0:
            return None
        low, high = self.low, self.high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def estimated_middle(self, band):
        """Middle frequency of any band: measured, else a line through the nearest measured bands."""
        middles = self.middles()
        if band in middles:
            return middles[band]
        known = sorted(middles)
        if len(known) < 2:
            raise MeasureError("two bands must be measured at the middle to estimate a third")
        lower = [b for b in known if b < band]
        upper = [b for b in known if b > band]
        if lower and upper:
            a, b = lower[-1], upper[0]
        elif upper:
            a, b = upper[0], upper[1]
        else:
            a, b = lower[-2], lower[-1]
        return middles[a] + (band - a) * (middles[b] - middles[a]) / (b - a)

    def nearest_band(self, target):
        """The band whose middle lies nearest the target, as the band search leaves it, and whether
        that middle is measured."""
        band = min(range(32), key=lambda b: (abs(self.estimated_middle(b) - target), b))
        return band, band in self.middles()


def predict(curve, ratio, target):
    """Band and vctrl that bring a sample to the target, with its tuning taken as the nominal
    curve times ratio (its frequency over the nominal one at the same band and vctrl).

    Returns a dict with band, vctrl and the nominal frequency wanted there. Where a band must be
    measured first, missing names it and band is None; where neither the band nearest at the
    middle nor its neighbour towards the target reaches it inside the control window, band and
    missing are both None.
    """
    ratio = finite(ratio, "frequency ratio")
    target = finite(target, "target")
    if ratio <= 0 or target <= 0:
        raise MeasureError(f"ratio {ratio:g} or target {target:g} Hz is not positive")
    wanted = target / ratio
    result = {"band": None, "vctrl": None, "wanted": wanted, "missing": None}
    band, measured = curve.nearest_band(wanted)
    for attempt in range(2):
        if not measured:
            return result | {"missing": band}
        vctrl = curve.vctrl_for(band, wanted)
        if vctrl is not None:
            return result | {"band": band, "vctrl": vctrl}
        if attempt:
            break
        band += 1 if wanted > curve.frequency(band, curve.high) else -1
        if not 0 <= band <= 31:
            break
        measured = band in curve.middles()
    return result


def own_vctrl(curve, band, points, target):
    """vctrl that brings a sample to the target from its own measured points on this band, or None
    where the control window does not reach it.

    With one point the sample's ratio to the nominal curve there carries over along the band, since
    within one band only the steering moves. With two or more the line through the two nearest the
    target is used, which holds where the sample's own steering gain differs from the nominal one.
    """
    if not points:
        raise MeasureError(f"no measured point of the sample on band {band}")
    points = sorted(((finite(v, "vctrl"), finite(f, "frequency")) for v, f in points), key=lambda p: abs(p[1] - target))
    if len(points) == 1:
        vctrl, frequency = points[0]
        if frequency <= 0:
            raise MeasureError(f"frequency {frequency:g} Hz is not positive")
        return curve.vctrl_for(band, target * curve.frequency(band, vctrl) / frequency)
    (v_a, f_a), (v_b, f_b) = sorted(points[:2])
    if not (v_b > v_a and f_b > f_a):
        raise MeasureError(f"the sample does not rise from {v_a:.4f} V to {v_b:.4f} V on band {band}")
    vctrl = v_a + (target - f_a) * (v_b - v_a) / (f_b - f_a)
    return vctrl if curve.low <= vctrl <= curve.high else None


def own_band(curve, own, target):
    """Band for a sample from its own points on the bands it was run on, {band: [(vctrl, frequency)]}.

    The sample's ratio to the nominal curve is taken at its point nearest the target on each of
    those bands, interpolated in band code between them and held beyond them, because the band
    DAC's mismatch gives every code its own error. Of the bands that the control window can still
    bring to the target, the one whose middle, so scaled, lies nearest it is returned with its
    ratio and whether its nominal middle is measured; None where no band is left.
    """
    if not own:
        raise MeasureError("no measured point of the sample")
    ratios, unreachable = {}, set()
    for band, points in own.items():
        points = [(finite(v, "vctrl"), finite(f, "frequency")) for v, f in points]
        vctrl, frequency = min(points, key=lambda point: abs(point[1] - target))
        ratios[band] = frequency / curve.frequency(band, vctrl)
        if own_vctrl(curve, band, points, target) is None:
            unreachable.add(band)
    known = sorted(ratios)

    def ratio_at(band):
        return float(np.interp(band, known, [ratios[b] for b in known]))

    candidates = [band for band in range(32) if band not in unreachable]
    if not candidates:
        return None, None, False
    band = min(candidates, key=lambda b: (abs(ratio_at(b) * curve.estimated_middle(b) - target), b))
    return band, ratio_at(band), band in curve.middles()


def period_frequencies(rising):
    rising = np.asarray(rising, dtype=float)
    return 0.5 * (rising[1:] + rising[:-1]), 1.0 / np.diff(rising)


def window_frequency(rising, start, stop):
    """Mean frequency over the whole periods of rising crossings from start to stop."""
    rising = np.asarray(rising, dtype=float)
    inside = rising[(rising > start) & (rising <= stop)]
    if inside.size < MIN_PERIODS + 1:
        raise MeasureError(f"{inside.size} rising crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


SETTLE_PERIODS = 8


def settled_frequency(rising, start):
    """Frequency a ring settles to while its mirror gates settle: f(t) = f_settled + A exp(-t / tau)
    fitted to the frequencies of the whole periods after start. Returns (f_settled, A, tau)."""
    times, frequencies = period_frequencies(np.asarray(rising, dtype=float)[np.asarray(rising) > start])
    if frequencies.size < SETTLE_PERIODS:
        raise MeasureError(f"{frequencies.size} whole periods after {start * 1e9:.3f} ns, fewer than {SETTLE_PERIODS}")
    if not np.isfinite(frequencies).all():
        raise MeasureError("a period is not finite")
    span = times[-1] - times[0]
    origin = times[0]

    def model(t, settled, amplitude, tau):
        return settled + amplitude * np.exp(-(t - origin) / tau)

    guess = (frequencies[-1], frequencies[0] - frequencies[-1], span / 3)
    try:
        (settled, amplitude, tau), _ = curve_fit(model, times, frequencies, p0=guess, maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"no settling fit: {error}") from None
    if not (0 < tau < 10 * span and np.isfinite(settled)):
        raise MeasureError(f"settling fit gives tau {tau * 1e9:.3g} ns over {span * 1e9:.3g} ns of periods")
    return float(settled), float(amplitude), float(tau)
