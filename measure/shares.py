import math

import numpy as np

from measure import MeasureError

# DEVICE GROUPS
# Each group names a subcircuit and the device-name prefixes it takes (None takes every device).
# A device of a listed subcircuit that no prefix takes falls into that subcircuit's "other
# devices" group, so a redesigned block still has every device drawn somewhere.
GROUPS = (
    ("d2c_buffer first stage", "d2c_buffer", ("nn1", "np1", "nln1", "nlp1")),
    ("d2c_buffer differential stage", "d2c_buffer", ("nn2", "np2", "nldn2", "nldp2", "nkn2", "nkp2")),
    ("d2c_buffer squaring stage", "d2c_buffer", ("nn3", "np3", "nkn3", "nkp3")),
    ("d2c_buffer drivers", "d2c_buffer", ("ndn", "ndp")),
    ("d2c_dummy", "d2c_dummy", None),
    ("ring_stage", "ring_stage", None),
    ("ring_vco", "ring_vco", None),
    ("bias", "bias", None),
)


def check_groups(groups):
    names = [name for name, _, _ in groups]
    if len(set(names)) != len(names):
        raise MeasureError("two device groups share a name")
    for name, subcircuit, prefixes in groups:
        if not subcircuit or prefixes is not None and not prefixes:
            raise MeasureError(f"group {name!r} names no subcircuit or an empty prefix list")
    whole = {subcircuit for _, subcircuit, prefixes in groups if prefixes is None}
    parted = {subcircuit for _, subcircuit, prefixes in groups if prefixes is not None}
    if whole & parted:
        raise MeasureError(f"{', '.join(sorted(whole & parted))} is taken whole and in parts")


def group_of(subcircuit, device, groups=GROUPS):
    """The group that a device of a subcircuit belongs to, or None outside every listed subcircuit."""
    check_groups(groups)
    subcircuit, device = subcircuit.lower(), device.lower()
    found = [name for name, owner, prefixes in groups
             if owner == subcircuit and (prefixes is None or device.startswith(tuple(prefixes)))]
    if len(found) > 1:
        raise MeasureError(f"{subcircuit} device {device} falls in {' and '.join(found)}")
    if found:
        return found[0]
    if any(owner == subcircuit for _, owner, _ in groups):
        return f"{subcircuit} other devices"
    return None


def members(devices, groups=GROUPS):
    """{group: [(subcircuit, device)]} over (subcircuit, device) pairs, in the order of groups, with
    any "other devices" group after them. A listed group that takes no device fails."""
    found = {name: [] for name, _, _ in groups}
    for subcircuit, device in devices:
        group = group_of(subcircuit, device, groups)
        if group is not None:
            found.setdefault(group, []).append((subcircuit.lower(), device.lower()))
    empty = [name for name, _, _ in groups if not found[name]]
    if empty:
        raise MeasureError(f"no device falls in {', '.join(empty)}")
    return found


def group_figures(samples):
    """Spacing sigma, worst spacing error and duty sigma over samples, each a dict with
    spacing_err_deg {pair: deg} and duty_pct {clock: %}."""
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} samples give no sigma")
    spacings = np.array([error for sample in samples for error in sample["spacing_err_deg"].values()], dtype=float)
    duties = np.array([duty for sample in samples for duty in sample["duty_pct"].values()], dtype=float)
    if not (np.isfinite(spacings).all() and np.isfinite(duties).all()):
        raise MeasureError("a spacing or duty figure is not finite")
    largest = spacings[np.argmax(np.abs(spacings))]
    return {"spacing_sigma_deg": float(np.std(spacings, ddof=1)), "worst_deg": float(largest),
            "duty_sigma_pct": float(np.std(duties, ddof=1)), "duty_min_pct": float(duties.min()),
            "duty_max_pct": float(duties.max())}


def shares_table(rows):
    """Markdown table of (group, device count, accepted samples, failed samples, figures or None)."""
    lines = ["| mismatch on | devices | samples | spacing sigma (deg) | worst (deg) | duty sigma (%) | duty range (%) |",
             "|---|---|---|---|---|---|---|"]
    for group, count, accepted, failed, figures in rows:
        if count <= 0:
            raise MeasureError(f"group {group!r} has no devices")
        if figures is None:
            cells = ["no figures"] * 4
        else:
            values = [figures[key] for key in ("spacing_sigma_deg", "worst_deg", "duty_sigma_pct", "duty_min_pct", "duty_max_pct")]
            if not all(isinstance(value, float) and math.isfinite(value) for value in values):
                raise MeasureError(f"group {group!r} has a figure that is not a finite number")
            cells = [f"{values[0]:.2f}", f"{values[1]:+.2f}", f"{values[2]:.2f}", f"{values[3]:.2f} to {values[4]:.2f}"]
        samples = f"{accepted}" + (f" ({failed} failed)" if failed else "")
        lines.append(f"| {group} | {count} | {samples} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
