#!/usr/bin/env python3
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, waveform  # noqa: E402
from measure.oscillation import ring_figures  # noqa: E402
from measure.tuning import kvco_figures, middle_window, next_vctrl, preset_point, tuning_figures  # noqa: E402

BANDS = 32
WINDOW_MARGIN = 0.2          # control window is 0.2 V to vdd - 0.2 V
TARGET_GHZ = 4.0
KVCO_POINTS = 9              # even steps over the middle 80% of the window at the preset band
FORCE = (40e-12, 80e-12)    # ring_en low between these times
SETTLE = 0.9e-9              # edges before this are not used
STOP = 1.9e-9
LONG_RUN = (1.1e-9, 3.0e-9)  # settle and stop of the end bands, which may run near 1.7 GHz
# The ring runs fast for the first few ns after the kick from its balanced state, by 0.2 to 0.7% in
# the short window. The preset runs wait until that has settled to about 0.01%.
PRESET_RUN = (4.0e-9, 5.0e-9)
PRESET_TOLERANCE_GHZ = 0.001
PRESET_TRIES = 3
LOW_GHZ, HIGH_GHZ = 3.5, 4.75
CURRENT_SHIFT = 0.12         # ring current either side of nominal that the bands must still cover
SHIFT_TOLERANCE = 0.003      # accepted error of the drawn current ratio
SHIFT_GUESS = 0.011          # threshold shift on the input mirror for 12%, a first guess (V)
SHIFT_TRIES = 5
CURRENT_BAND = 8
MAX_STRIDE = 4               # widest step between bands run at the shifted currents
FREQUENCY_EXPONENT = 0.7     # ring frequency against ring current, 0.63 to 0.75 over the corners
RING_REFERENCE_OHM = 675     # Rring_ref in bias.sp, before r_spread
MAX_STEPS = ("3p", "2p", "1p")  # a run that trap stops with "timestep too small" is repeated at a finer step
WORKERS = int(os.environ.get("BOXELDER_PROCESSES", "2"))  # ngspice runs at once

# The operating point of the loaded ring does not converge at every band from one starting guess
# (the failures all name the bias core). A run that fails there is repeated with the next guess.
RING_GUESS = " ".join(f"v(ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn")
NODE_SETS = (".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35",
             "",
             f".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35 {RING_GUESS}",
             f".nodeset {RING_GUESS}")

# Source stepping finds the balanced point in 200 to 450 iterations, where dynamic gmin stepping
# takes about 950, a fifth of a 1.9 ns band run (ff). The two points agree within 0.2 mV on every
# node and to six digits in the ring's bias. The plain Newton attempt before it is left out
# (noopiter), because it failed on every run at every corner and cost 100 iterations. Where source
# stepping fails, the node sets above follow with gmin stepping, and the later runs then go
# straight to them.
SOURCE_STEPPING = ".options gminsteps=0 noopiter"
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|Transient op failed")
STEPPING = {"failed": False}

# COST
COST = {}                    # kind of run: [runs, CPU seconds, simulated seconds, solver iterations]
RUN_CPU = threading.local()  # CPU seconds of the ngspice runs each thread has started
COST_LOCK = threading.Lock()


class BenchError(Exception):
    pass


