#!/usr/bin/env python3
import argparse
import copy
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402
from model import run as model_run  # noqa: E402

RESET_TESTBENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
SCENARIOS = ROOT / "model" / "tb" / "logic_tb.sv"
FITS = ROOT / "model" / "fits"
CORNERS = ("tt", "ss", "ff")

# A fit's band table is scaled so that its end band sits this far beyond the target at vmid.
OUT_OF_REACH = 0.1
# C2 warms or cools the ring by this much as acquisition starts, toward the middle of the range.
DRIFT_K = 40.0
RANGE_C = (-40.0, 125.0)
RAMP_RATE = 0.005  # K a reference cycle while locked

LOCK_END = ["lock_error", "frequency"]
HANDOVERS = 4


class BenchError(Exception):
    pass


# RESET TEST
def rtl_sources(folder):
    sources = sorted(Path(folder).glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {folder}")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed or not on PATH")
    return path


def parse_unknown(text):
    """Number of unknown output bits from the reset testbench's log."""
    values = re.findall(r"^unknown_bits\s+(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one unknown_bits line in the reset test's output, found {len(values)}")
    if not values[0].isdigit():
        raise BenchError(f"unknown_bits is not a count: {values[0]!r}")
    return int(values[0])


def run_reset_test(sources, folder):
    """Compiles and runs the reset testbench around the given sources; returns its log."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = Path(folder) / "reset_tb.vvp"
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources), str(RESET_TESTBENCH)],
        capture_output=True, text=True)
    if compile_run.returncode != 0 or not image.exists():
        raise BenchError("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)

    simulation = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (Path(folder) / "reset_tb.log").write_text(log)
    if simulation.returncode != 0:
        raise BenchError("vvp failed:\n" + log)
    if "$finish called" not in log:
        raise BenchError("the reset test did not reach its end:\n" + log)
    return log


# CASES AROUND THE MODEL
def vmid_frequency(fit, band):
    low, high = fit["ring"]["bands"][band]
    share = (fit["filter"]["vmid"] - fit["ring"]["v_low"]) / (fit["ring"]["v_high"] - fit["ring"]["v_low"])
    return low + (high - low) * share


def scaled(fit, factor):
    """A copy of the fit with every band and the measured tuning curve scaled in frequency."""
    copied = copy.deepcopy(fit)
    copied["ring"]["bands"] = [[low * factor, high * factor] for low, high in fit["ring"]["bands"]]
    copied["ring"]["tuning"] = [[v, f * factor] for v, f in fit["ring"]["tuning"]]
    copied["ring"]["kvco"] *= factor
    copied["ring"]["kvco_max"] *= factor
    copied["generated_by"] = f"benches/logic.py: {fit['corner']} fit with its bands scaled by {factor:.4f}"
    return copied


def cases(fit):
    """(name, fit, plusargs, checks) of every case on one corner's fit, in the order they run."""
    target = fit["n"] * fit["f_ref"]
    toward_middle = 1.0 if fit["temp"] < sum(RANGE_C) / 2 else -1.0
    ramp_from, ramp_to = (RANGE_C[1], RANGE_C[0]) if toward_middle < 0 else RANGE_C
    cold_checks = ["band", "lock", "handover"] + LOCK_END
    listed = [(f"cold_n{n}", fit, {"scenario": "cold", "divide": n}, cold_checks) for n in (14, 16, 19)]
    listed += [
        ("cal_fail_slow", scaled(fit, (1 - OUT_OF_REACH) * target / vmid_frequency(fit, 31)),
         {"scenario": "calibrate", "expect_band": 31}, ["cal_fail", "end_band", "still"]),
        ("cal_fail_fast", scaled(fit, (1 + OUT_OF_REACH) * target / vmid_frequency(fit, 0)),
         {"scenario": "calibrate", "expect_band": 0}, ["cal_fail", "end_band", "still"]),
        ("handover", fit, {"scenario": "handover"},
         [f"attempt_{k}" for k in range(HANDOVERS)] + ["handover", "locks"]),
        ("drift_out", fit, {"scenario": "drift", "temperature_end": fit["temp"] + toward_middle * DRIFT_K},
         ["limit", "relock", "band"] + LOCK_END),
        ("standby", fit, {"scenario": "standby"},
         ["lock", "detector_cleared", "vctrl_held", "relock", "no_preset", "codes_kept"] + LOCK_END),
        ("wake_at_null", fit, {"scenario": "null"}, ["lock", "at_null", "no_false_lock", "relock"] + LOCK_END),
        ("loss", fit, {"scenario": "loss"}, ["lock", "first_loss", "second_loss", "band"] + LOCK_END),
        ("ramp", fit, {"scenario": "ramp", "temperature": ramp_from, "temperature_end": ramp_to,
                       "ramp_rate": RAMP_RATE},
         ["band", "lock", "relock", "end_band"] + LOCK_END),
    ]
    return listed


