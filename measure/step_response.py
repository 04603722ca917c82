import numpy as np

from measure import MeasureError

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
