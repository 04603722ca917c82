import math
import re

import numpy as np

from measure import MeasureError

PRINTED = re.compile(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$")


def read_printed(text, names, parameters):
    """Instance parameters that ngspice printed one a line (@device[name] = value), as
    {device: {name: value}}. Every device and parameter asked for must be there exactly once."""
    wanted = {name.lower() for name in names}
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("@"):
            continue
        found = PRINTED.match(line)
        if not found:
            raise MeasureError(f"line {number}: cannot read {line.strip()!r}")
        device, parameter, value = found[1].lower(), found[2].lower(), found[3]
        if device not in wanted or parameter not in parameters:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {device} {parameter} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"line {number}: {device} {parameter} is not finite")
        own = values.setdefault(device, {})
        if parameter in own:
            raise MeasureError(f"line {number}: {device} {parameter} printed twice")
        own[parameter] = number_value
    missing = [name for name in wanted if set(values.get(name, {})) != set(parameters)]
    if missing:
        raise MeasureError(f"{len(missing)} devices lack a printed value, first {sorted(missing)[0]}")
    return values


def threshold_spread(devices, sigma_2fin):
    """Each device's delvtrand over its own sigma, sigma_2fin * sqrt(2 / nfin): count, distinct
    values, zeros, and mean and standard deviation of the normalised values."""
    if not devices:
        raise MeasureError("no devices")
    if not sigma_2fin > 0:
        raise MeasureError(f"sigma {sigma_2fin} is not positive")
    values, normalised = [], []
    for name, device in devices.items():
        nfin = device.get("nfin")
        shift = device.get("delvtrand")
        if nfin is None or shift is None or not nfin > 0:
            raise MeasureError(f"{name}: no delvtrand or nfin")
        values.append(shift)
        normalised.append(shift / (sigma_2fin * math.sqrt(2.0 / nfin)))
    normalised = np.array(normalised)
    return {
        "count": len(values),
        "distinct": len(set(values)),
        "zero": sum(value == 0 for value in values),
        "mean": float(np.mean(normalised)),
        "sigma": float(np.std(normalised, ddof=1)) if len(values) > 1 else 0.0,
    }