def judge(name, result, expected):
    """Failed check names and the model's assertion count of one case; a missing check fails the bench."""
    names = [record["name"] for record in result["check"]]
    if names != expected:
        raise BenchError(f"case {name} printed checks {names}, expected {expected}")
    failed = []
    for record in result["check"]:
        if record.get("pass") not in (0, 1):
            raise BenchError(f"case {name}: check {record['name']} has no pass=0 or pass=1")
        if record["pass"] == 0:
            failed.append(record["name"])
    summary = result["summary"]
    if summary.get("checks_failed") != len(failed):
        raise BenchError(f"case {name}: the summary counts {summary.get('checks_failed')} failed checks, "
                         f"the output lists {len(failed)}")
    return failed, summary["failures"]


def limit_check(outcomes):
    """C2's limit against the slowest normal acquisition of the cold starts and handovers of one fit."""
    drift = next(check for check in outcomes["drift_out"]["check"] if check["name"] == "limit")
    slowest = 0
    for name, result in outcomes.items():
        for check in result["check"]:
            if name.startswith("cold_n") and check["name"] == "lock" or name == "handover" and check["name"] == "handover":
                slowest = max(slowest, check["acquire_cycles"])
    return drift["limit"] > slowest, drift["limit"], slowest


def load_fits(folder, corners):
    fits = {}
    for corner in corners:
        path = Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise BenchError(f"missing fit {path}")
        try:
            fits[corner] = params.load(path)
            model_run.check_loop(fits[corner])
        except (params.FitError, model_run.ModelError) as error:
            raise BenchError(f"fit {path}: {error}") from None
    return fits


def run_cases(fits, folder, only=None):
    """Runs every case on every fit; returns printed lines and the failure count."""
    lines = []
    failures = 0
    for corner, fit in fits.items():
        outcomes = {}
        for name, case_fit, plusargs, expected in cases(fit):
            if only and name not in only:
                continue
            plusargs = dict(plusargs, lock_point=fit["sampler"]["null"])
            where = Path(folder) / corner / name
            if case_fit is not fit:
                where.mkdir(parents=True, exist_ok=True)
                params.save(case_fit, where / "fit.json")
            try:
                result = model_run.run(case_fit, SCENARIOS, where, plusargs)
            except (model_run.ModelError, params.FitError) as error:
                raise BenchError(f"case {name} at {corner}: {error}") from None
            failed, assertions = judge(name, result, expected)
            outcomes[name] = result
            failures += len(failed) + assertions
            verdict = "pass" if not failed and not assertions else "FAIL"
            detail = f" (failed: {', '.join(failed)})" if failed else ""
            lines.append(f"case {name} {corner}: {verdict}{detail}, {len(expected)} checks, {assertions} assertions, "
                         f"{result['summary']['cycles']} cycles, {result['cpu_s']:.1f} CPU s")
            for check in result["check"]:
                values = " ".join(f"{key}={value}" for key, value in check.items() if key not in ("name", "pass"))
                lines.append(f"  {check['name']} {'pass' if check['pass'] else 'FAIL'} {values}")
            for report in result["report"]:
                values = " ".join(f"{key}={value}" for key, value in report.items() if key != "name")
                lines.append(f"  {report['name']}: {values}")
        if "drift_out" in outcomes and (only is None or {"cold_n14", "cold_n16", "cold_n19", "handover"} <= set(only)):
            longer, limit, slowest = limit_check(outcomes)
            failures += 0 if longer else 1
            lines.append(f"case limit_margin {corner}: {'pass' if longer else 'FAIL'}, acquisition limit {limit} "
                         f"cycles against the slowest normal acquisition of {slowest} cycles")
    return lines, failures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="logic bench: the Icarus reset test and the cases around the model")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the RTL sources")
    parser.add_argument("--sources", nargs="+", help="explicit source files in place of --rtl, reset test only")
    parser.add_argument("--fits", default=str(FITS), help="folder of the fits tt.json, ss.json and ff.json")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--only", nargs="+", help="run these cases alone (no failures figure is printed)")
    arguments = parser.parse_args()
    started = time.monotonic()

    try:
        sources = [Path(source) for source in arguments.sources] if arguments.sources else rtl_sources(arguments.rtl)
        for source in sources:
            if not source.is_file():
                raise BenchError(f"missing source {source}")
        folder = os.environ.get("SIGNOFF_DIR")
        scratch = None
        if not folder:
            scratch = tempfile.TemporaryDirectory(prefix="logic_")
            folder = scratch.name
        log = run_reset_test(sources, folder)
        for line in log.splitlines():
            if line.startswith("unknown output bit"):
                print(line)
        unknown = parse_unknown(log)
        print(f"reset_unknown = {unknown}")
        if arguments.sources:
            return

        fits = load_fits(arguments.fits, arguments.corners)
        print(f"cases from the model on the fits in {arguments.fits} ({', '.join(arguments.corners)})")
        lines, failures = run_cases(fits, Path(folder) / "model", arguments.only)
        for line in lines:
            print(line)
        if scratch:
            scratch.cleanup()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    if not arguments.only and arguments.corners == list(CORNERS):
        print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
