"""Fitted block parameters of one corner, the model's only input.

A fit is a JSON object in SI units (s, Hz, V, A, S, F, ohm, C). Every key below must be present and
finite; load() fails on a missing, extra or non-numeric entry rather than guessing a default.
"""
import json
import math
from pathlib import Path

# KEYS OF A FIT
# generated_by names the script, corner and time of the run that made the fit.
# ring.bands holds [f at v_low, f at v_high] for every band code 0..31, measured at the codes in
# ring.bands_measured and interpolated between them. ring.tuning is the measured curve [vctrl, f]
# of band_used near N times f_ref, and ring.vctrl the preset point on it. ring.kvco is the slope at
# the preset and ring.kvco_max the largest slope between neighbouring points within kvco_reach
# volts of it, the part of the window that the loop's swing and the relock droop use.
# ring.temp_coefficient is the fractional frequency change per kelvin at fixed band and vctrl.
# sampler.delay is the sampling instant after the reference edge at the core's input.
# sampler.transfer is the held differential voltage against the sampling instant's time after the
# nearest rising zero crossing of the isolation stage's output, [error_s, held_v], over a whole
# ring period. sampler.null is the error at which the held value crosses zero, sampler.slope the
# held value's slope there (V/s).
# pump.transfer is the charge of one pulse at the default code into the filter against the held
# voltage, [held_v, charge_c], wired as in pll_core (a positive held value lowers vctrl). pump.gm is
# the charge per held volt near zero over the pulse width, pump.pulse lists the pulse width of every
# code and pump.start the pulse's start after the sampling instant.
# filter.leak is the current into vctrl while iso holds it (positive raises vctrl).
# divider.delay is the divider output edge after the ring's rising zero crossing, within one period.
# pfd.offset is the div delay after ref at the centre of the dead zone; dead_zone, window and
# window_wide are half-widths about it. cost holds the fit's own wall and CPU seconds.
SCHEMA = {
    "generated_by": str,
    "corner": str, "vdd": float, "temp": float, "r_spread": float, "c_spread": float, "wire": float,
    "f_ref": float, "n": int,
    "ring": {"v_low": float, "v_high": float, "bands": list, "bands_measured": list, "band_used": int,
             "vctrl": float, "tuning": list, "kvco": float, "kvco_max": float, "kvco_reach": float,
             "amplitude": float, "temp_coefficient": float},
    "sampler": {"delay": float, "slope": float, "null": float, "transfer": list},
    "pump": {"gm": float, "code": int, "pulse": list, "transfer": list, "start": float},
    "filter": {"r": float, "c1": float, "c2": float, "leak": float, "vmid": float},
    "divider": {"delay": float},
    "pfd": {"dead_zone": float, "window": float, "window_wide": float, "offset": float},
    "fll": {"current": float},
    "null": {"threshold": float},
    "cost": {"wall_s": float, "cpu_s": float},
}


class FitError(Exception):
    pass


def _check(value, shape, where):
    if isinstance(shape, dict):
        if not isinstance(value, dict):
            raise FitError(f"{where} is not an object")
        missing = sorted(set(shape) - set(value))
        extra = sorted(set(value) - set(shape))
        if missing or extra:
            raise FitError(f"{where}: missing {missing}, unknown {extra}")
        for key, inner in shape.items():
            _check(value[key], inner, f"{where}.{key}")
    elif shape is str:
        if not isinstance(value, str):
            raise FitError(f"{where} is not a string")
    elif shape is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise FitError(f"{where} is not an integer")
    elif shape is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{where} is not a finite number")
    elif shape is list:
        if not isinstance(value, list) or not value:
            raise FitError(f"{where} is not a non-empty list")
        for index, item in enumerate(value):
            items = item if isinstance(item, list) else [item]
            for number in items:
                _check(number, float, f"{where}[{index}]")


def check(fit):
    _check(fit, SCHEMA, "fit")
    if len(fit["ring"]["bands"]) != 32 or any(len(pair) != 2 for pair in fit["ring"]["bands"]):
        raise FitError("fit.ring.bands must hold 32 pairs [f at v_low, f at v_high]")
    measured = fit["ring"]["bands_measured"]
    if any(isinstance(code, float) or not 0 <= code <= 31 for code in measured) or measured != sorted(set(measured)):
        raise FitError("fit.ring.bands_measured must list band codes 0..31 in rising order")
    if not 0 <= fit["ring"]["band_used"] <= 31 or not 0 <= fit["pump"]["code"] <= 7:
        raise FitError("fit.ring.band_used or fit.pump.code is out of range")
    if len(fit["pump"]["pulse"]) != 8:
        raise FitError("fit.pump.pulse must hold the width of all 8 codes")
    for key in ("ring.tuning", "sampler.transfer", "pump.transfer"):
        block, name = key.split(".")
        table = fit[block][name]
        if any(not isinstance(row, list) or len(row) != 2 for row in table):
            raise FitError(f"fit.{key} must hold [x, y] pairs")
        xs = [row[0] for row in table]
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise FitError(f"fit.{key} must rise strictly in its first column")
    return fit


def load(path):
    path = Path(path)
    try:
        fit = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from error
    return check(fit)


def save(fit, path):
    check(fit)
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")
