#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from budget import estimate as budget  # noqa: E402
from model import fit as fitting  # noqa: E402
from model import loop_gain  # noqa: E402
from model.params import FitError, load, save  # noqa: E402

# Every number that the margin formula takes, in the order the bench prints them
FORMULA = (("slope_v_per_s", "slope"), ("gm_s", "gm"), ("pulse_s", "pulse"), ("kvco_hz_per_v", "kvco"),
           ("r_ohm", "r"), ("c1_f", "c1"), ("c2_f", "c2"), ("f_out_hz", "f_out"), ("t_ref_s", "t_ref"),
           ("start_s", "start"), ("delay_s", "delay"))


def processes():
    text = os.environ.get("BOXELDER_PROCESSES", str(fitting.PROCESSES))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"BOXELDER_PROCESSES = {text!r} is not a count of ngspice runs")
    return int(text)


def cost_lines(fit_steps, budget_steps, total_cpu, total_wall):
    """CPU and wall seconds of every step, then of the whole bench."""
    lines = []
    for prefix, steps in (("fit", fit_steps), ("budget", budget_steps)):
        for step, entry in steps.items():
            lines.append(f"cpu_s_{prefix}_{step} = {entry['cpu_s']:.1f}")
            lines.append(f"wall_s_{prefix}_{step} = {entry['wall_s']:.1f}")
    lines += [f"cpu_s = {total_cpu:.0f}", f"wall_s = {total_wall:.0f}"]
    return lines


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_lines(fit):
    numbers = loop_gain.numbers(fit)
    bandwidth, phase_margin = loop_gain.discrete_margin(numbers)
    continuous_bandwidth, continuous_margin = loop_gain.margin(numbers)
    lines = [f"pm_deg = {phase_margin:.2f}", f"bw_mhz = {bandwidth / 1e6:.3f}"]
    lines += [f"{name} = {numbers[key]:.6g}" for name, key in FORMULA]
    lines += [f"pm_continuous_deg = {continuous_margin:.2f}", f"bw_continuous_mhz = {continuous_bandwidth / 1e6:.3f}"]
    for code, (bandwidth, phase_margin) in enumerate(loop_gain.code_margins(fit)):
        lines += [f"bw_code{code}_mhz = {bandwidth / 1e6:.3f}", f"pm_code{code}_deg = {phase_margin:.2f}"]
    return lines


def fit_lines(fit):
    ring, sampler, pump, pfd = fit["ring"], fit["sampler"], fit["pump"], fit["pfd"]
    return [f"band_used = {ring['band_used']}",
            f"vctrl_v = {ring['vctrl']:.4f}",
            f"kvco_ghz_per_v = {ring['kvco'] / 1e9:.4f}",
            f"kvco_max_ghz_per_v = {ring['kvco_max'] / 1e9:.4f}",
            f"ring_amplitude_v = {ring['amplitude']:.4f}",
            f"temp_coefficient_ppm_per_k = {ring['temp_coefficient'] * 1e6:.1f}",
            f"sampler_slope_mv_per_ps = {sampler['slope'] * 1e-9:.3f}",
            f"sampler_null_ps = {sampler['null'] * 1e12:.2f}",
            f"sample_delay_ps = {sampler['delay'] * 1e12:.1f}",
            f"gm_us = {pump['gm'] * 1e6:.2f}",
            f"pulse_code = {pump['code']}",
            f"pulse_ps = {pump['pulse'][pump['code']] * 1e12:.1f}",
            f"pulse_start_ps = {pump['start'] * 1e12:.1f}",
            f"divider_delay_ps = {fit['divider']['delay'] * 1e12:.1f}",
            f"dead_zone_ps = {pfd['dead_zone'] * 1e12:.1f}",
            f"window_ps = {pfd['window'] * 1e12:.1f}",
            f"window_wide_ps = {pfd['window_wide'] * 1e12:.1f}",
            f"fll_ua = {fit['fll']['current'] * 1e6:.3f}",
            f"null_threshold_mv = {fit['null']['threshold'] * 1e3:.3f}",
            f"filter_leak_pa = {fit['filter']['leak'] * 1e12:.2f}",
            f"fit_cpu_s = {fit['cost']['cpu_s']:.0f}",
            f"fit_wall_s = {fit['cost']['wall_s']:.0f}"]


def gain_lines(fit):
    ring, sampler, pump = fit["ring"], fit["sampler"], fit["pump"]
    return [f"band_used = {ring['band_used']}",
            f"vctrl_v = {ring['vctrl']:.4f}",
            f"kvco_ghz_per_v = {ring['kvco'] / 1e9:.4f}",
            f"kvco_max_ghz_per_v = {ring['kvco_max'] / 1e9:.4f}",
            f"ring_amplitude_v = {ring['amplitude']:.4f}",
            f"sampler_slope_mv_per_ps = {sampler['slope'] * 1e-9:.3f}",
            f"sampler_null_ps = {sampler['null'] * 1e12:.2f}",
            f"gm_us = {pump['gm'] * 1e6:.2f}",
            f"pulse_code = {pump['code']}",
            f"pulse_ps = {pump['pulse'][pump['code']] * 1e12:.1f}",
            f"pulse_start_ps = {pump['start'] * 1e12:.1f}"]


