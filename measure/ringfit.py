import numpy as np

from measure import MeasureError
from measure.edges import check_trace, crossings


def ring_waveform(time, ring_p, ring_n, start, harmonics=5):
    """Frequency and one-cycle shape of a running differential ring stage.

    The shape is a Fourier series in the ring phase, counted in cycles from a rising zero
    crossing of ring_p - ring_n: the difference takes the odd harmonics up to `harmonics`,
    the common mode its mean and the even ones.
    """
    time, ring_p = check_trace(time, ring_p)
    _, ring_n = check_trace(time, ring_n)
    if harmonics < 1:
        raise MeasureError("the fit needs at least the fundamental")
    keep = time >= start
    if keep.sum() < 20:
        raise MeasureError(f"fewer than 20 samples after {start:.4g} s")
    time, ring_p, ring_n = time[keep], ring_p[keep], ring_n[keep]
    difference = ring_p - ring_n
    common = 0.5 * (ring_p + ring_n)

    # FREQUENCY
    rising = crossings(time, difference, 0.0, "rising")
    if rising.size < 4:
        raise MeasureError(f"{rising.size} rising zero crossings after {start:.4g} s, 4 needed")
    periods = np.diff(rising)
    if periods.max() > 1.02 * periods.min():
        raise MeasureError(f"ring period moves from {periods.min():.4g} to {periods.max():.4g} s")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])

    # SHAPE OVER WHOLE CYCLES
    inside = (time >= rising[0]) & (time <= rising[-1])
    phase = frequency * (time[inside] - rising[0])
    odd = range(1, harmonics + 1, 2)
    even = range(2, harmonics + 1, 2)
    difference_fit = _fourier(phase, difference[inside], odd, constant=False)
    common_fit = _fourier(phase, common[inside], even, constant=True)
    return {"frequency": frequency, "t_zero": rising[-1], "difference": difference_fit,
            "common": common_fit, "amplitude": 0.5 * (difference.max() - difference.min())}


def _fourier(phase, values, orders, constant):
    columns, names = [], []
    if constant:
        columns.append(np.ones_like(phase))
        names.append((0, "c"))
    for order in orders:
        columns += [np.cos(2 * np.pi * order * phase), np.sin(2 * np.pi * order * phase)]
        names += [(order, "c"), (order, "s")]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    terms = {}
    for (order, kind), value in zip(names, solution):
        terms.setdefault(order, [0.0, 0.0])[0 if kind == "c" else 1] = float(value)
    return [(order, cosine, sine) for order, (cosine, sine) in sorted(terms.items())]


def evaluate(terms, phase):
    phase = np.asarray(phase, dtype=float)
    return sum(cosine * np.cos(2 * np.pi * order * phase) + sine * np.sin(2 * np.pi * order * phase)
               for order, cosine, sine in terms)


def slope_at_zero(terms, frequency):
    """d/dt of a difference series at phase 0, in V/s."""
    return 2 * np.pi * frequency * sum(order * sine for order, _, sine in terms)


def delay_after(events, reference_events, period):
    """Delay of each event after the latest reference event before it, folded into one period."""
    events = np.asarray(events, dtype=float)
    reference_events = np.asarray(reference_events, dtype=float)
    if not period > 0:
        raise MeasureError("period must be positive")
    if reference_events.size == 0:
        raise MeasureError("no reference event")
    events = events[events > reference_events[0]]
    if events.size == 0:
        raise MeasureError("no event after the first reference event")
    before = reference_events[np.searchsorted(reference_events, events, side="left") - 1]
    return np.mod(events - before, period)


# SETTLED FREQUENCY
SETTLE_TAUS = np.geomspace(0.1e-9, 2.0e-9, 60)
SETTLE_CYCLES = 6


def settled_frequency(time, difference, start, taus=SETTLE_TAUS):
    """The frequency a ring settles to, from its rising zero crossings after `start`.

    The crossings are fitted as z_k = a + k * T + c * exp(-(z_k - z_0) / tau) for each tau of the
    grid, linear in a, T and c, and the tau with the least residual is kept. The frequency is 1 / T;
    the window's plain average and the fitted excess at the window's start come with it.
    """
    time, difference = check_trace(time, difference)
    zeros = crossings(time, difference, 0.0, "rising")
    zeros = zeros[zeros >= start]
    if zeros.size < SETTLE_CYCLES + 1:
        raise MeasureError(f"{zeros.size} rising zero crossings after {start:.4g} s, {SETTLE_CYCLES + 1} needed")
    cycles = np.arange(zeros.size, dtype=float)
    offset = zeros - zeros[0]
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(cycles), cycles, np.exp(-offset / tau)])
        solution, *_ = np.linalg.lstsq(basis, zeros, rcond=None)
        residual = float(np.sum((basis @ solution - zeros) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, solution)
    residual, tau, (_, period, amount) = best
    if not period > 0:
        raise MeasureError("the fitted settled period is not positive")
    average = (zeros.size - 1) / (zeros[-1] - zeros[0])
    # the period runs T (1 - c / tau) at the window's start to first order
    excess = amount / (tau * period)
    return {"frequency": 1 / period, "average": average, "tau": float(tau), "excess": float(excess),
            "rms_s": float(np.sqrt(residual / zeros.size)), "cycles": int(zeros.size - 1)}
