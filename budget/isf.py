import numpy as np

from measure import MeasureError
from measure.edges import fine_crossings


class KickError(MeasureError):
    pass


def kick_plan(count_main, count_complement, spacing, first):
    """(node, crossing index, phase in cycles) of every kick, the complement's kicks interleaved.

    The main node takes count_main phases evenly over a cycle and the complement count_complement,
    offset by half a main step so the two sets never share a phase.
    """
    if count_main < 4 or count_complement < 0 or spacing < 3:
        raise KickError("a plan needs four main kicks or more and three cycles between kicks")
    kicks = [("main", index / count_main) for index in range(count_main)]
    every = count_main // count_complement if count_complement else 0
    for index in range(count_complement):
        phase = index / count_complement + 0.5 / count_main
        kicks.insert(index * (every + 1) + every, ("complement", phase % 1.0))
    return [(node, first + index * spacing, phase) for index, (node, phase) in enumerate(kicks)]


def triangle(centres, charges, width):
    """PWL points of triangular current pulses, each of the given charge (C) and base width (s)."""
    points = [(0.0, 0.0)]
    for centre, charge in sorted(zip(centres, charges)):
        peak = 2 * charge / width
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise KickError("two kick pulses overlap")
    return points


def rising_zeros(time, differential, start):
    """Rising zero crossings after start, each read on the cubic through its neighbouring samples.

    A linear crossing on the 2 ps trap grid scatters by 10 to 20 fs from one cycle to the next, which
    is 2 to 5% of the largest step that a 0.5 fC kick gives the resized ring.
    """
    zeros = fine_crossings(time, differential, 0.0, "rising")
    return zeros[zeros > start]


def kick_times(plan, zeros, grid, offset):
    """Centre of every kick, placed at its phase within the measured cycle it falls in.

    Each centre is moved onto the output grid plus offset, so no pulse vertex lands on a grid point.
    """
    zeros = np.asarray(zeros, dtype=float)
    last = max(index for _, index, _ in plan)
    if last + 1 >= zeros.size:
        raise KickError(f"the kick-free run has {zeros.size} crossings, {last + 2} needed to place the kicks")
    times = []
    for _, index, phase in plan:
        at = zeros[index] + phase * (zeros[index + 1] - zeros[index])
        times.append(np.floor(at / grid) * grid + offset)
    return times


def largest_gap(phases):
    """Widest stretch of the cycle (in cycles) that holds no kick, across the wrap included."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if phases.size < 2:
        raise KickError("a gap needs two kick phases or more")
    return float(np.diff(np.append(phases, phases[0] + 1.0)).max())


def phase_shifts(free_zeros, kicked_zeros, plan, period):
    """Phase step of every kick (rad, positive for an earlier crossing) and its settling residue.

    Kick k sits after crossing plan[k][1] of the kick-free run. Its step is the shift of the crossing
    just before the next kick less the shift one cycle before this kick, since a kick near phase 0
    already moves the crossing it follows. The residue is the change of the shift over the last cycle
    before the next kick, which must be small when the kicks are far enough apart.
    """
    free_zeros = np.asarray(free_zeros, dtype=float)
    kicked_zeros = np.asarray(kicked_zeros, dtype=float)
    indices = [index for _, index, _ in plan]
    spacing = np.diff(indices)
    if len(plan) < 2 or (spacing < 3).any():
        raise KickError("the kicks must be three cycles apart or more")
    # the last kick is read as far on as the widest spacing, since its own gap may be a cycle short
    last = indices[-1] + int(spacing.max())
    if min(len(free_zeros), len(kicked_zeros)) <= last:
        raise KickError(f"the runs have {min(len(free_zeros), len(kicked_zeros))} crossings, {last + 1} needed")
    shift = kicked_zeros[:last + 1] - free_zeros[:last + 1]
    if abs(shift[indices[0] - 1]) > 1e-3 * period:
        raise KickError("the kicked run departs from the kick-free run before its first kick")
    steps, residues = [], []
    for number, index in enumerate(indices):
        after = (indices[number + 1] if number + 1 < len(indices) else last) - 1
        steps.append(-2 * np.pi * (shift[after] - shift[index - 1]) / period)
        residues.append(-2 * np.pi * (shift[after] - shift[after - 1]) / period)
    return np.array(steps), np.array(residues)


def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a periodic fit in phase (cycles) by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.size < 2 * harmonics + 1:
        raise KickError(f"{values.size} points cannot fix {harmonics} harmonics")
    if not np.isfinite(values).all():
        raise KickError("a phase step is not finite")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    return np.stack(columns, axis=1)


def evaluate(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(np.atleast_1d(phases), harmonics) @ np.asarray(coefficients)


def linearity(small, large, ratio):
    """Largest departure of the large kicks' steps from ratio times the small ones', as a share of
    the largest small step times the ratio."""
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    if small.shape != large.shape or small.size == 0:
        raise KickError("the linearity check needs the same kicks at both charges")
    scale = ratio * np.abs(small).max()
    if not scale > 0:
        raise KickError("the small kicks moved no crossing")
    return float(np.abs(large - ratio * small).max() / scale)
