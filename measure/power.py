import numpy as np

from measure import MeasureError
from measure.edges import check_trace


def average_power_mw(time, supply_current, vdd, t_start, t_stop):
    time, current = check_trace(time, supply_current)
    if not t_start < t_stop:
        raise MeasureError(f"window {t_start} to {t_stop} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(
            f"window {t_start} to {t_stop} s runs outside the record ({time[0]} to {time[-1]} s)")

    # TRAPEZOID OVER THE WINDOW
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate([[t_start], time[inside], [t_stop]])
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))

    # ngspice gives a source that delivers power a negative current.
    return -vdd * charge / (t_stop - t_start) * 1e3
