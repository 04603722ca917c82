import numpy as np

from measure import MeasureError
from measure.edges import EDGES, crossings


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


def counts_per_cycle(time, reference, ref_level, clock, clock_level):
    edges = crossings(time, reference, ref_level, "rising")
    if edges.size < 2:
        raise MeasureError("reference has no whole period")
    ticks = crossings(time, clock, clock_level, "rising")
    return np.diff(np.searchsorted(ticks, edges, side="left"))


def lock_figures(time, reference, ref_level, clock, clock_level, ring_p, ring_n, n,
                 slope="rising", cycles=20, sample_clock=None, sample_level=None):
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
    samples, errors = sampler_phase_error(time, sample_clock, sample_level, ring, slope)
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
