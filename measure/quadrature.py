import numpy as np

from measure import MeasureError
from measure.edges import check_trace, fine_crossings

CLOCKS = ("ck0", "ck90", "ck180", "ck270")
PAIRS = tuple((CLOCKS[index], CLOCKS[(index + 1) % 4]) for index in range(4))
MIN_CYCLES = 2
PERIOD_TOLERANCE = 0.01      # every clock must run within 1% of ck0


def clock_edges(time, signal, level, start, stop=np.inf):
    """Rising and falling crossings of level after start and up to stop."""
    time, signal = check_trace(time, signal)
    rising = fine_crossings(time, signal, level, "rising")
    falling = fine_crossings(time, signal, level, "falling")
    return rising[(rising > start) & (rising <= stop)], falling[(falling > start) & (falling <= stop)]


def duty_pct(rising, falling):
    """Mean high time over mean period, from every whole cycle that starts on a rising edge."""
    shares = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in the cycle at {first * 1e9:.4f} ns")
        shares.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(shares))


def quadrature(edges):
    """Spacing errors of the adjacent pairs and duty cycles, from {clock: (rising, falling)}.

    The spacing of a pair is taken from each rising edge of the first clock to the next rising
    edge of the second, so the four spacings of one cycle add up to 360 degrees.
    """
    missing = [clock for clock in CLOCKS if clock not in edges]
    if missing:
        raise MeasureError(f"no edges of {', '.join(missing)}")
    for clock in CLOCKS:
        rising, _ = edges[clock]
        if rising.size < MIN_CYCLES + 1:
            raise MeasureError(f"{clock} has {rising.size} rising edges in the window, "
                               f"fewer than {MIN_CYCLES + 1}")
    period = float(np.mean(np.diff(edges["ck0"][0])))
    for clock in CLOCKS:
        own = float(np.mean(np.diff(edges[clock][0])))
        if abs(own / period - 1) > PERIOD_TOLERANCE:
            raise MeasureError(f"{clock} runs with a period of {own * 1e12:.2f} ps against "
                               f"{period * 1e12:.2f} ps on ck0")

    # SPACING
    spacing = {}
    for first, second in PAIRS:
        start, later = edges[first][0], edges[second][0]
        start = start[start < later[-1]]
        following = later[np.searchsorted(later, start, side="right")]
        degrees = 360.0 * (following - start) / period
        if degrees.size < MIN_CYCLES:
            raise MeasureError(f"{first} to {second}: only {degrees.size} whole spacings")
        spacing[(first, second)] = float(np.mean(degrees)) - 90.0

    # DUTY
    duty = {clock: duty_pct(*edges[clock]) for clock in CLOCKS}
    return {"period": period, "cycles": edges["ck0"][0].size - 1, "spacing_err_deg": spacing, "duty_pct": duty}


def table_quadrature(table, level, start, names=None, stop=np.inf):
    """quadrature() from the clock columns of a table (names maps clock to column)."""
    names = names or {clock: f"v({clock})" for clock in CLOCKS}
    time = table.column("time")
    edges = {clock: clock_edges(time, table.column(names[clock]), level, start, stop) for clock in CLOCKS}
    return quadrature(edges)


def without_transient(figures, early, settled):
    """figures less the start transient that a nominal run shows: early and settled are that run's
    figures over the same window as figures and over a window after it has settled.

    Each pair's spacing error and each clock's duty cycle is corrected on its own, and the other
    entries of figures are kept.
    """
    result = dict(figures)
    for key, names in (("spacing_err_deg", PAIRS), ("duty_pct", CLOCKS)):
        for part in (figures, early, settled):
            missing = [name for name in names if name not in part.get(key, {})]
            if missing:
                raise MeasureError(f"no {key} of {', '.join(map(str, missing))}")
        result[key] = {name: figures[key][name] - (early[key][name] - settled[key][name]) for name in names}
    return result


def worst(samples):
    """Worst figures over samples, each a dict with its seed and the output of quadrature().

    Returns the largest absolute spacing error, the lowest and highest duty cycle, each with the
    seed and the pair or clock that gave it, and the spread of the spacing error.
    """
    if not samples:
        raise MeasureError("no samples")
    spacings = [(abs(error), error, sample["seed"], pair)
                for sample in samples for pair, error in sample["spacing_err_deg"].items()]
    duties = [(value, sample["seed"], clock) for sample in samples for clock, value in sample["duty_pct"].items()]
    largest = max(spacings, key=lambda item: item[0])
    lowest = min(duties, key=lambda item: item[0])
    highest = max(duties, key=lambda item: item[0])
    errors = np.array([item[1] for item in spacings])
    return {
        "quad_err_deg": largest[0], "quad_err_signed_deg": largest[1], "quad_err_seed": largest[2],
        "quad_err_pair": largest[3],
        "duty_min_pct": lowest[0], "duty_min_seed": lowest[1], "duty_min_clock": lowest[2],
        "duty_max_pct": highest[0], "duty_max_seed": highest[1], "duty_max_clock": highest[2],
        "spacing_sigma_deg": float(np.std(errors, ddof=1)) if errors.size > 1 else 0.0,
    }
