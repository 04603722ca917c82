#!/usr/bin/env python3
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, waveform  # noqa: E402
from measure.oscillation import ring_figures  # noqa: E402
from measure.tuning import kvco_figures, middle_window, preset_point, tuning_figures  # noqa: E402

BANDS = 32
WINDOW_MARGIN = 0.2          # control window is 0.2 V to vdd - 0.2 V
TARGET_GHZ = 4.0
KVCO_STEP = 0.02             # vctrl either side of the preset point
KVCO_POINTS = 9              # even steps over the middle 80% of the window at the preset band
FORCE = (40e-12, 300e-12)    # ring_en low between these times
SETTLE = 1.1e-9              # edges before this are not used
STOP = 2.4e-9
MAX_STEPS = ("2p", "1p")     # a run that trap stops with "timestep too small" is repeated at 1 ps
WORKERS = int(os.environ.get("RING_WORKERS", "2"))

# The operating point of the loaded ring does not converge at every band from one starting guess
# (the failures all name the bias core). A run that fails there is repeated with the next guess.
RING_GUESS = " ".join(f"v(ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn")
NODE_SETS = (".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35",
             "",
             f".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35 {RING_GUESS}",
             f".nodeset {RING_GUESS}")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    netlist = Path(env["SIGNOFF_NETLIST"])
    if not netlist.is_file() or ".subckt ring_stage" not in netlist.read_text().lower():
        raise BenchError(f"{netlist} holds no ring_stage")
    return env


# DECK
def deck(env, band, vctrl, node_set, max_step):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* ring_vco at {env['SIGNOFF_CORNER']}, band {band}, vctrl {vctrl:.4f} V",
             f'.include "{env["SIGNOFF_HEADER"]}"',
             f'.include "{env["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/analog/ring_vco.sp"',
             "* The shunt (1 Gohm on every node) lets the operating point converge at -40 C.",
             ".options method=trap rshunt=1e9",
             node_set,
             "",
             "* SUPPLY",
             "vdd vdd 0 {vdd}",
             "vring vdd vdd_ring 0",
             "",
             "* BIAS",
             "xbias vdd 0 ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias",
             "Npump ib_pump ib_pump 0 0 nmos_slvt l=20n nfin=2",
             "Nfll ib_fll ib_fll 0 0 nmos_slvt l=20n nfin=2",
             "",
             "* CODES AND ENABLE"]
    for bit in range(5):
        level = 0 if (band >> bit) & 1 else vdd
        lines += [f"vlvl{bit} lvl{bit} 0 {level}", f"xdrv{bit} 0 vdd lvl{bit} band{bit} INVx1_ASAP7_75t_R"]
    # ring_en starts high so the operating point is the balanced ring, which converges; the
    # forced state with eight buffer latches near balance does not. The pulse then sets the start.
    low, high = FORCE
    lines += [f"vlvl_en lvl_en 0 pwl(0 0 {low - 20e-12:.4g} 0 {low:.4g} {vdd} {high - 20e-12:.4g} {vdd} {high:.4g} 0)",
              "xdrv_en 0 vdd lvl_en ring_en INVx1_ASAP7_75t_R",
              f"vctrl vctrl 0 {vctrl:.6f}",
              "",
              "* REFERENCE",
              "vref_src ref_src 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)",
              "xref 0 vdd ref_src ref INVx2_ASAP7_75t_R",
              "",
              "* RING",
              "xvco vdd_ring 0 band4 band3 band2 band1 band0 vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco",
              "",
              "* SAMPLERS"]
    for stage in range(4):
        lines.append(f"xsamp{stage} vdd 0 ref ph{stage}p ph{stage}n ib_samp{stage} hold{stage}p hold{stage}n sampler")
    lines += ["", "* BUFFERS",
              "* The lane inverters behind each buffer are left out: with them the ring frequency moved",
              "* by 0.002% at band 18 while each run took 2.4 times as long. benches/ring_osc.sp keeps them."]
    for stage in range(4):
        lines += [f"xbuf{stage}a vdd 0 ph{stage}p ph{stage}n ck{stage}a vbn_buf d2c_buffer",
                  f"xbuf{stage}b vdd 0 ph{stage}n ph{stage}p ck{stage}b vbn_buf d2c_buffer",
                  f"cline{stage}a ck{stage}a 0 {{2f*wire}}",
                  f"cline{stage}b ck{stage}b 0 {{2f*wire}}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {STOP:.4g} 0 {max_step}",
              "wrdata ring.txt v(ph0p) v(ph0n) i(vring)",
              "let run_end = time[length(time) - 1]",
              "echo run_end = $&run_end",
              ".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def simulate(env, band, vctrl, tag):
    folder = Path(env["SIGNOFF_DIR"]) / f"ring_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    tries = 0
    for node_set in NODE_SETS:
        for max_step in MAX_STEPS:
            tries += 1
            (folder / "deck.sp").write_text(deck(env, band, vctrl, node_set, max_step))
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            log = done.stdout + done.stderr
            (folder / "run.log").write_text(log)
            if "operating point could not be simulated" in log or "timestep too small" not in log.lower():
                break
        if "operating point could not be simulated" not in log:
            break
    if done.returncode != 0 or re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small)", log):
        raise BenchError(f"ngspice failed in {folder}: see run.log")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < STOP * 0.999:
        raise BenchError(f"the run in {folder} stopped before {STOP * 1e9:.1f} ns")
    return oscillation(folder / "ring.txt", band, vctrl, float(env["SIGNOFF_VDD"])), time.monotonic() - started, tries


