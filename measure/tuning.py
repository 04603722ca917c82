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
