#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.lock import sampler_phase_error  # noqa: E402
from measure.loop_figures import loop_figures, parse_arguments  # noqa: E402
from measure.waveform import read_table  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
# ring_en is high for the operating point, which converges far more readily on the balanced ring,
# and low between these times to set the start state
FORCE = (40e-12, 300e-12)
FIRST_EDGE = 2.0e-9          # nominal first reference edge, before the initial-error shift
CYCLES = 60                  # reference cycles after the first edge
INITIAL_ERROR = 40e-12       # sample taken this long after the locking zero crossing
PULSE_CODE = 3
TUNE_STEP = 20e-3            # vctrl step either side of the locked point for Kvco
# Trap stops with "timestep too small" at 3 ps and above (the kit's gate-current model, see
# doc/notes/kit-gate-current-step.md). A run that still stops at 2 ps is repeated at 1 ps.
MAX_STEP = "2p"
FALLBACK_STEP = "1p"

# probe points inside pll_core
SAMPLE_CLOCK = "v(xcore.xsamp0.refd)"
ISO_P = "v(xcore.xsamp0.isop)"
ISO_N = "v(xcore.xsamp0.ison)"


# The operating point does not converge from every guess. A run that fails there is repeated with the next.
RING_GUESS = " ".join(f"v(xcore.ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn")
# rshunt lets the operating point converge on nets that reach only off devices. Its leak off the two
# filter nodes is made up by the pump as a static phase offset, about 0.3 ps at 1e11 and 3 ps at 1e10, so
# the stronger shunt is only the last resort.
BIAS_GUESS = "v(xcore.xbias.core_n)=0.33 v(xcore.xbias.core_p)=0.35"
NODE_SETS = ((1e11, f".nodeset {BIAS_GUESS}"),
             (1e11, f".nodeset {BIAS_GUESS} {RING_GUESS}"),
             (1e10, f".nodeset {BIAS_GUESS} {RING_GUESS}"))
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|Transient op failed")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# DECK
CODE_PINS = ["band4", "band3", "band2", "band1", "band0", "divn4", "divn3", "divn2", "divn1", "divn0", "pulse2", "pulse1", "pulse0"]
ENABLE_PINS = ["pump_en", "fll_en", "iso", "preset"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def edge_driver(pin, points, vdd):
    """An enable that changes in the run: a PWL level through a kit inverter (so the level is inverted)."""
    pwl = " ".join(f"{t:.4g} {0 if high else vdd}" for t, high in points)
    return [f"vlvl_{pin} lvl_{pin} 0 PWL({pwl})", f"xdrv_{pin} 0 vdd_drv lvl_{pin} {pin} INVxp67_ASAP7_75t_R"]


def deck(env, *, band, n, pump_on, first_edge, stop, vctrl_preset=None, vctrl_forced=None, saves=(), measures=(),
         attempt=0, max_step=MAX_STEP):
    vdd = float(env["SIGNOFF_VDD"])
    rise = 25e-12
    levels = {f"band{i}": b for i, b in zip(range(4, -1, -1), bits(band, 5))}
    levels |= {f"divn{i}": b for i, b in zip(range(4, -1, -1), bits(n, 5))}
    levels |= {f"pulse{i}": b for i, b in zip(range(2, -1, -1), bits(PULSE_CODE, 3))}
    levels |= {"pump_en": int(pump_on and vctrl_forced is None), "fll_en": 0, "iso": int(vctrl_forced is not None), "preset": 0}

    def tie(pin):
        return "tie_hi" if levels[pin] else "tie_lo"

    lines = [f"* boxelder-quad loop at {env['SIGNOFF_CORNER']}",
             f'.include "{env["SIGNOFF_HEADER"]}"',
             f'.include "{env["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/analog/ring_vco.sp"',
             f'.include "{ROOT}/analog/pll_core.sp"',
             f".options method=trap rshunt={NODE_SETS[attempt][0]:.0e}",
             NODE_SETS[attempt][1],
             "",
             "* SUPPLIES",
             "vpll vdd_pll 0 {vdd}",
             "vdrv vdd_drv 0 {vdd}",
             "",
             "* REFERENCE",
             f"vref ref_src 0 PULSE(0 {{vdd}} {first_edge:.6g} {rise:.3g} {rise:.3g} {T_REF / 2 - rise:.6g} {T_REF:.6g})",
             "rref ref_src ref_pad 200",
             "",
             "* CODES AND ENABLES",
             "* static codes from kit tie cells, the two that change from kit inverters",
             "xtie_hi 0 vdd_drv tie_hi TIEHIx1_ASAP7_75t_R",
             "xtie_lo 0 vdd_drv tie_lo TIELOx1_ASAP7_75t_R",
             *edge_driver("ring_en", [(0, 1), (FORCE[0], 1), (FORCE[0] + 20e-12, 0), (FORCE[1], 0), (FORCE[1] + 20e-12, 1)], vdd),
             *edge_driver("div_rst", [(0, 1), (first_edge + 0.5e-9, 1), (first_edge + 0.5e-9 + 20e-12, 0)], vdd),
             "",
             "* PLL",
             "xcore vdd_pll 0 ref_pad " + " ".join(tie(pin) for pin in CODE_PINS[:10]),
             "+ " + " ".join(tie(pin) for pin in CODE_PINS[10:]) + " ring_en " + " ".join(tie(pin) for pin in ENABLE_PINS) + " div_rst",
             "+ ck0 ck90 ck180 ck270 vctrl div up dn outside outside_wide null_q pll_core",
             "",
             "* LANE INPUTS",
             ]
    for clock in ("ck0", "ck90", "ck180", "ck270"):
        for lane in range(4):
            lines.append(f"xlane_{clock}_{lane} 0 vdd_pll {clock} lane_{clock}_{lane} INVx4_ASAP7_75t_R")
    if vctrl_forced is not None:
        lines += ["", "* OPEN LOOP", f"vforce vctrl 0 {vctrl_forced:.6g}"]
    if vctrl_preset is not None:
        lines += ["", "* PRESET", f".ic v(vctrl)={vctrl_preset:.6g} v(xcore.xfilt.zero)={vctrl_preset:.6g}"]
    lines += ["", *measures, "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6g} 0 {max_step}"]
    if saves:
        lines.append("wrdata table.txt " + " ".join(saves))
    lines += ["let run_end = time[length(time) - 1]", "echo run_end = $&run_end", ".endc", ".end", ""]
    return "\n".join(lines)


RUNS_USED = {}


def run(env, name, stop, steps=(MAX_STEP,), **settings):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    for step in steps:
        for attempt in range(len(NODE_SETS)):
            (folder / "deck.sp").write_text(deck(env, stop=stop, attempt=attempt, max_step=step, **settings))
            log_path = folder / f"run_{step}_{attempt}.log"
            with open(log_path, "w") as stream:
                done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            log = log_path.read_text(errors="replace")
            if not OP_FAILED.search(log):
                break
        if "Timestep too small" not in log:
            break
    wall = time.monotonic() - started
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
        raise BenchError(f"ngspice failed in {folder}: see {log_path.name}")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < stop * 0.999:
        raise BenchError(f"the run in {folder} stopped before {stop * 1e9:.1f} ns")
    RUNS_USED[name] = (step, NODE_SETS[attempt][0])
    return folder, log, wall


# OPEN-LOOP TUNING
def frequency(env, band, vctrl, n, tag):
    half = float(env["SIGNOFF_VDD"]) / 2
    measures = [f".meas tran tper TRIG v(ck0) VAL={half:.4g} RISE=4 TARG v(ck0) VAL={half:.4g} RISE=12"]
    stop = 4.5e-9
    _, log, _ = run(env, f"tune_{tag}", stop, steps=(MAX_STEP, FALLBACK_STEP), band=band, n=n, pump_on=False,
                    first_edge=FIRST_EDGE, vctrl_forced=vctrl, measures=measures)
    found = re.search(r"(?m)^tper\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"no oscillation at band {band}, vctrl {vctrl:.3f} V")
    return 8 / float(found[1])


def choose_band(env, target, vdd, n):
    """Band and preset vctrl for the target frequency, as the band search would leave them."""
    low, high = 0.2, vdd - 0.2
    # The band current is 9 + code units and the ring frequency follows it roughly in proportion, so
    # one probe near the middle of the range gives the first guess without running the fast bands.
    probe = 8
    f_probe = frequency(env, probe, (low + high) / 2, n, f"b{probe}_mid")
    band = min(31, max(0, round((9 + probe) * target / f_probe - 9)))
    for _ in range(5):
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            f_low, f_high = pool.map(lambda v: frequency(env, band, v[1], n, f"b{band}_{v[0]}"), (("low", low), ("high", high)))
        if f_low <= target <= f_high:
            return band, low + (target - f_low) / (f_high - f_low) * (high - low)
        band += 1 if target > f_high else -1
        if not 0 <= band <= 31:
            break
    raise BenchError(f"no band reaches {target / 1e9:.3f} GHz within the control window")


# LOOP RUNS
SAVES = ["v(ref_pad)", SAMPLE_CLOCK, ISO_P, ISO_N, "v(xcore.ph0p)", "v(xcore.ph0n)", "v(ck0)", "v(vctrl)", "i(vpll)"]


def initial_shift(env, band, vctrl, n, vdd):
    """Reference delay that puts the first sample INITIAL_ERROR after the ring's locking zero crossing."""
    stop = FIRST_EDGE + 1e-9
    folder, _, _ = run(env, "phase", stop, steps=(MAX_STEP, FALLBACK_STEP), band=band, n=n, pump_on=False, first_edge=FIRST_EDGE,
                       vctrl_preset=vctrl, saves=SAVES)
    table = read_table(folder / "table.txt")
    time_axis = table.column("time")
    samples = crossings(time_axis, table.column(SAMPLE_CLOCK), vdd / 2, "rising")
    zeros = crossings(time_axis, table.column(ISO_P) - table.column(ISO_N), 0.0, "rising")
    if not samples.size or not zeros[zeros < samples[0]].size:
        raise BenchError("the phase run shows no sample after a ring zero crossing")
    return (zeros[zeros < samples[0]][-1] + INITIAL_ERROR - samples[0]) % (1 / (n * F_REF))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=int(os.environ.get("BOXELDER_N", 16)))
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("BOXELDER_CYCLES", CYCLES)),
                        help="reference cycles of the closed-loop run; the loop rows need 60 or more")
    args = parser.parse_args()
    if not 14 <= args.n <= 19:
        raise BenchError(f"N = {args.n} is outside 14 to 19")
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    # PRESET
    band, vctrl = choose_band(env, args.n * F_REF, vdd, args.n)
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vctrl:.4f}")
    first_edge = FIRST_EDGE + initial_shift(env, band, vctrl, args.n, vdd)

    # CLOSED LOOP
    stop = first_edge + args.cycles * T_REF + 0.2e-9
    folder, _, loop_wall = run(env, "loop", stop, steps=(MAX_STEP, FALLBACK_STEP), band=band, n=args.n, pump_on=True, first_edge=first_edge,
                               vctrl_preset=vctrl, saves=SAVES)
    table = read_table(folder / "table.txt")
    time_axis = table.column("time")
    samples, errors = sampler_phase_error(time_axis, table.column(SAMPLE_CLOCK), vdd / 2,
                                          table.column(ISO_P) - table.column(ISO_N), "rising")
    print(f"initial_err_ps = {errors[0] * 1e12:.2f}")

    # OSCILLATOR GAIN AT THE LOCKED POINT
    locked = float(table.column("v(vctrl)")[time_axis >= time_axis[-1] - 20 * T_REF].mean())
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        f_minus, f_plus = pool.map(lambda v: frequency(env, band, v[1], args.n, v[0]),
                                   (("kvco_minus", locked - TUNE_STEP), ("kvco_plus", locked + TUNE_STEP)))
    kvco = (f_plus - f_minus) / (2 * TUNE_STEP)

    # FIGURES
    options = [str(folder / "table.txt"), "--n", str(args.n), "--f-ref", str(F_REF), "--kvco", str(kvco),
               "--vdd", str(vdd), "--ref", "v(ref_pad)", "--clock", "v(ck0)", "--ring-p", ISO_P, "--ring-n", ISO_N,
               "--vctrl", "v(vctrl)", "--supply", "i(vpll)", "--sample-clock", SAMPLE_CLOCK, "--cycles", "20"]
    figures = loop_figures(parse_arguments(options))
    print(f"lock_err_ps = {figures['lock_err_ps']:.3f}")
    print(f"count_err = {figures['count_err']}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"edge_spur_dbc = {figures['edge_spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_locked = {locked:.4f}")
    step, shunt = RUNS_USED["loop"]
    print(f"loop_max_step_ps = {float(step.rstrip('p')):g}")
    print(f"loop_rshunt_ohm = {shunt:.0e}")
    print(f"loop_cycles = {args.cycles}")
    print(f"sim_time_ns = {stop * 1e9:.1f}")
    print(f"loop_wall_s = {loop_wall:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
