"""Runs the real-number model on a fit: include file, Icarus compile, vvp run and a strict parse."""
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402

MODEL = ROOT / "model"
RTL = ROOT / "rtl"
BLOCKS = ("curves.sv", "bias.sv", "ring_vco.sv", "sampler.sv", "gm_pump.sv", "null_comparator.sv", "divider.sv",
          "dz_pfd.sv", "fll_pump.sv", "loop_filter.sv", "pll_model.sv")
INCLUDE = "fit.svh"
COVERAGE = 0.99  # share of a quarter period the sampler's curve must reach on each side


class ModelError(Exception):
    pass


# INCLUDE FILE
def real(value):
    return f"{float(value):.17e}"


def scalar(name, value):
    return f"  localparam real {name} = {real(value)};"


def array(name, values):
    return f"  real {name} [0:{len(values) - 1}] = '{{{', '.join(real(v) for v in values)}}};"


def check_loop(fit):
    """What the model needs beyond the schema: tables it can interpolate, and a loop of the right sign."""
    quarter = 0.25 / (fit["n"] * fit["f_ref"])
    for key in ("ring.tuning", "sampler.transfer", "pump.transfer"):
        block, name = key.split(".")
        table = fit[block][name]
        if len(table) < 2:
            raise ModelError(f"fit.{key} needs two points or more")
    if not 0 <= fit["ring"]["band_used"] <= 31:
        raise ModelError("fit.ring.band_used is not a band code")
    if not 0 <= fit["pump"]["code"] <= 7:
        raise ModelError("fit.pump.code is not a pulse-width code")
    if not fit["ring"]["v_high"] > fit["ring"]["v_low"]:
        raise ModelError("fit.ring.v_high must lie above v_low")
    errors = [row[0] for row in fit["sampler"]["transfer"]]
    if errors[0] > -COVERAGE * quarter or errors[-1] < COVERAGE * quarter:
        raise ModelError(f"fit.sampler.transfer spans {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps, "
                         f"less than a quarter period ({quarter * 1e12:.1f} ps) each side")
    # The pump's charge into vctrl falls as the held sample rises: an early ring lowers vctrl.
    for key, xs_ys, sense in (("ring.tuning", fit["ring"]["tuning"], 1), ("sampler.transfer", fit["sampler"]["transfer"], 1),
                              ("pump.transfer", fit["pump"]["transfer"], -1)):
        xs, ys = zip(*xs_ys)
        centre = 0.5 * (xs[0] + xs[-1]) if key == "ring.tuning" else 0.0
        below = max((i for i, x in enumerate(xs) if x <= centre), default=0)
        above = min(below + 1, len(xs) - 1)
        if not sense * (ys[above] - ys[below]) > 0:
            way = "rise" if sense > 0 else "fall"
            raise ModelError(f"fit.{key} does not {way} through {centre:g}: the loop would have the wrong sign")
    widths = fit["pump"]["pulse"]
    if any(w <= 0 for w in widths) or any(b <= a for a, b in zip(widths, widths[1:])):
        raise ModelError("fit.pump.pulse must be positive and rise with the code")
    for key, value in (("filter.r", fit["filter"]["r"]), ("filter.c1", fit["filter"]["c1"]),
                       ("filter.c2", fit["filter"]["c2"]), ("f_ref", fit["f_ref"]), ("n", fit["n"])):
        if value <= 0:
            raise ModelError(f"fit.{key} must be positive")


