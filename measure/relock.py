import math

import numpy as np

from measure import MeasureError
from measure.edges import check_trace, crossings


def calibration_band(points, target):
    """Band that the band search leaves, from (band, frequency at vmid) pairs.

    The search ends on the highest band that runs slow (c) and c + 1, and keeps the one whose count
    lies nearer the target, the lower on a tie. Returns None while the measured bands bracket no
    such pair.
    """
    measured = {}
    for band, frequency in points:
        if isinstance(band, bool) or int(band) != band or not 0 <= band <= 31:
            raise MeasureError(f"{band!r} is not a band code")
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"band {band} has no valid frequency ({frequency})")
        measured[int(band)] = float(frequency)
    codes = sorted(measured)
    if any(measured[b] <= measured[a] for a, b in zip(codes, codes[1:])):
        raise MeasureError("the measured bands do not rise with the code")
    slow = [band for band in codes if measured[band] < target]
    if not slow:
        return 0 if 0 in measured else None
    low = slow[-1]
    if low == 31:
        return 31
    if low + 1 not in measured:
        return None
    high = low + 1
    return low if target - measured[low] <= measured[high] - target else high


def band_guess(points, target):
    """Next band to measure: the line through the two measured bands nearest the target."""
    if len(points) < 2:
        raise MeasureError("the band guess needs two measured bands")
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (b_a, f_a), (b_b, f_b) = sorted(nearest)
    if not (b_b > b_a and f_b > f_a):
        raise MeasureError("the measured bands do not rise with the code")
    return int(min(31, max(0, round(b_a + (target - f_a) * (b_b - b_a) / (f_b - f_a)))))


def local_slope(points, centre):
    """Slope (Hz/V) between the nearest measured points either side of `centre`."""
    points = sorted((float(v), float(f)) for v, f in points)
    below = [point for point in points if point[0] < centre]
    above = [point for point in points if point[0] > centre]
    if not (below and above):
        raise MeasureError(f"no measured point on each side of {centre:.4f} V")
    (v_a, f_a), (v_b, f_b) = below[-1], above[0]
    slope = (f_b - f_a) / (v_b - v_a)
    if not slope > 0:
        raise MeasureError(f"the tuning falls between {v_a:.4f} and {v_b:.4f} V")
    return slope


def start_correction(elapsed, frequency, target):
    """Change of a sample's error had the ring run at `target` in place of `frequency` for `elapsed`.

    A slow ring crosses late, so its sample reads early and the correction is positive.
    """
    if not (frequency > 0 and target > 0 and elapsed >= 0):
        raise MeasureError("the start correction needs positive frequencies and elapsed time")
    return elapsed * (target - frequency) / target


def cycle_frequencies(zeros, bounds, least=4):
    """Ring frequency in each span between consecutive `bounds`, from the rising zero crossings
    inside it. A span needs `least` crossings or more."""
    zeros = np.asarray(zeros, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if zeros.ndim != 1 or bounds.ndim != 1 or bounds.size < 2:
        raise MeasureError("the cycle frequencies need a list of crossings and two bounds or more")
    if not (np.all(np.isfinite(zeros)) and np.all(np.isfinite(bounds))):
        raise MeasureError("a crossing or bound is not finite")
    if np.any(np.diff(zeros) <= 0) or np.any(np.diff(bounds) <= 0):
        raise MeasureError("the crossings and bounds must rise")
    found = []
    for start, end in zip(bounds, bounds[1:]):
        inside = zeros[(zeros >= start) & (zeros <= end)]
        if inside.size < least:
            raise MeasureError(f"{inside.size} ring crossings from {start * 1e9:.3f} to {end * 1e9:.3f} ns, "
                               f"{least} needed")
        found.append(float((inside.size - 1) / (inside[-1] - inside[0])))
    return found


def undisturbed_errors(samples, zeros, guard, count=4):
    """Time from the ring's rising crossing nearest to each sample, predicted from the crossings that
    come at least `guard` before it.

    A sample's own switch charge moves the crossings of the sampled node that follow it closely, so
    each sample is read against the last crossing before it, carried on by the median of the `count`
    periods before that. A crossing closer than three quarters of a period to the one kept before it
    is dropped, since a switch edge near the falling zero can add a rising pair.
    """
    samples = np.asarray(samples, dtype=float)
    zeros = np.asarray(zeros, dtype=float)
    if samples.ndim != 1 or zeros.ndim != 1 or zeros.size < count + 2 or not samples.size:
        raise MeasureError(f"the errors need {count + 2} crossings or more and one sample or more")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(zeros))):
        raise MeasureError("a sample or crossing is not finite")
    if np.any(np.diff(zeros) <= 0) or not guard >= 0:
        raise MeasureError("the crossings must rise and the guard must not be negative")
    typical = float(np.median(np.diff(zeros)))
    kept = [zeros[0]]
    for zero in zeros[1:]:
        if zero - kept[-1] >= 0.75 * typical:
            kept.append(zero)
    kept = np.array(kept)
    errors = []
    for sample in samples:
        before = kept[kept < sample - guard]
        if before.size < count + 1:
            raise MeasureError(f"{before.size} crossings before the sample at {sample * 1e9:.3f} ns, {count + 1} needed")
        period = float(np.median(np.diff(before[-count - 1:])))
        last = before[-1]
        errors.append(float(sample - (last + np.round((sample - last) / period) * period)))
    return errors


