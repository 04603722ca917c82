import numpy as np

from measure import MeasureError
from measure.edges import EDGES, check_trace, crossings


def sampler_phase_error(time, clock, clock_level, signal, slope):
    if slope not in EDGES:
        raise MeasureError(f"slope must be rising or falling, not {slope!r}")
    samples = crossings(time, clock, clock_level, "rising")
    zeros = crossings(time, signal, 0.0, slope)
    if samples.size == 0:
        raise MeasureError("sampling clock has no rising edge")
    if zeros.size < 2:
        raise MeasureError(f"signal has fewer than two {slope} zero crossings")

    # Samples outside the first and last crossing are dropped, because their nearest crossing
    # may lie beyond the record.
    samples = samples[(samples >= zeros[0]) & (samples <= zeros[-1])]
    after = np.searchsorted(zeros, samples, side="left").clip(1, zeros.size - 1)
    before = after - 1
    nearest = np.where(samples - zeros[before] <= zeros[after] - samples,
                       zeros[before], zeros[after])
    return samples, samples - nearest


def held_phase_error(time, clock, clock_level, signal, held, slope, settle=50e-12):
    """Phase error as the sampler itself sees it.

    Each error is the time from the nearest zero crossing of the locking slope to the point of that
    slope whose value the sampler held (read `settle` after its clock edge), so the sampler's own
    aperture delay and tracking lag drop out and a held offset counts in full.
    """
    samples, _ = sampler_phase_error(time, clock, clock_level, signal, slope)
    time, signal = check_trace(time, signal)
    _, held = check_trace(time, held)
    zeros = crossings(time, signal, 0.0, slope)
    period = float(np.median(np.diff(zeros)))
    errors = []
    for sample in samples:
        zero = zeros[np.argmin(np.abs(zeros - sample))]
        level = float(np.interp(sample + settle, time, held))

        # The slope runs a quarter period either side of its zero. A held value beyond its ends
        # puts the point at the nearer end.
        inside = (time > zero - period / 4) & (time < zero + period / 4)
        points = crossings(time[inside], signal[inside], level, slope)
        if points.size:
            errors.append(points[np.argmin(np.abs(points - zero))] - zero)
            continue

        # The sampler's own kick bends the slope down from the sampling instant, so a point held
        # high on the slope can sit above all that the slope reaches before the kick. Such a value is
        # read on the slope one ring period earlier, which no sample disturbs.
        earlier = zeros[zeros < zero - period / 2]
        if earlier.size and earlier[-1] > zero - 1.5 * period:
            inside = (time > earlier[-1] - period / 4) & (time < earlier[-1] + period / 4)
            points = crossings(time[inside], signal[inside], level, slope)
            if points.size:
                errors.append(points[np.argmin(np.abs(points - earlier[-1]))] - earlier[-1])
                continue
        rising_high = (level > 0) == (slope == "rising")
        errors.append(period / 4 if rising_high else -period / 4)
    return samples, np.array(errors)


def sample_skew(time, clock, clock_level, signal, held, settle=50e-12, reach=60e-12):
    """How far each sampler clock edge lies after the point of the signal that it held.

    Returns the skew of the sample taken on the steepest part of the signal, where the point is
    best defined, and that slope (per second).
    """
    time, signal = check_trace(time, signal)
    _, held = check_trace(time, held)
    samples = crossings(time, clock, clock_level, "rising")
    best = None
    for sample in samples:
        if sample - reach < time[0] or sample + settle > time[-1]:
            continue
        level = float(np.interp(sample + settle, time, held))
        inside = (time > sample - reach) & (time < sample + reach / 3)
        points = np.concatenate([crossings(time[inside], signal[inside], level, edge) for edge in EDGES])
        if not points.size:
            continue
        point = points[np.argmin(np.abs(points - sample))]
        slope = abs(float(np.interp(point, time, np.gradient(signal, time))))
        if best is None or slope > best[1]:
            best = (sample - point, slope)
    if best is None:
        raise MeasureError("no sample whose held value the signal passes near its clock edge")
    return best


def held_column(table, held_p, held_n):
    """The held differential from a table's two named columns, or None when neither is named."""
    if bool(held_p) != bool(held_n):
        raise MeasureError("--held-p and --held-n go together")
    if not held_p:
        return None
    positive, negative = table.columns(held_p, held_n)
    return positive - negative


def counts_per_cycle(time, reference, ref_level, clock, clock_level):
    edges = crossings(time, reference, ref_level, "rising")
    if edges.size < 2:
        raise MeasureError("reference has no whole period")
    ticks = crossings(time, clock, clock_level, "rising")
    return np.diff(np.searchsorted(ticks, edges, side="left"))


def lock_figures(time, reference, ref_level, clock, clock_level, ring_p, ring_n, n,
                 slope="rising", cycles=20, sample_clock=None, sample_level=None, held=None):
    if cycles < 1:
        raise MeasureError("cycles must be at least 1")

    # WINDOW OF WHOLE REFERENCE CYCLES
    edges = crossings(time, reference, ref_level, "rising")
    if edges.size < cycles + 1:
        raise MeasureError(
            f"record holds {max(edges.size - 1, 0)} whole reference cycles, {cycles} needed")
    start, stop = edges[-cycles - 1], edges[-1]

    # PHASE ERROR
    if sample_clock is None:
        sample_clock, sample_level = reference, ref_level
    ring = np.asarray(ring_p, dtype=float) - np.asarray(ring_n, dtype=float)
    if held is None:
        samples, errors = sampler_phase_error(time, sample_clock, sample_level, ring, slope)
    else:
        samples, errors = held_phase_error(time, sample_clock, sample_level, ring, held, slope)
    inside = (samples >= start) & (samples < stop)
    if inside.sum() != cycles:
        raise MeasureError(
            f"{int(inside.sum())} phase samples in the last {cycles} reference cycles, "
            f"one a cycle expected")

    # OUTPUT CYCLES
    counts = counts_per_cycle(time, reference, ref_level, clock, clock_level)[-cycles:]

    return {
        "lock_err_ps": float(np.abs(errors[inside]).max() * 1e12),
        "count_err": int(np.abs(counts - n).max()),
    }


def window_offset(time, div, reference, level, cycles):
    """Median time from each of the last `cycles` delayed-reference edges to its nearest div edge.

    The dz_pfd's windows are centred on its delayed reference, so this is where div sits in them
    (positive when div comes late).
    """
    if cycles < 1:
        raise MeasureError("cycles must be at least 1")
    references = crossings(time, reference, level, "rising")
    ticks = crossings(time, div, level, "rising")
    if references.size < cycles or ticks.size == 0:
        raise MeasureError(f"{references.size} delayed reference and {ticks.size} div edges, "
                           f"{cycles} and one or more needed")
    late = references[-cycles:]
    nearest = ticks[np.argmin(np.abs(ticks[None, :] - late[:, None]), axis=1)]
    return float(np.median(nearest - late))
