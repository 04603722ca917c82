import numpy as np

from measure import MeasureError

EDGES = ("rising", "falling")


def check_trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"time {time.shape} and signal {signal.shape} do not match")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasureError("waveform holds a value that is not finite")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    return time, signal


def crossings(time, signal, level, edge="rising"):
    if edge not in EDGES:
        raise MeasureError(f"edge must be rising or falling, not {edge!r}")
    time, signal = check_trace(time, signal)

    # A sample exactly on the level counts as below it, so a rising edge that starts on the
    # level is placed at that sample and a touch from below is no crossing.
    above = signal > level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    start, stop = signal[index], signal[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def fine_crossings(time, signal, level, edge="rising"):
    """Crossings of level, each placed on the cubic through the two samples either side of it.

    A 2 ps step puts a linear crossing of a 15 ps clock edge up to 0.1 ps off, which the cubic
    brings to about 0.02 ps. A crossing next to either end of the trace, or among samples more than
    twenty times closer than its own interval (breakpoint rows), keeps its linear place.
    """
    time, signal = check_trace(time, signal)
    linear = crossings(time, signal, level, edge)
    above = signal > level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    inner = (index >= 1) & (index + 2 < time.size)
    index = index[inner]
    if not index.size:
        return linear
    nodes = time[index[:, None] + np.arange(-1, 3)]
    values = signal[index[:, None] + np.arange(-1, 3)] - level
    width = nodes[:, 2] - nodes[:, 1]
    even = np.diff(nodes, axis=1).min(axis=1) * 20 >= width

    def cubic(t):
        total = np.zeros_like(t)
        for k in range(4):
            term = values[:, k].copy()
            for j in range(4):
                if j != k:
                    term *= (t - nodes[:, j]) / (nodes[:, k] - nodes[:, j])
            total += term
        return total

    # bisection keeps every root inside its own interval, where the signal changes sign
    low, high = nodes[:, 1].copy(), nodes[:, 2].copy()
    low_sign = np.sign(values[:, 1])
    for _ in range(50):
        middle = 0.5 * (low + high)
        same = np.sign(cubic(middle)) == low_sign
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    result = linear.copy()
    positions = np.flatnonzero(inner)
    result[positions[even]] = (0.5 * (low + high))[even]
    return result
