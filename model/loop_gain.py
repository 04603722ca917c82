"""Linear loop gain of the sampled loop from a fit (model/params.py).

The held sample is the ring's differential voltage at the reference edge, so the detector gives
slope / (2 pi f_out) volts per radian of ring phase. The pump turns it into a charge of gm times the
pulse width once a reference period, an average current of gm * pulse / T_ref per volt. The filter
is R in series with C1, with C2 across both.

The pump draws its charge in one short pulse, not over the whole period, so the continuous loop
takes the delay from the sampling instant to the pulse's centre and no hold term. The exact
sampled loop (discrete_margin) adds what the continuous one leaves out, the aliased images of the
loop gain, and is the margin that the model bench reports.
"""
import numpy as np


def numbers(fit, kvco=None, r_spread=1.0, c_spread=1.0, code=None):
    """Every number of the loop gain from one fit, at the fit's pulse-width code unless `code` is given."""
    t_ref = 1 / fit["f_ref"]
    pulses = fit["pump"]["pulse"]
    code = fit["pump"]["code"] if code is None else code
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(pulses):
        raise ValueError(f"pulse-width code {code!r} is not one of the fit's {len(pulses)} codes")
    pulse = pulses[code]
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
        "start": fit["pump"]["start"],
        "delay": fit["pump"]["start"] + pulse / 2,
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


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series, for the few states here."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 30):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discrete_loop(p):
    """The sampled loop from one held sample to the next, exactly for a rectangular pump pulse.

    States are the C1 voltage, vctrl and the ring phase in radians. The sample at t_k sets a current
    that flows for the pulse width from p["start"] after it. Returns the state transition over one
    reference period, the state that one radian of sampled error adds, and the output row.
    """
    r, c1, c2 = p["r"], p["c1"], p["c2"]
    a = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                  [1 / (r * c2), -1 / (r * c2), 0.0],
                  [0.0, 2 * np.pi * p["kvco"], 0.0]])
    b = np.array([0.0, 1 / c2, 0.0])
    period = p["t_ref"]
    start, width = p["start"], p["pulse"]
    if not 0 <= start and start + width <= period:
        raise ValueError("the pump pulse must lie inside one reference period after its sample")
    # time scaled to the period keeps the augmented matrix well conditioned
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a * period
    augmented[:3, 3] = b * period

    def integral(t):
        return _expm(augmented * (t / period))[:3, 3]

    transition = _expm(a * period)
    pumped = integral(period - start) - integral(period - start - width)
    per_radian = p["gm"] * p["slope"] / (2 * np.pi * p["f_out"])
    return transition, pumped * per_radian, np.array([0.0, 0.0, 1.0])


def discrete_open_loop(f, p):
    transition, pumped, output = discrete_loop(p)
    values = []
    for frequency in np.atleast_1d(np.asarray(f, dtype=float)):
        z = np.exp(2j * np.pi * frequency * p["t_ref"])
        values.append(output @ np.linalg.solve(z * np.eye(3) - transition, pumped))
    return np.array(values)


def discrete_margin(p, low=1e4, high=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop on the unit circle."""
    high = 0.5 / p["t_ref"] if high is None else high
    gain = lambda frequency: abs(discrete_open_loop(frequency, p)[0])  # noqa: E731
    if not gain(low) > 1 > gain(high):
        raise ValueError(f"no unity-gain crossing of the sampled loop between {low:g} and {high:g} Hz")
    for _ in range(100):
        middle = np.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + float(np.degrees(np.angle(discrete_open_loop(low, p)[0])))


def code_margins(fit):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled loop at every pulse-width code."""
    return [discrete_margin(numbers(fit, code=code)) for code in range(len(fit["pump"]["pulse"]))]