def include_text(fit):
    ring, sampler, pump, loop = fit["ring"], fit["sampler"], fit["pump"], fit["filter"]
    lines = ["`timescale 1s / 1fs",
             f"// fit at {fit['corner']}, written by model/run.py",
             "package fit;",
             scalar("F_REF", fit["f_ref"]),
             f"  localparam int N = {fit['n']};",
             scalar("TEMP", fit["temp"]),
             scalar("VDD", fit["vdd"]),
             "",
             scalar("RING_V_LOW", ring["v_low"]),
             scalar("RING_V_HIGH", ring["v_high"]),
             f"  localparam int RING_BAND_USED = {ring['band_used']};",
             scalar("RING_KVCO", ring["kvco"]),
             scalar("RING_AMPLITUDE", ring["amplitude"]),
             scalar("RING_TEMP_COEFFICIENT", ring["temp_coefficient"]),
             array("RING_BAND_LOW", [pair[0] for pair in ring["bands"]]),
             array("RING_BAND_HIGH", [pair[1] for pair in ring["bands"]]),
             f"  localparam int TUNING_POINTS = {len(ring['tuning'])};",
             array("TUNING_V", [row[0] for row in ring["tuning"]]),
             array("TUNING_F", [row[1] for row in ring["tuning"]]),
             "",
             scalar("SAMPLER_DELAY", sampler["delay"]),
             scalar("SAMPLER_SLOPE", sampler["slope"]),
             scalar("SAMPLER_NULL", sampler["null"]),
             f"  localparam int SAMPLER_POINTS = {len(sampler['transfer'])};",
             array("SAMPLER_ERROR", [row[0] for row in sampler["transfer"]]),
             array("SAMPLER_HELD", [row[1] for row in sampler["transfer"]]),
             "",
             scalar("PUMP_GM", pump["gm"]),
             f"  localparam int PUMP_CODE = {pump['code']};",
             array("PUMP_PULSE", pump["pulse"]),
             f"  localparam int PUMP_POINTS = {len(pump['transfer'])};",
             array("PUMP_HELD", [row[0] for row in pump["transfer"]]),
             array("PUMP_CHARGE", [row[1] for row in pump["transfer"]]),
             "",
             scalar("FILTER_R", loop["r"]),
             scalar("FILTER_C1", loop["c1"]),
             scalar("FILTER_C2", loop["c2"]),
             scalar("FILTER_LEAK", loop["leak"]),
             scalar("FILTER_VMID", loop["vmid"]),
             "",
             scalar("DIVIDER_DELAY", fit["divider"]["delay"]),
             scalar("PFD_DEAD_ZONE", fit["pfd"]["dead_zone"]),
             scalar("PFD_WINDOW", fit["pfd"]["window"]),
             scalar("PFD_WINDOW_WIDE", fit["pfd"]["window_wide"]),
             scalar("PFD_OFFSET", fit["pfd"]["offset"]),
             scalar("FLL_CURRENT", fit["fll"]["current"]),
             scalar("NULL_THRESHOLD", fit["null"]["threshold"]),
             "endpackage",
             ""]
    return "\n".join(lines)


def write_include(fit, folder):
    path = Path(folder) / INCLUDE
    path.write_text(include_text(fit))
    return path


# OUTPUT
# Every printed line is TAG key=value ...; name is the only key whose value is a word.
TAGS = ("setting", "cycle", "assertion", "summary", "limit", "check", "report")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1fs\)$")
PAIR = re.compile(r"^([a-z_0-9]+)=(\S+)$")
WORD = re.compile(r"^[a-z_][a-z_0-9]*$")


def parse_value(key, text, line):
    if key == "name":
        if not WORD.match(text):
            raise ModelError(f"bad name in model output: {line!r}")
        return text
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"unparsed value {text!r} in model output: {line!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"non-finite {key} in model output: {line!r}")
    return int(value) if re.fullmatch(r"-?\d+", text) else value