class TooFewCycles(BenchError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_R_SPREAD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    netlist = Path(env["SIGNOFF_NETLIST"])
    if not netlist.is_file() or ".subckt ring_stage" not in netlist.read_text().lower():
        raise BenchError(f"{netlist} holds no ring_stage")
    return env


def own_temperature(corner, temp, limits=ROOT / "signoff" / "boxelder.limits.toml"):
    """Whether temp is the temperature that the corner table pairs with corner."""
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(limits.read_text()).get("corner", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"no corner table: {error}") from None
    if corner not in corners:
        raise BenchError(f"corner {corner} is not in {limits.name}")
    return abs(float(corners[corner]["temp"]) - temp) < 0.5


# DECK
def shifted_ring(folder, shift):
    """A copy of ring_vco whose input mirror carries a threshold shift, which moves every band
    current by the same ratio while the product netlist stays as it is."""
    text = (ROOT / "analog" / "ring_vco.sp").read_text()
    pattern = re.compile(r"^(Nib ib ib vss vss \S+ l=\S+ nfin=\d+)", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError("ring_vco.sp holds no single input mirror line Nib")
    path = folder / "ring_vco_shifted.sp"
    path.write_text(pattern.sub(lambda match: f"{match[1]} delvtrand={shift:.6g}", text))
    return path


def deck(env, band, vctrl, node_set, max_step, ring_path=None, analysis="tran", stop=STOP):
    vdd = float(env["SIGNOFF_VDD"])
    ring_path = ring_path or ROOT / "analog" / "ring_vco.sp"
    lines = [f"* ring_vco at {env['SIGNOFF_CORNER']}, band {band}, vctrl {vctrl:.4f} V",
             f'.include "{env["SIGNOFF_HEADER"]}"',
             f'.include "{env["SIGNOFF_NETLIST"]}"',
             f'.include "{ring_path}"',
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
    if analysis == "op":
        # the ring supply current and the ring reference's drop in the balanced state
        lines += ["", ".control", "set num_threads=1", "op",
                  "let ring_current = i(vring)",
                  "let reference_drop = v(xbias.ring_ref_g)",
                  "echo ring_current = $&ring_current",
                  "echo reference_drop = $&reference_drop",
                  "let run_end = 1",
                  "echo run_end = $&run_end",
                  "rusage totiter",
                  ".endc", ".end", ""]
        return "\n".join(lines)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              # only the written vectors are kept, which saves 4 to 6% of a run
              "save v(ph0p) v(ph0n) i(vring)",
              f"tran 1p {stop:.4g} 0 {max_step}",
              "wrdata ring.txt v(ph0p) v(ph0n) i(vring)",
              "let run_end = time[length(time) - 1]",
              "echo run_end = $&run_end",
              "rusage totiter",
              ".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def simulate(env, band, vctrl, tag, shift=0.0, analysis="tran", long_run=False, preset=False):
    settle, stop = PRESET_RUN if preset else LONG_RUN if long_run else (SETTLE, STOP)
    folder = Path(env["SIGNOFF_DIR"]) / f"ring_{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    ring_path = shifted_ring(folder, shift) if shift else None
    started = time.monotonic()
    tries = 0
    stepping = () if STEPPING["failed"] else (f"{NODE_SETS[0]}\n{SOURCE_STEPPING}",)
    for node_set in stepping + NODE_SETS:
        for max_step in MAX_STEPS:
            tries += 1
            (folder / "deck.sp").write_text(deck(env, band, vctrl, node_set, max_step, ring_path, analysis, stop))
            code = ngspice(folder, tag, 0.0 if analysis == "op" else stop)
            log = (folder / "run.log").read_text(errors="replace")
            if OP_FAILED.search(log) or "timestep too small" not in log.lower():
                break
        if not OP_FAILED.search(log):
            break
        if SOURCE_STEPPING in node_set:
            STEPPING["failed"] = True
    if code != 0 or re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small)", log):
        raise BenchError(f"ngspice failed in {folder}: see run.log")
    end = re.search(r"run_end = (\S+)", log)
    if analysis == "op":
        values = dict(re.findall(r"(?m)^(ring_current|reference_drop) = (\S+)", log))
        if not end or set(values) != {"ring_current", "reference_drop"}:
            raise BenchError(f"the operating point in {folder} printed no ring current")
        return {name: float(value) for name, value in values.items()}, time.monotonic() - started, tries
    if not end or float(end[1]) < stop * 0.999:
        raise BenchError(f"the run in {folder} stopped before {stop * 1e9:.1f} ns")
    try:
        figures = oscillation(folder / "ring.txt", band, vctrl, float(env["SIGNOFF_VDD"]), settle)
        if preset:
            # the same run read as a short run, for the sweep it is compared with
            early = oscillation(folder / "ring.txt", band, vctrl, float(env["SIGNOFF_VDD"]), SETTLE, STOP)
            figures["f_short_ghz"] = early["f_ghz"]
    except TooFewCycles:
        # a band below about 3 GHz gives under three cycles in the short window
        if long_run or preset:
            raise
        figures, _, more = simulate(env, band, vctrl, tag, shift, analysis, long_run=True)
        tries += more
    return figures, time.monotonic() - started, tries


def ngspice(folder, tag, stop):
    """One ngspice run, its CPU seconds counted under the kind of run that tag names."""
    with open(folder / "run.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    kind = re.match(r"[a-z]+", tag)[0]
    iterations = re.findall(r"(?m)^Total iterations = (\d+)", (folder / "run.log").read_text(errors="replace"))
    cpu = usage.ru_utime + usage.ru_stime
    RUN_CPU.cpu = getattr(RUN_CPU, "cpu", 0.0) + cpu
    with COST_LOCK:
        spent = COST.setdefault(kind, [0, 0.0, 0.0, 0])
        spent[0] += 1
        spent[1] += cpu
        spent[2] += stop
        spent[3] += int(iterations[-1]) if iterations else 0
    return os.waitstatus_to_exitcode(status)


def oscillation(path, band, vctrl, vdd, settle=SETTLE, stop=None):
    table = waveform.read_table(path)
    columns = table.columns("time", "v(ph0p)", "v(ph0n)", "i(vring)")
    if stop is not None:
        keep = columns[0] <= stop
        columns = [column[keep] for column in columns]
    try:
        return ring_figures(*columns, vdd, settle)
    except MeasureError as error:
        if "rising crossings" in str(error):
            raise TooFewCycles(f"band {band}, vctrl {vctrl:.3f} V: {error}") from None
        raise BenchError(f"band {band}, vctrl {vctrl:.3f} V: {error}") from None


def run_all(env, jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: simulate(env, *job), jobs))


# BANDS
def band_table(env, window, bands, shift, tag, runs, cache=None, stride=1, bracket=True):
    """Both window ends of the given bands, extended until the lowest band run lies wholly below
    LOW_GHZ (or is band 0) and the highest wholly above HIGH_GHZ (or is the top band), so no band
    left out could reach the range. Without bracket the sweep stops as soon as its ends cover
    LOW_GHZ and HIGH_GHZ, which serves coverage alone. With a stride above 1 only every stride-th
    band is run, and the bands between two of them are filled in where their windows leave a gap
    inside the range. The rows hold the bands run at both ends."""
    bottom, top = window
    table = {}
    first = min(bands)
    wanted = {band for band in bands if (band - first) % stride == 0}
    while True:
        for band in wanted - table.keys():
            if cache and band in cache:
                table[band] = dict(cache[band])
        jobs = [(band, vctrl, f"{tag}_b{band}_{name}", shift) for band in sorted(wanted)
                for vctrl, name in ends_to_run(band, table, wanted, window)]
        if jobs:
            results = run_all(env, jobs)
            runs.extend(results)
            for (band, vctrl, _, _), (figures, _, _) in zip(jobs, results):
                table.setdefault(band, {})[vctrl] = figures
            lowest, highest = min(table), max(table)
            wanted = set(table) | {band for band in range(lowest, highest + 1) if (band - first) % stride == 0}
            below, above = table[lowest], table[highest]
            if bracket:
                extend_below = top in below and below[top]["f_ghz"] >= LOW_GHZ
                extend_above = bottom in above and above[bottom]["f_ghz"] <= HIGH_GHZ
            else:
                extend_below = bottom in below and below[bottom]["f_ghz"] > LOW_GHZ
                extend_above = top in above and above[top]["f_ghz"] < HIGH_GHZ
            if lowest > 0 and extend_below:
                wanted.add(max(lowest - stride, 0))
            if highest < BANDS - 1 and extend_above:
                wanted.add(min(highest + stride, BANDS - 1))
            continue
        if stride == 1:
            break
        try:
            tuning_figures(complete_rows(table, window), low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ)
            more = gap_bands(table_rows(table, window))
        except MeasureError:
            more = set(range(min(table), max(table) + 1))
        if more <= table.keys():
            break
        wanted |= more
    for end in window:
        runs_at_end = [(band, table[band][end]["f_ghz"]) for band in sorted(table) if end in table[band]]
        for (band_a, f_a), (band_b, f_b) in zip(runs_at_end, runs_at_end[1:]):
            if not f_b > f_a:
                raise BenchError(f"{tag}: band {band_b} does not reach above band {band_a}, the sweep cannot stop early")
    return complete_rows(table, window), table


def ends_to_run(band, table, wanted, window):
    """Window ends still to run for band. A band below or above every other band of the sweep runs
    only the end that faces the range, and its other end only if that one reaches the range."""
    bottom, top = window
    known = table.get(band, {})
    if not known:
        others = (set(table) | set(wanted)) - {band}
        if others and band < min(others):
            return [(top, "high")]
        if others and band > max(others):
            return [(bottom, "low")]
        return [(bottom, "low"), (top, "high")]
    if top in known and bottom not in known and known[top]["f_ghz"] >= LOW_GHZ:
        return [(bottom, "low")]
    if bottom in known and top not in known and known[bottom]["f_ghz"] <= HIGH_GHZ:
        return [(top, "high")]
    return []


def table_rows(table, window):
    """(band, f_bottom_ghz, f_top_ghz) of every band run, None for an end not run."""
    return [(band, *(table[band][end]["f_ghz"] if end in table[band] else None for end in window))
            for band in sorted(table)]


def complete_rows(table, window):
    return [row for row in table_rows(table, window) if None not in row]


def gap_bands(rows):
    """Bands left out between two run bands whose windows leave a gap inside the range. An end
    that was not run is None."""
    missing = set()
    for (band_a, _, top_a), (band_b, bottom_b, _) in zip(rows, rows[1:]):
        if band_b - band_a < 2 or top_a is None or bottom_b is None:
            continue
        if top_a < bottom_b and top_a < HIGH_GHZ and bottom_b > LOW_GHZ:
            missing |= set(range(band_a + 1, band_b))
    return missing


def band_stride(rows):
    """Largest step between bands, up to MAX_STRIDE, at which the window of every band of rows that
    reaches the range still meets the window of the band that step above it."""
    windows = {band: (low, high) for band, low, high in rows}
    reaching = [band for band, low, high in rows if high >= LOW_GHZ and low <= HIGH_GHZ]
    stride = 1
    for step in range(2, MAX_STRIDE + 1):
        pairs = [(band, band + step) for band in reaching if band + step in windows]
        if not pairs or any(windows[low][1] < windows[high][0] for low, high in pairs):
            break
        stride = step
    return stride


def predicted_bands(rows, ratio):
    """Bands whose window, moved as frequency moves with ring current (about its 0.7 power),
    meets the range, with 1% to spare either way."""
    scale = ratio ** FREQUENCY_EXPONENT
    return [band for band, low, high in rows
            if high * scale * 1.01 >= LOW_GHZ and low * scale * 0.99 <= HIGH_GHZ]


def print_rows(title, rows):
    print(title, file=sys.stderr)
    print(f"{'band':>4} {'f_low_ghz':>10} {'f_high_ghz':>10} {'fine_pct':>8}", file=sys.stderr)
    for band, low, high in rows:
        cells = [f"{value:10.4f}" if value else f"{'-':>10}" for value in (low, high)]
        fine = f"{100 * (high - low) / low:8.2f}" if low and high else f"{'-':>8}"
        print(f"{band:4d} {cells[0]} {cells[1]} {fine}", file=sys.stderr)


# PRESET
def local_slope(curve, vctrl):
    """Slope in GHz/V of the sweep between the two points around vctrl, or the nearest two."""
    points = sorted(curve)
    index = int(np.clip(np.searchsorted([level for level, _ in points], vctrl), 1, len(points) - 1))
    (v_a, f_a), (v_b, f_b) = points[index - 1], points[index]
    return (f_b - f_a) / (v_b - v_a)


def find_preset(env, band, curve, bottom, top, runs):
    """vctrl that gives TARGET_GHZ at band once the start has settled. The first guess comes from
    the sweep's short runs, and each next step takes the sweep's local slope."""
    vctrl = next_vctrl(curve, TARGET_GHZ, bottom, top)
    best = None
    for attempt in range(PRESET_TRIES):
        result = simulate(env, band, vctrl, f"preset{attempt}", preset=True)
        runs.append(result)
        figures = result[0]
        error = figures["f_ghz"] - TARGET_GHZ
        if best is None or abs(error) < abs(best[1]["f_ghz"] - TARGET_GHZ):
            best = (vctrl, figures)
        if abs(error) <= PRESET_TOLERANCE_GHZ:
            break
        slope = local_slope(curve, vctrl)
        if not slope > 0:
            raise BenchError(f"band {band} does not rise with vctrl near {vctrl:.4f} V")
        vctrl = min(max(vctrl - error / slope, bottom), top)
    return best


# CURRENT SHIFT
def ring_current(env, vctrl, shift, tag, runs):
    result = simulate(env, CURRENT_BAND, vctrl, tag, shift, "op")
    runs.append(result)
    return result[0]


def find_shift(env, vctrl, nominal, ratio, tag, runs):
    """Threshold shift on the input mirror that scales the ring current by ratio, by secant steps."""
    points = [(0.0, 1.0)]
    shift = SHIFT_GUESS if ratio < 1 else -SHIFT_GUESS
    for attempt in range(SHIFT_TRIES):
        measured = ring_current(env, vctrl, shift, f"{tag}_{attempt}", runs)["ring_current"] / nominal
        points.append((shift, measured))
        if abs(measured - ratio) <= SHIFT_TOLERANCE:
            return shift, measured
        (shift_a, ratio_a), (shift_b, ratio_b) = points[-2], points[-1]
        if ratio_b == ratio_a:
            break
        shift = shift_b + (ratio - ratio_b) * (shift_b - shift_a) / (ratio_b - ratio_a)
    raise BenchError(f"no threshold shift within {SHIFT_TRIES} steps gives {ratio:.2f} of the ring current ({points})")


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    bottom, top = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    started = time.monotonic()
    runs = []

    # RING CURRENT
    middle = 0.5 * (bottom + top)
    nominal_op = ring_current(env, middle, 0.0, "current_nominal", runs)
    nominal = nominal_op["ring_current"]

    # BAND SWEEP, NOMINAL CURRENT
    # The ends of the whole reach (band 0 at the bottom of the window, the top band at its top)
    # always run. The bands between are guessed from them, taking frequency as a power of the
    # band current, and the guess is extended until the range is bracketed.
    jobs = [(0, bottom, "nominal_b0_low", 0.0, "tran", True), (BANDS - 1, top, f"nominal_b{BANDS - 1}_high", 0.0, "tran", True)]
    results = run_all(env, jobs)
    runs.extend(results)
    low_0, high_31 = (figures["f_ghz"] for figures, _, _ in results)
    exponent = np.log(high_31 / low_0) / np.log((8 + BANDS - 1) / 8)
    guess = [band for band in range(BANDS)
             if low_0 * ((8 + band) / 8) ** exponent * 1.15 >= LOW_GHZ
             and low_0 * ((8 + band) / 8) ** exponent <= HIGH_GHZ]
    rows, nominal_table = band_table(env, (bottom, top), guess or [0], 0.0, "nominal", runs)
    print_rows("nominal ring current", table_rows(nominal_table, (bottom, top)))
    figures = tuning_figures(rows, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ)

    # The range rows also bind at the other temperature ends, where only the band sweep runs. The
    # shifted currents, the gain and the preset are figures of the corner's own temperature.
    if not own_temperature(env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])):
        for name in ("uncovered_mhz", "f_low_ghz", "f_high_ghz", "overlap_min"):
            print(f"{name} = {figures[name]:.6g}")
        print(f"ring_ma = {1e3 * nominal:.4f}")
        print_cost(low_0, high_31, runs, started)
        return
    shifts = {}
    for name, ratio in (("minus", 1 - CURRENT_SHIFT), ("plus", 1 + CURRENT_SHIFT)):
        shifts[name] = find_shift(env, middle, nominal, ratio, f"current_{name}", runs)

    # BAND SWEEP, SHIFTED CURRENT
    # Only coverage is asked here, so bands are skipped as far as the nominal windows allow and
    # no band is run beyond those that cover the ends of the range. f_low and f_high are then
    # those of the bands run.
    shifted = {}
    stride = band_stride(rows)
    for name, (shift, ratio) in shifts.items():
        start = predicted_bands(rows, ratio) or [rows[0][0]]
        shifted_rows, shifted_table = band_table(env, (bottom, top), start, shift, name, runs, stride=stride, bracket=False)
        print_rows(f"ring current x {ratio:.4f}", table_rows(shifted_table, (bottom, top)))
        shifted[name] = tuning_figures(shifted_rows, low_ghz=LOW_GHZ, high_ghz=HIGH_GHZ)

    # GAIN AND PRESET POINT
    band, _ = preset_point(rows, TARGET_GHZ)
    start, stop = middle_window(bottom, top)
    sweep = list(np.linspace(start, stop, KVCO_POINTS))
    gain_results = run_all(env, [(band, level, f"sweep{index}") for index, level in enumerate(sweep)])
    runs.extend(gain_results)
    curve = [(level, figures["f_ghz"]) for level, (figures, _, _) in zip(sweep, gain_results)]
    gain = kvco_figures(curve, bottom, top)
    vctrl, preset = find_preset(env, band, curve, bottom, top, runs)
    # gain at the preset: the sweep's two points either side of it, with the preset run read in the
    # sweep's own window between them
    around = sorted(curve + [(vctrl, preset["f_short_ghz"])])
    index = around.index((vctrl, preset["f_short_ghz"]))
    (v_a, f_a), (v_b, f_b) = around[max(index - 1, 0)], around[min(index + 1, len(around) - 1)]
    print(f"{'vctrl':>7} {'f_ghz':>8}", file=sys.stderr)
    for level, f_ghz in curve:
        print(f"{level:7.4f} {f_ghz:8.4f}", file=sys.stderr)

    # FIGURES
    for name in ("uncovered_mhz", "f_low_ghz", "f_high_ghz", "overlap_min"):
        print(f"{name} = {figures[name]:.6g}")
    for label, name in (("minus12", "minus"), ("plus12", "plus")):
        for figure in ("uncovered_mhz", "f_low_ghz", "f_high_ghz"):
            print(f"{figure}_{label} = {shifted[name][figure]:.6g}")
    print(f"shifted_stride = {stride}")
    print(f"ring_ma = {1e3 * nominal:.4f}")
    for label, name in (("minus12", "minus"), ("plus12", "plus")):
        shift, ratio = shifts[name]
        print(f"ring_ratio_{label} = {ratio:.4f}")
        print(f"ib_shift_mv_{label} = {1e3 * shift:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vctrl:.4f}")
    print(f"preset_ghz = {preset['f_ghz']:.5f}")
    print(f"short_run_drift_pct = {100 * (preset['f_short_ghz'] / preset['f_ghz'] - 1):.3f}")
    print(f"kvco_ghz_per_v = {(f_b - f_a) / (v_b - v_a):.4g}")
    for name in ("kvco_min", "kvco_mean", "kvco_max"):
        print(f"{name} = {gain[name]:.4g}")
    print(f"kvco_spread_pct = {gain['kvco_spread_pct']:.3g}")
    print(f"amp0_v = {preset['amplitude_v']:.4f}")
    print(f"slope0_mv_per_ps = {preset['slope_mv_per_ps']:.4g}")
    print(f"ring_mw = {preset['power_mw']:.4f}")
    # the ring reference's VGS over its resistor, which the ring's input mirror copies
    reference = nominal_op["reference_drop"] / (RING_REFERENCE_OHM * float(os.environ["SIGNOFF_R_SPREAD"]))
    print(f"ring_reference_ua = {1e6 * reference:.3f}")
    every = [figures for figures, _, _ in runs if "power_mw" in figures]
    print(f"ring_max_mw = {max(figures['power_mw'] for figures in every):.4f}")
    print_cost(low_0, high_31, runs, started)


def print_cost(low_0, high_31, runs, started):
    print(f"band0_low_ghz = {low_0:.4f}")
    print(f"band31_high_ghz = {high_31:.4f}")
    for kind, (count, cpu, simulated, iterations) in COST.items():
        print(f"{kind}_runs = {count}")
        print(f"{kind}_cpu_s = {cpu:.0f}")
        print(f"{kind}_iterations = {iterations}")
        if simulated:
            print(f"{kind}_cpu_s_per_ns = {cpu / (simulated * 1e9):.2f}")
    print(f"runs = {len(runs)}")
    print(f"run_s = {np.mean([wall for _, wall, _ in runs]):.1f}")
    print(f"repeated_runs = {sum(tries > 1 for _, _, tries in runs)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
