"""Linear loop gain of the sampled loop from a fit (model/params.py).

The held sample is the ring's differential voltage at the reference edge, so the detector gives
slope / (2 pi f_out) volts per radian of ring phase. The pump turns it into a charge of gm times the
pulse width once a reference period, an average current of gm * pulse / T_ref per volt. The filter
is R in series with C1, with C2 across both. The sampling is taken as a delay of half a reference
period (the hold) plus the sampler's own delay and half the pulse, where the charge is centred.
"""
import numpy as np


def numbers(fit, kvco=None, r_spread=1.0, c_spread=1.0):
    t_ref = 1 / fit["f_ref"]
    pulse = fit["pump"]["pulse"][fit["pump"]["code"]]
    return {
        "slope": fit["sampler"]["slope"],
        "gm": fit["pump"]["gm"],
        "pulse": pulse,
        "kvco": fit["ring"]["kvco_max"] if kvco is None else kvco,
        "r": fit["filter"]["r"] * r_spread,
        "c1": fit["filter"]["c1"] * c_spread,
        "c2": fit["filter"]["c2"] * c_spread,
        "f_out": fit["n"] * fit["f_ref"],
        "t_ref": t_ref,
        "delay": t_ref / 2 + fit["sampler"]["delay"] + pulse / 2,
    }


def open_loop(f, p):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_series = p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    filter_z = (1 + s * p["r"] * p["c1"]) / (s * (p["c1"] + p["c2"]) * (1 + s * p["r"] * c_series))
    pump = p["gm"] * p["pulse"] / p["t_ref"]
    detector = p["slope"] / (2 * np.pi * p["f_out"])
    vco = 2 * np.pi * p["kvco"] / s
    return detector * pump * filter_z * vco * np.exp(-s * p["delay"])


def margin(p, low=1e4, high=1e9):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    if not abs(open_loop(low, p)) > 1 > abs(open_loop(high, p)):
        raise ValueError(f"no unity-gain crossing between {low:g} and {high:g} Hz")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, p)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + float(np.degrees(np.angle(open_loop(low, p))))


def transfer(f, p):
    """Closed-loop transfers of the output phase: from the sampled input (times N is not applied,
    since the sampler compares the ring itself) and from the ring's own phase noise."""
    loop = open_loop(f, p)
    return loop / (1 + loop), 1 / (1 + loop)