def oscillation(path, band, vctrl, vdd):
    table = waveform.read_table(path)
    try:
        return ring_figures(*table.columns("time", "v(ph0p)", "v(ph0n)", "i(vring)"), vdd, SETTLE)
    except MeasureError as error:
        raise BenchError(f"band {band}, vctrl {vctrl:.3f} V: {error}") from None


def run_all(env, jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: simulate(env, *job), jobs))


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    bottom, top = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    started = time.monotonic()

    # BAND SWEEP
    jobs = [(band, vctrl, f"b{band}_{name}") for band in range(BANDS) for vctrl, name in ((bottom, "low"), (top, "high"))]
    results = run_all(env, jobs)
    table = {}
    for (band, vctrl, _), (figures, _, _) in zip(jobs, results):
        table.setdefault(band, {})[vctrl] = figures["f_ghz"]
    rows = [(band, table[band][bottom], table[band][top]) for band in range(BANDS)]
    print(f"{'band':>4} {'f_low_ghz':>10} {'f_high_ghz':>10} {'fine_pct':>8}", file=sys.stderr)
    for band, low, high in rows:
        print(f"{band:4d} {low:10.4f} {high:10.4f} {100 * (high - low) / low:8.2f}", file=sys.stderr)

    # PRESET POINT AND GAIN
    band, share = preset_point(rows, TARGET_GHZ)
    vctrl = bottom + share * (top - bottom)
    start, stop = middle_window(bottom, top)
    sweep = list(np.linspace(start, stop, KVCO_POINTS))
    jobs = [(band, vctrl, "preset"), (band, vctrl - KVCO_STEP, "kvco_low"), (band, vctrl + KVCO_STEP, "kvco_high")]
    jobs += [(band, level, f"sweep{index}") for index, level in enumerate(sweep)]
    gain_results = run_all(env, jobs)
    preset, minus, plus = (figures for figures, _, _ in gain_results[:3])
    curve = [(level, figures["f_ghz"]) for level, (figures, _, _) in zip(sweep, gain_results[3:])]
    gain = kvco_figures(curve, bottom, top)
    print(f"{'vctrl':>7} {'f_ghz':>8}", file=sys.stderr)
    for level, f_ghz in curve:
        print(f"{level:7.4f} {f_ghz:8.4f}", file=sys.stderr)

    figures = tuning_figures(rows, low_ghz=3.5, high_ghz=4.75)
    for name in ("uncovered_mhz", "f_low_ghz", "f_high_ghz", "overlap_min"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {(plus['f_ghz'] - minus['f_ghz']) / (2 * KVCO_STEP):.4g}")
    for name in ("kvco_min", "kvco_mean", "kvco_max"):
        print(f"{name} = {gain[name]:.4g}")
    print(f"kvco_spread_pct = {gain['kvco_spread_pct']:.3g}")
    print(f"amp0_v = {preset['amplitude_v']:.4f}")
    print(f"slope0_mv_per_ps = {preset['slope_mv_per_ps']:.4g}")
    print(f"ring_mw = {preset['power_mw']:.4f}")
    print(f"ring_max_mw = {max(figures['power_mw'] for figures, _, _ in results):.4f}")
    print(f"band0_low_ghz = {rows[0][1]:.4f}")
    print(f"band31_high_ghz = {rows[-1][2]:.4f}")
    every = results + gain_results
    print(f"run_s = {np.mean([wall for _, wall, _ in every]):.1f}")
    print(f"repeated_runs = {sum(tries > 1 for _, _, tries in every)}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