def periodic_transfer(points, period, harmonics, count):
    """The sampler transfer as a least-squares sum of the odd harmonics up to `harmonics` of the ring
    frequency, sampled at `count` even steps over one period from -period/2, and the rms residual
    of the points about it.

    The held value repeats with the ring's period and changes sign over half of it, so only odd
    harmonics appear. A smooth fit keeps the slope through the null from depending on where the
    few points near it happened to land.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise MeasureError("the transfer points must be finite (error, held) pairs")
    if not (period > 0 and harmonics >= 1 and harmonics % 2 == 1 and count >= 4):
        raise MeasureError("the transfer fit needs a positive period, an odd harmonic count and four steps or more")
    orders = range(1, harmonics + 1, 2)
    if points.shape[0] < 2 * len(orders) + 2:
        raise MeasureError(f"{points.shape[0]} transfer points for {2 * len(orders)} terms, "
                           f"{2 * len(orders) + 2} needed")
    # Errors from the nearest crossing lie within half a period of the local one, which can differ a
    # little from `period`.
    if np.any(np.abs(points[:, 0]) > 0.6 * period):
        raise MeasureError("a transfer point lies more than half a period from its crossing")

    def terms(errors):
        angle = 2 * np.pi * np.asarray(errors)[:, None] / period
        return np.hstack([f(order * angle) for order in orders for f in (np.sin, np.cos)])

    weights, *_ = np.linalg.lstsq(terms(points[:, 0]), points[:, 1], rcond=None)
    residual = float(np.sqrt(np.mean((points[:, 1] - terms(points[:, 0]) @ weights) ** 2)))
    grid = -period / 2 + np.arange(count) * period / count
    return [[float(error), float(held)] for error, held in zip(grid, terms(grid) @ weights)], residual


def wake_recovery(ring_zeros, ring_on, settle, bounds, end_error, target):
    """Ring frequency in each span between `bounds` after the ring's start, and the sampler's error
    `end_error` at the last bound taken back to `target` over the whole time since the start with
    the last span's frequency (start_error).

    ring_zeros are the ring's rising crossings. The first span is counted from `settle` after ring_on.
    """
    ring_zeros = np.asarray(ring_zeros, dtype=float)
    first = ring_on + settle
    bounds = [float(at) for at in bounds]
    if not bounds or bounds[0] <= first:
        raise MeasureError("the bounds must start after the ring has settled")
    if not math.isfinite(end_error):
        raise MeasureError("the end error is not finite")
    frequencies = cycle_frequencies(ring_zeros[ring_zeros > first], [first] + bounds)
    correction = start_correction(bounds[-1] - ring_on, frequencies[-1], target)
    return {"frequencies": frequencies, "end_frequency": frequencies[-1], "correction": correction,
            "start_error": end_error + correction}


def wake_phases(centre, period, count=16, reach=0.125):
    """`count` wake errors spread evenly over centre plus and minus `reach` of a period, ends included."""
    if count < 2 or not period > 0:
        raise MeasureError("the wake phases need two phases or more and a positive period")
    return [float(value) for value in np.linspace(centre - reach * period, centre + reach * period, count)]


def settle_edge(edges, errors, tolerance, limit):
    """Edge from which every later sample stays within `tolerance` of zero.

    edges count reference edges from wake, one pumped sample each, rising. A run whose last sample
    lies outside, or that holds no sample, never settled and gives `limit`.
    """
    edges, errors = _series(edges, errors)
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if not outside.size:
        return int(edges[0])
    last = outside[-1]
    if last == edges.size - 1:
        return int(limit)
    return int(edges[last + 1])


def window_error(edges, errors, first, last):
    """Largest error magnitude of the samples on edges first to last, both included."""
    edges, errors = _series(edges, errors)
    inside = (edges >= first) & (edges <= last)
    expected = last - first + 1
    if inside.sum() != expected:
        raise MeasureError(f"{int(inside.sum())} samples on edges {first} to {last}, {expected} expected")
    return float(np.abs(errors[inside]).max())


def worst(values):
    """Largest value and the index of its first occurrence."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite values to pick the worst from")
    index = int(np.argmax(values))
    return values[index], index


def _series(edges, errors):
    edges = np.asarray(edges)
    errors = np.asarray(errors, dtype=float)
    if edges.ndim != 1 or edges.shape != errors.shape or not edges.size:
        raise MeasureError("edges and errors must be equal, non-empty lists")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error is not finite")
    if np.any(edges != np.round(edges)) or np.any(np.diff(edges) != 1):
        raise MeasureError("the samples are not on consecutive reference edges")
    return edges.astype(int), errors


def wake_kick(time, vctrl, iso, level, window, lead):
    """Step of vctrl when iso falls: the signed extreme of vctrl within `window` after the iso edge,
    from its value `lead` before that edge.

    The iso driver's input edge couples onto vctrl before iso crosses `level`, so the value to step
    from is read ahead of the edge. iso must fall exactly once, with trace either side.
    """
    time, vctrl = check_trace(time, vctrl)
    _, iso = check_trace(time, iso)
    if not (window > 0 and lead > 0):
        raise MeasureError("the kick window and lead must be positive")
    edges = crossings(time, iso, level, "falling")
    if edges.size != 1:
        raise MeasureError(f"iso fell {edges.size} times, once expected")
    start = edges[0]
    if time[-1] < start + window:
        raise MeasureError(f"the trace ends {(time[-1] - start) * 1e9:.3g} ns after iso fell, "
                           f"{window * 1e9:.3g} ns needed")
    if time[0] > start - lead:
        raise MeasureError(f"the trace starts less than {lead * 1e12:.3g} ps before iso fell")
    before = float(np.interp(start - lead, time, vctrl))
    inside = (time > start - lead) & (time <= start + window)
    if inside.sum() < 3:
        raise MeasureError("fewer than three samples inside the kick window")
    departure = vctrl[inside] - before
    return float(departure[np.argmax(np.abs(departure))])
