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
