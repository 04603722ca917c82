import numpy as np

from measure import MeasureError, edges
from measure.power import average_power_mw


def ring_figures(time, ring_p, ring_n, series_current, vdd, settle):
    """Frequency in GHz, peak differential amplitude in V, slope at the upward zero crossing in
    mV/ps and power in mW of a steady ring.

    series_current is the current of a zero-volt source from the supply into the ring, which
    ngspice gives a positive sign. Only whole cycles after settle are used.
    """
    _, ring_p = edges.check_trace(time, ring_p)
    _, ring_n = edges.check_trace(time, ring_n)
    time, current = edges.check_trace(time, series_current)
    difference = ring_p - ring_n
    keep = time >= settle
    rising = edges.crossings(time[keep], difference[keep], 0.0, "rising")
    if len(rising) < 3:
        raise MeasureError(f"no steady oscillation after {settle * 1e9:.3g} ns ({len(rising)} rising crossings)")
    inside = (time >= rising[0]) & (time <= rising[-1])
    slope = np.interp(rising, time, np.gradient(difference, time))
    return {
        "f_ghz": (len(rising) - 1) / (rising[-1] - rising[0]) / 1e9,
        "amplitude_v": 0.5 * (difference[inside].max() - difference[inside].min()),
        "slope_mv_per_ps": float(np.mean(slope)) * 1e-9,
        # average_power_mw takes a supply's sign, the opposite of a series source's
        "power_mw": average_power_mw(time, -current, vdd, rising[0], rising[-1]),
    }
