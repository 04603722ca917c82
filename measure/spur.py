import math

import numpy as np

from measure import MeasureError
from measure.edges import check_trace

POINTS_PER_CYCLE = 1024


def fit_line_and_tone(axis, phase, values):
    # The line and the tone are fitted together, so a slow settling ramp does not leak into
    # the tone and the tone does not tilt the line.
    axis = axis - axis.mean()
    basis = np.column_stack([np.ones_like(axis), axis, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values - values.mean(), rcond=None)
    return coefficients[1], math.hypot(coefficients[2], coefficients[3])


def control_spur_dbc(time, vctrl, f_ref, kvco_hz_per_v, cycles):
    time, vctrl = check_trace(time, vctrl)
    if not (f_ref > 0 and kvco_hz_per_v > 0 and cycles >= 1):
        raise MeasureError("f_ref, Kvco and cycles must be positive")
    stop = time[-1]
    start = stop - cycles / f_ref
    if start < time[0]:
        raise MeasureError(f"record is shorter than {cycles} reference cycles")

    # UNIFORM GRID
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * f_ref)
    cycle = (grid - start) * f_ref
    _, ripple = fit_line_and_tone(cycle, 2 * np.pi * cycle, np.interp(grid, time, vctrl))
    return 20 * math.log10(kvco_hz_per_v * ripple / (2 * f_ref))


def edge_spur_dbc(edge_times, f_ref, cycles):
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.isfinite(edges).all():
        raise MeasureError("edge times must be a list of at least 8 finite values")
    if (np.diff(edges) <= 0).any():
        raise MeasureError("edge times do not increase")
    if not (f_ref > 0 and cycles >= 1):
        raise MeasureError("f_ref and cycles must be positive")

    # LAST WHOLE REFERENCE CYCLES
    period = float(np.median(np.diff(edges[-min(edges.size, 64):])))
    count = round(cycles / (f_ref * period))
    if count + 1 > edges.size:
        raise MeasureError(f"{edges.size} edges cover fewer than {cycles} reference cycles")
    window = edges[-count - 1:]

    # LINE AND TONE
    index = np.arange(window.size, dtype=float)
    phase = 2 * np.pi * f_ref * (window - window[0])
    period, wander = fit_line_and_tone(index, phase, window - window[0])
    return 20 * math.log10(math.pi * wander / period)