# COMMITTED FIT
# The loop and logic benches run the model on model/fits/CORNER.json, which make model writes. The
# fit repeats to the last digit on the same netlist, so any difference beyond rounding means the
# committed fit is stale and the model those benches run is not the one these block runs give.
COMMITTED_FITS = ROOT / "model" / "fits"
UNCOMPARED = ("generated_by", "cost")
FIT_TOLERANCE = 1e-6


def fit_differences(fresh, committed, where="fit"):
    """Where two fits differ, as one line each; keys, list lengths and values all count."""
    if isinstance(fresh, dict) and isinstance(committed, dict):
        lines = []
        for key in sorted(set(fresh) | set(committed)):
            if where == "fit" and key in UNCOMPARED:
                continue
            if key not in fresh or key not in committed:
                lines.append(f"{where}.{key} is in only one of the fits")
            else:
                lines += fit_differences(fresh[key], committed[key], f"{where}.{key}")
        return lines
    if isinstance(fresh, list) and isinstance(committed, list):
        if len(fresh) != len(committed):
            return [f"{where} has {len(fresh)} entries against {len(committed)}"]
        lines = []
        for index, (a, b) in enumerate(zip(fresh, committed)):
            lines += fit_differences(a, b, f"{where}[{index}]")
        return lines
    numbers = all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (fresh, committed))
    if numbers:
        if abs(fresh - committed) <= FIT_TOLERANCE * max(abs(fresh), abs(committed)):
            return []
        return [f"{where} is {fresh!r} here against {committed!r} committed"]
    if type(fresh) is not type(committed) or fresh != committed:
        return [f"{where} is {fresh!r} here against {committed!r} committed"]
    return []


def committed_differences(fit):
    """The measured fit against the committed one of its corner; a missing or unreadable file fails."""
    return fit_differences(fit, load(COMMITTED_FITS / f"{fit['corner']}.json"))


def jitter_lines(env, fit, folder):
    """The budget's figures, or the reason it stopped.

    A budget that stops leaves rj_ps unprinted, which signoff counts as a row with no value, while the
    loop's figures of the same run still stand.
    """
    try:
        result = budget.estimate(env, fit, folder)
    except budget.BudgetRunError as error:
        reason = f"jitter budget stopped, rj_ps not measured: {error}"
        print(f"model bench: {reason}", file=sys.stderr)
        return [reason], {}
    for line in budget.notes(result):
        print(line, file=sys.stderr)
    print(f"phase noise table saved to {folder / 'phase_noise.txt'}", file=sys.stderr)
    return list(budget.lines(result)), result["steps"]


def main():
    parser = argparse.ArgumentParser()
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--fit", type=Path, help="print the figures of a saved fit instead of measuring one")
    source.add_argument("--loop-gain", action="store_true",
                        help="measure only what the loop gain takes and print its figures, with no fit saved and no rj_ps")
    args = parser.parse_args()
    started = time.monotonic()

    fit_steps, budget_steps = {}, {}
    if args.fit:
        fit = load(args.fit)
    else:
        env = fitting.environment()
        folder = Path(env["SIGNOFF_DIR"])
        slots = processes()
        budget.PROCESSES = slots
        if args.loop_gain:
            fit = fitting.measure_loop_gain(env, folder, processes=slots)
        else:
            fit = fitting.measure(env, folder, processes=slots)
            save(fit, folder / "fit.json")
            print(f"fit saved to {folder / 'fit.json'}", file=sys.stderr)
        fit_steps = {step: dict(entry) for step, entry in fitting.COSTS.items()}

    print(f"figures from the model fitted to schematic block runs at {fit['corner']} ({fit['generated_by']})")
    for line in loop_lines(fit):
        print(line)
    # The fit's costs go out before the budget runs, so a budget that stops still leaves them.
    for line in cost_lines(fit_steps, {}, children_cpu(), time.monotonic() - started)[:-2]:
        print(line)

    # The budget runs its own ring, sampler and pump decks at the corner on the fit just measured,
    # so a saved fit gives the margin alone and no rj_ps.
    if args.fit or args.loop_gain:
        print("rj_ps is not printed: the jitter budget runs only on a whole fit measured in the same run",
              file=sys.stderr)
    else:
        lines, budget_steps = jitter_lines(env, fit, folder)
        for line in lines:
            print(line)
    for line in gain_lines(fit) if args.loop_gain else fit_lines(fit):
        print(line)
    for line in cost_lines({}, budget_steps, children_cpu(), time.monotonic() - started):
        print(line)

    # make model sets BOXELDER_MODEL_REGENERATE, since it writes this run's fit over the committed one
    if not (args.fit or args.loop_gain):
        if os.environ.get("BOXELDER_MODEL_REGENERATE"):
            print("committed fit not compared: make model writes this run's fit to model/fits", file=sys.stderr)
        else:
            differences = committed_differences(fit)
            print(f"committed_fit_differences = {len(differences)}")
            if differences:
                for line in differences:
                    print(f"model bench: {line}", file=sys.stderr)
                raise FitError(f"model/fits/{fit['corner']}.json differs from the fit measured here: run make model")


if __name__ == "__main__":
    try:
        main()
    except (fitting.FitRunError, FitError, MeasureError, ValueError, fitting.loop_bench.BenchError,
            fitting.ring_bench.BenchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
