import numpy as np

from measure import MeasureError
from measure.edges import crossings

SETTLED_CYCLES = 5   # cycles at the end of a run that give its own lock point


def normalised(errors, settled=SETTLED_CYCLES):
    """A phase-step response as a share of its own step: 1 at the first sample, 0 at the lock point
    that the last `settled` cycles hold."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < settled + 2:
        raise MeasureError(f"a step response needs more than {settled + 1} cycles, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a step response holds a value that is not a number")
    final = float(np.mean(errors[-settled:]))
    step = errors[0] - final
    if abs(step) < 1e-15 * max(1.0, abs(final)) or step == 0:
        raise MeasureError("the response has no step: its first sample sits at its lock point")
    return (errors - final) / step


def step_mismatch_pct(transistor, model, cycles=40, settled=SETTLED_CYCLES):
    """Largest difference of two phase-step responses over their first `cycles` reference cycles,
    each taken as a share of its own step (first sample less its own lock point), in percent.

    Both runs must have the cycles. The two are compared from their first pumped sample on, so
    each list starts there.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    for name, errors in (("transistor", transistor), ("model", model)):
        if errors.size < cycles:
            raise MeasureError(f"the {name} run has {errors.size} cycles, fewer than the {cycles} compared")
    a = normalised(transistor[:cycles], settled)
    b = normalised(model[:cycles], settled)
    if np.sign(transistor[0] - np.mean(transistor[cycles - settled:cycles])) != \
            np.sign(model[0] - np.mean(model[cycles - settled:cycles])):
        raise MeasureError("the model's step has the opposite sign to the transistor run's")
    return float(np.max(np.abs(a - b)) * 100)


def held_point_errors(errors, null):
    """Model sampler errors as the loop bench reads the transistor run's.

    The model counts from the sampling instant, and the bench from the point of the isolation
    stage's slope whose value was held. The sampler holds that point a fixed skew before its
    instant, and the held value is zero at the null, so the skew is the null.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not errors.size:
        raise MeasureError("no model errors to convert")
    if not (np.all(np.isfinite(errors)) and np.isfinite(null)):
        raise MeasureError("a model error or the sampler null is not a number")
    return errors - null


def ring_start(time, reference, ring_en, signal, level, settle=1e-9, span=2e-9):
    """Time from the reference edge that starts the ring to its first locking crossing at full swing.

    The edge is the last rising reference edge before ring_en rises. The ring leaves its forced
    state with a short first cycle, so the rising zero crossings of `signal` from `settle` to
    `settle + span` after ring_en are fitted with a line and carried back to the first crossing
    after the edge.
    """
    edges = crossings(time, reference, level, "rising")
    enabled = crossings(time, ring_en, level, "rising")
    if not enabled.size:
        raise MeasureError("ring_en never rises")
    before = edges[edges <= enabled[0]]
    if not before.size:
        raise MeasureError("no reference edge before ring_en rises")
    zeros = crossings(time, signal, 0.0, "rising")
    steady = zeros[(zeros >= enabled[0] + settle) & (zeros <= enabled[0] + settle + span)]
    if steady.size < 3:
        raise MeasureError(f"the ring crosses zero {steady.size} times at full swing after ring_en, three needed")
    period, first = np.polyfit(np.arange(steady.size), steady, 1)
    return float((first - before[-1]) % period)


def first_pumped(samples, time, pump_en, level, start):
    """Index of the first sample whose pump pulse, `start` after the sample, finds pump_en high."""
    samples = np.asarray(samples, dtype=float)
    time = np.asarray(time, dtype=float)
    pump_en = np.asarray(pump_en, dtype=float)
    if time.shape != pump_en.shape or time.size < 2 or not samples.size:
        raise MeasureError("pump_en and its time do not match, or there are no samples")
    if not (np.all(np.isfinite(pump_en)) and np.all(np.isfinite(samples)) and np.isfinite(start)):
        raise MeasureError("pump_en, a sample or the pulse start is not a number")
    pulses = samples + start
    if pulses[-1] > time[-1] or pulses[0] < time[0]:
        raise MeasureError("a pulse start lies outside the pump_en record")
    enabled = np.flatnonzero(np.interp(pulses, time, pump_en) > level)
    if not enabled.size:
        raise MeasureError("no sample's pulse finds pump_en high")
    return int(enabled[0])


def start_offset(errors, asked, tolerance, name="run"):
    """How far a run's first phase error lies from the step it asked for, in s.

    A settling figure from a smaller or larger step than the one it names is no settling figure,
    so an offset beyond `tolerance` either way fails with the error the run started at.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not errors.size:
        raise MeasureError(f"the {name} has no phase error to start from")
    if not (np.isfinite(errors[0]) and np.isfinite(asked) and np.isfinite(tolerance)) or tolerance <= 0:
        raise MeasureError(f"the {name}'s first error, the step it asked or the tolerance is not a number")
    offset = float(errors[0] - asked)
    if abs(offset) > tolerance:
        raise MeasureError(f"the {name} started {errors[0] * 1e12:.2f} ps after the crossing, {offset * 1e12:+.2f} ps "
                           f"from the {asked * 1e12:.0f} ps it asked, beyond {tolerance * 1e12:.0f} ps")
    return offset
