import math

from measure import MeasureError


def _bands(rows):
    bands = {}
    for row in rows:
        if len(row) != 3:
            raise MeasureError(f"band row {row!r} is not (band, f_bottom_ghz, f_top_ghz)")
        band, bottom, top = row
        if isinstance(band, bool) or int(band) != band:
            raise MeasureError(f"band code {band!r} is not an integer")
        band = int(band)
        if band in bands:
            raise MeasureError(f"band {band} is listed twice")
        bottom, top = float(bottom), float(top)
        if not (math.isfinite(bottom) and math.isfinite(top) and bottom > 0 and top > 0):
            raise MeasureError(f"band {band} has no valid frequency ({bottom}, {top} GHz)")
        bands[band] = (bottom, top)
    if not bands:
        raise MeasureError("no band rows")
    return bands


def tuning_figures(rows, low_ghz=3.5, high_ghz=4.75):
    if not low_ghz < high_ghz:
        raise MeasureError(f"empty range {low_ghz} to {high_ghz} GHz")
    bands = _bands(rows)

    # BANDS THAT REACH THE RANGE
    reaching = []
    for band in sorted(bands):
        bottom, top = bands[band]
        if max(bottom, top) >= low_ghz and min(bottom, top) <= high_ghz:
            # A band inside the range that does not rise with vctrl would pass coverage and
            # still break the loop, so it stops the measurement instead.
            if not top > bottom:
                raise MeasureError(f"band {band} does not rise with vctrl ({bottom} to {top} GHz)")
            reaching.append((band, bottom, top))
    if len(reaching) < 2:
        raise MeasureError(
            f"{len(reaching)} band(s) reach {low_ghz} to {high_ghz} GHz, overlap needs two")

    # COVERAGE
    # Gaps are summed rather than covered length subtracted, so full coverage gives exactly 0.
    uncovered = 0.0
    reached = low_ghz
    for _, bottom, top in sorted(reaching, key=lambda item: item[1]):
        if bottom > reached:
            uncovered += min(bottom, high_ghz) - reached
        reached = max(reached, top)
        if reached >= high_ghz:
            break
    if reached < high_ghz:
        uncovered += high_ghz - reached

    # ADJACENT OVERLAP
    overlap_min = math.inf
    for (_, bottom_a, top_a), (_, bottom_b, top_b) in zip(reaching, reaching[1:]):
        overlap = min(top_a, top_b) - max(bottom_a, bottom_b)
        narrower = min(top_a - bottom_a, top_b - bottom_b)
        overlap_min = min(overlap_min, overlap / narrower)

    return {
        "uncovered_mhz": uncovered * 1e3,
        "f_low_ghz": min(bottom for _, bottom, _ in reaching),
        "f_high_ghz": max(top for _, _, top in reaching),
        "overlap_min": overlap_min,
    }


def preset_point(rows, target_ghz):
    bands = _bands(rows)
    best = None
    for band in sorted(bands):
        bottom, top = bands[band]
        if not (top > bottom and bottom <= target_ghz <= top):
            continue
        distance = abs(0.5 * (bottom + top) - target_ghz)
        if best is None or distance < best[0]:
            best = (distance, band, (target_ghz - bottom) / (top - bottom))
    if best is None:
        raise MeasureError(f"no band window contains {target_ghz} GHz")
    return best[1], best[2]


def next_vctrl(points, target, low, high):
    """Next control voltage of a search for target on a rising tuning curve.

    points holds (vctrl, frequency) pairs already measured. Inside the tightest bracket the next
    point is the straight line between its ends, so a near-linear curve closes in a step or two.
    Outside any bracket the line through the two nearest points is extended, kept to the window.
    """
    if not low < high:
        raise MeasureError(f"empty control window {low} to {high} V")
    if len(points) < 2:
        raise MeasureError("the search needs two measured points")
    points = sorted((float(v), float(f)) for v, f in points)
    for (v_a, f_a), (v_b, f_b) in zip(points, points[1:]):
        if not (f_b > f_a and v_b > v_a):
            raise MeasureError(f"tuning does not rise between {v_a:.4f} V and {v_b:.4f} V")
    below = [p for p in points if p[1] <= target]
    above = [p for p in points if p[1] >= target]
    if below and above:
        (v_a, f_a), (v_b, f_b) = below[-1], above[0]
        if f_b == f_a:
            return v_a
    elif above:
        (v_a, f_a), (v_b, f_b) = points[0], points[1]
    else:
        (v_a, f_a), (v_b, f_b) = points[-2], points[-1]
    guess = v_a + (target - f_a) * (v_b - v_a) / (f_b - f_a)
    return min(max(guess, low), high)


def middle_window(low, high, share=0.8):
    if not low < high:
        raise MeasureError(f"empty control window {low} to {high} V")
    if not 0 < share <= 1:
        raise MeasureError(f"share {share} of the window is not in (0, 1]")
    margin = 0.5 * (1 - share) * (high - low)
    return low + margin, high - margin


def kvco_figures(points, low, high, share=0.8):
    """Gain of one band over the middle share of the control window, in GHz/V.

    points holds (vctrl, frequency in GHz) pairs that must span that middle part. kvco_min and
    kvco_max are the slopes between neighbouring points, kvco_mean the slope from end to end.
    """
    start, stop = middle_window(low, high, share)
    try:
        points = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError):
        raise MeasureError(f"tuning points {points!r} are not (vctrl, frequency) pairs") from None
    if len(points) < 3:
        raise MeasureError(f"{len(points)} tuning points, the gain needs three or more")
    for v, f in points:
        if not (math.isfinite(v) and math.isfinite(f) and f > 0):
            raise MeasureError(f"tuning point ({v}, {f}) is not a valid frequency")
    tolerance = 1e-6 * (high - low)
    if points[0][0] > start + tolerance or points[-1][0] < stop - tolerance:
        raise MeasureError(
            f"tuning points {points[0][0]:.4f} to {points[-1][0]:.4f} V do not span {start:.4f} to {stop:.4f} V")
    inside = [(v, f) for v, f in points if start - tolerance <= v <= stop + tolerance]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} tuning points inside {start:.4f} to {stop:.4f} V, the gain needs three")

    # SLOPES
    slopes = []
    for (v_a, f_a), (v_b, f_b) in zip(inside, inside[1:]):
        if not v_b > v_a:
            raise MeasureError(f"vctrl {v_a:.4f} V is listed twice")
        slopes.append((f_b - f_a) / (v_b - v_a))
    mean = (inside[-1][1] - inside[0][1]) / (inside[-1][0] - inside[0][0])
    if not mean > 0:
        raise MeasureError(f"the band does not rise with vctrl ({mean:.4g} GHz/V from end to end)")
    return {"kvco_min": min(slopes), "kvco_max": max(slopes), "kvco_mean": mean,
            "kvco_spread_pct": 100 * max(mean - min(slopes), max(slopes) - mean) / mean}