def parse(text):
    """Settings, cycles, assertions and the summary of a model run; any other line fails."""
    result = {"setting": {}, "cycle": [], "assertion": [], "check": [], "report": [], "summary": None}
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if finished:
            raise ModelError(f"model output after $finish: {line!r}")
        if FINISH.match(line):
            finished = True
            continue
        words = line.split()
        if words[0] not in TAGS or len(words) < 2:
            raise ModelError(f"unparsed line in model output: {line!r}")
        record = {}
        for word in words[1:]:
            pair = PAIR.match(word)
            if not pair or pair[1] in record:
                raise ModelError(f"unparsed line in model output: {line!r}")
            record[pair[1]] = parse_value(pair[1], pair[2], line)
        tag = words[0]
        if tag == "limit":
            raise ModelError(f"the model run stopped at its limit of {record.get('cycles')} reference cycles "
                             "before the scenario ended")
        if tag == "setting":
            result["setting"].update(record)
        elif tag == "summary":
            if result["summary"] is not None:
                raise ModelError("two summary lines in model output")
            result["summary"] = record
        else:
            result[tag].append(record)
    if not finished:
        raise ModelError("the model run did not reach $finish")
    summary = result["summary"]
    if summary is None or "failures" not in summary:
        raise ModelError("no summary line with failures in model output")
    if summary["failures"] != len(result["assertion"]):
        raise ModelError(f"summary counts {summary['failures']} failures, the output lists {len(result['assertion'])}")
    indices = [record.get("index") for record in result["cycle"]]
    if indices != list(range(len(indices))):
        raise ModelError("cycle lines are not numbered 0, 1, 2 and so on")
    return result


# RUN
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed or not on PATH")
    return path


def sources(model=MODEL, rtl=RTL):
    rtl_files = sorted(Path(rtl).glob("*.sv"))
    if not rtl_files:
        raise ModelError(f"no RTL in {rtl}")
    blocks = [Path(model) / name for name in BLOCKS]
    missing = [str(path) for path in blocks if not path.is_file()]
    if missing:
        raise ModelError(f"missing model sources: {', '.join(missing)}")
    return blocks + rtl_files


def run(fit, testbench, folder, plusargs=None, model=MODEL, rtl=RTL):
    """Compiles the model, pll_ctrl and `testbench` on `fit` (a dict or a path) and runs it in `folder`.

    Returns the parsed output with the log and the CPU seconds of the run.
    """
    fit = params.load(fit) if isinstance(fit, (str, Path)) else params.check(fit)
    check_loop(fit)
    testbench = Path(testbench)
    if not testbench.is_file():
        raise ModelError(f"no testbench {testbench}")
    # vvp runs inside the folder, so the image is named by its absolute path
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    include = write_include(fit, folder)
    image = folder / f"{testbench.stem}.vvp"

    command = [tool("iverilog"), "-g2012", "-s", testbench.stem, "-o", str(image), str(include),
               *map(str, sources(model, rtl)), str(testbench)]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed on {testbench.name}:\n{built.stdout}{built.stderr}")
    if built.stdout.strip() or built.stderr.strip():
        raise ModelError(f"iverilog warned on {testbench.name}:\n{built.stdout}{built.stderr}")

    arguments = [f"+{key}={value:.17g}" if isinstance(value, float) else f"+{key}={value}"
                 for key, value in (plusargs or {}).items()]
    started = _cpu()
    simulated = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True,
                               cwd=folder)
    cpu = _cpu() - started
    log = simulated.stdout + simulated.stderr
    (folder / "run.log").write_text(log)
    if simulated.returncode != 0:
        raise ModelError(f"vvp exited with {simulated.returncode}:\n{log}")
    result = parse(log)
    result["log"] = log
    result["cpu_s"] = cpu
    return result


def _cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="run the real-number model on a fit")
    parser.add_argument("fit", help="fit JSON (model/params.py)")
    parser.add_argument("testbench", help="scenario testbench, for example model/tb/step_tb.sv")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--plusarg", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()
    plusargs = {}
    for item in args.plusarg:
        name, _, value = item.partition("=")
        plusargs[name] = value
    try:
        result = run(args.fit, args.testbench, args.folder, plusargs)
    except (ModelError, params.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    print(json.dumps({key: value for key, value in result.items() if key != "log"}, indent=1))


if __name__ == "__main__":
    main()
