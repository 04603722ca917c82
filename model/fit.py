import argparse
import concurrent.futures
import datetime
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import loop as loop_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.waveform import read_table  # noqa: E402
from model.params import FitError, check  # noqa: E402

F_REF = loop_bench.F_REF
N_DEFAULT = 16
PROCESSES = 2                # ngspice runs at once, over every block


class Gate:
    """At most PROCESSES runs at once; a waiting run of lower rank goes first.

    The preset search is the fit's longest chain of runs, so its runs rank first, the block decks
    next and the band ends last.
    """

    def __init__(self, slots):
        self.free = slots
        self.waiting = []
        self.condition = threading.Condition()

    def run(self, rank, job):
        with self.condition:
            entry = (rank, time.monotonic())
            self.waiting.append(entry)
            self.condition.wait_for(lambda: self.free > 0 and min(self.waiting) == entry)
            self.waiting.remove(entry)
            self.free -= 1
            self.condition.notify_all()
        try:
            return job()
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


GATE = Gate(PROCESSES)
GATED_FOLDERS = []
SEARCH, BLOCK, BANDS = 0, 1, 2

# COST
# CPU seconds of every ngspice run, by the step its folder belongs to
STEPS = (("search_", "search"), ("kvco_", "tuning"), ("temp_", "temperature"), ("sampler_transfer", "transfer"),
         ("pump", "pump"), ("dz_pfd", "pfd"), ("null_comparator", "null"), ("fll_pump", "fll"),
         ("filter_leak", "leak"), ("bands_", "bands"))
COSTS = {}
COST_LOCK = threading.Lock()


def step_of(folder):
    name = Path(folder).name
    for prefix, step in STEPS:
        if name.startswith(prefix):
            return step
    return "other"


def account(folder, cpu, wall):
    with COST_LOCK:
        entry = COSTS.setdefault(step_of(folder), {"cpu_s": 0.0, "wall_s": 0.0, "runs": 0})
        entry["cpu_s"] += cpu
        entry["wall_s"] += wall
        entry["runs"] += 1


def ngspice_run(where):
    """ngspice -b deck.sp in `where` on one thread; the exit code, the log and the run's CPU seconds."""
    started = time.monotonic()
    with open(Path(where) / "run.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=where, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    account(where, cpu, time.monotonic() - started)
    return os.waitstatus_to_exitcode(status), (Path(where) / "run.log").read_text(errors="replace"), cpu

# RING
BAND_PROBES = (0, 8, 16, 24, 31)
KVCO_REACH = 0.05            # V either side of the preset that the loop and the relock droop use
KVCO_POINTS = (-0.05, -0.025, 0.025, 0.05)
TEMP_STEP = 30.0             # K, toward the middle of -40 to 125 C
TEMP_RANGE = (-40.0, 125.0)

# SAMPLER
TRANSFER_POINTS = 16         # sample instants over one ring period
TRANSFER_CYCLES = 2          # ring periods between reference edges
HELD_SETTLE = 50e-12         # held value read this long after the sampling edge, as the loop bench does
HELD_READ = 100e-12          # the same after the source edge in the block decks
NULL_REACH = 1 / 8           # of a period either side of the null for the slope fit

# BLOCK DECKS
# The pump and null comparator decks step their reference every 2 ns, not every 4 ns: each held
# level is tracked, held and pumped well inside one 2 ns cycle (the longest pulse, code 7 at ss, is
# 530 ps), so the figures do not move and the runs take half as long.
BLOCK_PERIOD = 2e-9

# PUMP
PUMP_LEVELS_MV = (0, 10, -10, 30, -30, 60, -60, 100, -100, 150, -150, 200, -200, 300, -300)
GM_REACH = 0.035             # V of held value either side of zero for gm

# NULL COMPARATOR
NULL_LEVELS_MV = (2, -2, 1, -1, 0.5, -0.5, 0.25, -0.25)

# DZ_PFD
PFD_STOP = 46.2e-9           # the end of benches/dz_pfd.sp's transient

# FILTER LEAKAGE
LEAK_TIME = 10e-6


class FitRunError(Exception):
    pass


# ENVIRONMENT
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_R_SPREAD", "SIGNOFF_C_SPREAD", "SIGNOFF_WIRE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitRunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def _gate_loop_runs():
    """Every ngspice run of the loop bench's helpers waits for a free slot.

    The patch reaches benches/loop.py wherever it is imported, so the loop bench's own runs would
    queue behind the fit's. Only runs whose folder lies inside the fit's own folder are gated.
    """
    if getattr(loop_bench.ngspice, "gated", False):
        return
    plain = loop_bench.ngspice

    def gated(folder, log_path):
        where = Path(folder).resolve()
        if not any(where.is_relative_to(inside) for inside in GATED_FOLDERS):
            return plain(folder, log_path)

        def job():
            started = time.monotonic()
            code, cpu = plain(folder, log_path)
            account(where, cpu, time.monotonic() - started)
            return code, cpu

        return GATE.run(SEARCH, job)

    gated.gated = True
    loop_bench.ngspice = gated


# OWN DECKS
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def block_deck(env, title, body):
    return "\n".join([title,
                      f'.include "{env["SIGNOFF_HEADER"]}"',
                      f'.include "{env["SIGNOFF_NETLIST"]}"',
                      body,
                      ".end", ""])


def run_deck(folder, name, text, stop=None):
    """One deck on one thread; returns the figures it printed as name = number.

    A deck with a transient prints run_end, the last time point, which must reach `stop`.
    """
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "deck.sp").write_text(text)
    code, log, _ = GATE.run(BLOCK, lambda: ngspice_run(where))
    if code != 0 or re.search(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small)", log):
        raise FitRunError(f"ngspice failed in {where}: see run.log")
    figures = parse_figures(log)
    if "run_done" not in figures:
        raise FitRunError(f"the run in {where} did not reach its end")
    if stop is not None and not figures.get("run_end", 0.0) >= stop * 0.999:
        raise FitRunError(f"the run in {where} stopped before {stop:.4g} s")
    return figures, where


def parse_figures(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitRunError(f"{where} printed no {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(figures[name])]
    if bad:
        raise FitRunError(f"{where} printed a non-finite {', '.join(bad)}")
    return [figures[name] for name in names]


# PASSIVES
def passive_value(text):
    """A SPICE number with its scale suffix (8.7k, 10p, 0.2p, 1meg)."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def filter_values(text, r_spread, c_spread):
    """R, C1 and C2 of loop_filter from its netlist text, at the corner's spreads."""
    found = {}
    for name, spread_name in (("rzero", "r_spread"), ("c1", "c_spread"), ("c2", "c_spread")):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{\s*([^*}}\s]+)\s*\*\s*{spread_name}\s*\}}", text)
        if not match:
            raise FitError(f"loop_filter has no {name} scaled by {spread_name}")
        found[name] = passive_value(match[1])
    return {"r": found["rzero"] * r_spread, "c1": found["c1"] * c_spread, "c2": found["c2"] * c_spread}


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not match:
        raise FitError(f"no subcircuit {name} in the netlist")
    return match[0]


# RING
def kvco_max(curve, centre, reach):
    """Largest slope between neighbouring points of (vctrl, f) inside centre +- reach."""
    points = sorted((float(v), float(f)) for v, f in curve)
    inside = [(v, f) for v, f in points if abs(v - centre) <= reach + 1e-9]
    if len(inside) < 2:
        raise FitError(f"fewer than two tuning points within {reach * 1e3:.0f} mV of {centre:.4f} V")
    if inside[0][0] > centre - reach + 1e-3 or inside[-1][0] < centre + reach - 1e-3:
        raise FitError(f"the tuning points do not reach {reach * 1e3:.0f} mV either side of {centre:.4f} V")
    slopes = [(f_b - f_a) / (v_b - v_a) for (v_a, f_a), (v_b, f_b) in zip(inside, inside[1:])]
    if min(slopes) <= 0:
        raise FitError("the tuning curve does not rise over the loop's part of the window")
    return max(slopes)


def band_table(measured, bands=32):
    """[f low, f high] of every band from a few measured ones (band: (f low, f high)).

    Each band takes the parabola through the three measured bands nearest to it, so measured bands
    keep their own values.
    """
    codes = sorted(measured)
    if len(codes) < 3:
        raise FitError("the band table needs three measured bands or more")
    if codes[0] != 0 or codes[-1] != bands - 1:
        raise FitError(f"the measured bands must include 0 and {bands - 1}")
    for code in codes:
        low, high = measured[code]
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise FitError(f"band {code} does not rise over the window ({low}, {high})")
    table = []
    for band in range(bands):
        nearest = sorted(sorted(codes, key=lambda code: (abs(code - band), code))[:3])
        row = []
        for end in range(2):
            values = [measured[code][end] for code in nearest]
            row.append(float(np.polyval(np.polyfit(nearest, values, 2), band)))
        table.append(row)
    return table


def temperature_step(temp):
    other = temp + TEMP_STEP
    if other > TEMP_RANGE[1]:
        other = temp - TEMP_STEP
    return other


# SAMPLER
def sampler_transfer(samples, zeros, held_at):
    """[error, held] rows from sample instants, the ring's rising zero crossings and held values.

    Each error is the sampling instant less the nearest rising zero crossing.
    """
    samples = np.asarray(samples, dtype=float)
    zeros = np.asarray(zeros, dtype=float)
    if zeros.size < 2 or samples.size < 4:
        raise FitError("the transfer needs two zero crossings and four samples or more")
    rows = []
    for sample, held in zip(samples, held_at):
        if not zeros[0] <= sample <= zeros[-1]:
            continue
        zero = zeros[np.argmin(np.abs(zeros - sample))]
        rows.append((float(sample - zero), float(held)))
    rows.sort()
    if len(rows) < 4:
        raise FitError(f"{len(rows)} samples fall between ring crossings, four needed")
    if any(b[0] - a[0] < 1e-15 for a, b in zip(rows, rows[1:])):
        raise FitError("two samples at the same offset from the ring crossing")
    return [list(row) for row in rows]


def null_and_slope(table, period):
    """The error where the held value crosses zero upward, and the slope there (V/s)."""
    errors = np.array([row[0] for row in table])
    held = np.array([row[1] for row in table])
    ups = [index for index in range(len(held) - 1) if held[index] < 0 <= held[index + 1]]
    if len(ups) != 1:
        raise FitError(f"the held value crosses zero upward {len(ups)} times over the transfer, once expected")
    index = ups[0]
    null = errors[index] - held[index] * (errors[index + 1] - errors[index]) / (held[index + 1] - held[index])
    if abs(null) >= period / 4:
        raise FitError(f"the held value's rising null lies {null * 1e12:.1f} ps from the ring's rising crossing, "
                       "over a quarter period: the sampler's sense is inverted")
    near = np.abs(errors - null) <= NULL_REACH * period
    if near.sum() < 3:
        raise FitError("fewer than three transfer points near the null")
    degree = min(3, int(near.sum()) - 1)
    fit = np.polyfit(errors[near] - null, held[near], degree)
    slope = float(np.polyval(np.polyder(fit), 0.0))
    if slope <= 0:
        raise FitError("the held value does not rise through the null")
    return float(null), slope


def reference_steps(first_edge, spacing, count, rise, vdd):
    points = [(0.0, 0.0)]
    for index in range(count):
        edge = first_edge + index * spacing
        points += [(edge, 0.0), (edge + rise, vdd), (edge + spacing / 2, vdd), (edge + spacing / 2 + rise, 0.0)]
    return " ".join(f"{t:.9g} {v:.4g}" for t, v in points)


# PUMP
def pump_gain(table, pulse):
    """gm (S) from the charge against held voltage near zero; the charge must fall as the held value rises."""
    held = np.array([row[0] for row in table])
    charge = np.array([row[1] for row in table])
    near = np.abs(held) <= GM_REACH
    if near.sum() < 3:
        raise FitError(f"fewer than three pump points within {GM_REACH * 1e3:.0f} mV of zero")
    slope = np.polyfit(held[near], charge[near], 1)[0]
    if slope >= 0:
        raise FitError("the pump's charge rises with the held value: a late ring would raise vctrl")
    if not pulse > 0:
        raise FitError("the pulse width must be positive")
    return float(-slope / pulse)


def comparator_threshold(levels, decisions):
    """Input at which the comparator turns from low to high, between the measured levels."""
    pairs = sorted(zip(levels, decisions))
    highs = [level for level, q in pairs if q]
    lows = [level for level, q in pairs if not q]
    if not highs or not lows:
        raise FitError("the comparator gave one decision at every level")
    if max(lows) > min(highs):
        raise FitError(f"the comparator decides high at {min(highs) * 1e3:g} mV and low at {max(lows) * 1e3:g} mV")
    return 0.5 * (max(lows) + min(highs))


# DECK BODIES
REFERENCE_SOURCE = re.compile(r"(?m)^vref ref_src 0 PULSE\(.*\)$")


def stand_in(levels, first_edge, period):
    """PWL points of a ring stand-in that holds one level a cycle, changed 0.5 ns before each edge
    while the sampler tracks."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = first_edge + index * period - 0.5e-9
        points += [(change, levels[index - 1]), (change + 0.1e-9, levels[index])]
    return points


def pump_body(env, code, max_step="2p"):
    """Charge against held level at `code`, then one edge at each code for its pulse width, in one run."""
    vdd = float(env["SIGNOFF_VDD"])
    period = BLOCK_PERIOD
    first = 1e-9
    levels = [level * 1e-3 for level in PUMP_LEVELS_MV]
    codes = list(range(8))
    ring = stand_in(levels + [0.0] * len(codes), first, period)
    pwl_p = " ".join(f"{t:.6g} {{vcm+{level / 2:.6g}}}" for t, level in ring)
    pwl_n = " ".join(f"{t:.6g} {{vcm-{level / 2:.6g}}}" for t, level in ring)

    def bit_source(bit):
        values = [code] * len(levels) + codes
        points = stand_in([(1 - ((value >> bit) & 1)) * vdd for value in values], first, period)
        return f"vcode{bit} code{bit}_b 0 pwl({' '.join(f'{t:.6g} {v:.4g}' for t, v in points)})"

    stop = first + (len(levels) + len(codes) - 1) * period + 1.6e-9
    lines = ["* At -40 C the operating point needs a shunt on every node.",
             ".options method=trap rshunt=1e10",
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ib_ring ib_samp ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid_bias vbn_buf bias",
             "",
             "* REFERENCE",
             f"vref ref_src 0 pulse(0 {{vdd}} {first:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
             "rref ref_src ref_in 200",
             "xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R",
             "xref2 0 vdd ref_b ref INVx4_ASAP7_75t_R",
             "",
             "* RING STAND-IN",
             ".param vcm=0.51",
             f"vin_p sp 0 pwl({pwl_p})",
             f"vin_n sn 0 pwl({pwl_n})",
             "rring_p sp inp 1k",
             "rring_n sn inn 1k",
             "cring_p inp 0 8f",
             "cring_n inn 0 8f",
             "xs vdd 0 ref inp inn ib_samp holdp holdn sampler",
             "",
             "* CODE AND ENABLE",
             *[bit_source(bit) for bit in (2, 1, 0)],
             "xcode2 0 vdd code2_b pulse2 INVx1_ASAP7_75t_R",
             "xcode1 0 vdd code1_b pulse1 INVx1_ASAP7_75t_R",
             "xcode0 0 vdd code0_b pulse0 INVx1_ASAP7_75t_R",
             "xen 0 vdd 0 pump_en INVx1_ASAP7_75t_R",
             "",
             "* PUMP, WIRED AS IN PLL_CORE",
             "xgm vdd 0 ref holdn holdp pulse2 pulse1 pulse0 pump_en ib_pump iout gm_pump",
             "",
             "* FILTER",
             "* Preset holds vctrl at mid-window, so the charge reads off the probe.",
             "xiso 0 vdd vdd iso INVx1_ASAP7_75t_R",
             "xpre 0 vdd 0 preset INVx1_ASAP7_75t_R",
             f"vmid vmid 0 {vdd / 2:.4g}",
             "vprobe iout iout_f 0",
             "xfilt vdd 0 iout_f vctrl iso preset vmid loop_filter",
             "",
             ".control",
             "set num_threads=1",
             f"let half = {vdd / 2:.4g}",
             f"tran 1p {stop:.6g} 0 {max_step}",
             "let vh = v(holdp) - v(holdn)"]
    for index in range(len(levels)):
        edge = first + index * period
        lines += [f"meas tran h{index} find vh at={edge + HELD_READ:.6g}",
                  f"meas tran q{index} integ i(vprobe) from={edge - period / 4:.6g} to={edge + 3 * period / 4:.6g}",
                  f"echo held_{index} = $&h{index}",
                  f"echo charge_{index} = $&q{index}"]
    # the sampling instant and the pulse of the default code, on the first edge
    lines += ["meas tran t_sample when v(xs.refd)=$&half rise=1",
              "meas tran t_on when v(xgm.pulse)=$&half rise=1",
              "echo sample_time = $&t_sample",
              "echo pulse_on = $&t_on"]
    for value in codes:
        edge = first + (len(levels) + value) * period
        lines += [f"meas tran on{value} when v(xgm.pulse)=$&half rise=1 td={edge - 0.5e-9:.6g}",
                  f"meas tran off{value} when v(xgm.pulse)=$&half fall=1 td={edge - 0.5e-9:.6g}",
                  f"let width = off{value} - on{value}",
                  f"echo pulse_{value} = $&width"]
    lines += ["let run_end = time[length(time) - 1]", "echo run_end = $&run_end", "echo run_done = 1", ".endc"]
    return "\n".join(lines), len(levels), stop


def pfd_body(max_step="2p"):
    text = (ROOT / "benches" / "dz_pfd.sp").read_text()
    lines = text.splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    if max_step != "2p":
        body, count = re.subn(r"(?m)^(tran 1p \S+ 0) 2p( uic)$", rf"\g<1> {max_step}\g<2>", body)
        if count != 1:
            raise FitRunError("benches/dz_pfd.sp has no single tran line with a 2p step to change")
    return body.replace(".endc", "let run_end = time[length(time) - 1]\necho run_end = $&run_end\necho run_done = 1\n.endc")


def fll_body(env, vout):
    vdd = float(env["SIGNOFF_VDD"])
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 ib_ring ib_s0 ib_s1 ib_s2 ib_s3 ib_pump ib_fll vmid vbn_buf bias",
        "Npump ib_pump ib_pump 0 0 nmos_slvt l=20n nfin=2",
        "vu up_n 0 0",
        "vd dn_n 0 {vdd}",
        "xu 0 vdd up_n up INVx1_ASAP7_75t_R",
        "xd 0 vdd dn_n dn INVx1_ASAP7_75t_R",
        "xe 0 vdd 0 fll_en INVx1_ASAP7_75t_R",
        "xdut vdd 0 up dn fll_en ib_fll iout fll_pump",
        "* held at the preset vctrl, so the pump current reads off the source",
        f"vout iout 0 {vout:.6g}",
        ".control",
        "set num_threads=1",
        "op",
        "let source = i(vout)",
        "echo up_current = $&source",
        f"alter vu dc = {vdd:.4g}",
        "alter vd dc = 0",
        "op",
        "let sink = -i(vout)",
        "echo dn_current = $&sink",
        "echo run_done = 1",
        ".endc"])


def null_body(env):
    vdd = float(env["SIGNOFF_VDD"])
    period = BLOCK_PERIOD
    levels = [level * 1e-3 for level in NULL_LEVELS_MV]
    ring = stand_in(levels, 1e-9, period)
    pwl_p = [f"{t:.6g} {{vcm+{level / 2:.6g}}}" for t, level in ring]
    pwl_n = [f"{t:.6g} {{vcm-{level / 2:.6g}}}" for t, level in ring]
    stop = 1e-9 + len(levels) * period
    lines = [".options method=trap rshunt=1e10",
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 ib_ring ib_samp ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid_bias vbn_buf bias",
             "",
             "* REFERENCE AND COMPARATOR CLOCK, AS IN PLL_CORE",
             f"vref ref_src 0 pulse(0 {{vdd}} 1n 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
             "rref ref_src ref_in 200",
             "xref1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R",
             "xref2 0 vdd ref_b ref INVx4_ASAP7_75t_R",
             "xcmp1 0 vdd ref cmp1 INVx1_ASAP7_75t_R",
             "xcmp2 0 vdd cmp1 cmp2 INVx1_ASAP7_75t_R",
             "xcmp3 0 vdd cmp2 cmp3 INVx1_ASAP7_75t_R",
             "xcmp4 0 vdd cmp3 clk INVx1_ASAP7_75t_R",
             "",
             "* RING STAND-IN AND SAMPLER",
             ".param vcm=0.51",
             f"vin_p sp 0 pwl({' '.join(pwl_p)})",
             f"vin_n sn 0 pwl({' '.join(pwl_n)})",
             "rring_p sp inp 1k",
             "rring_n sn inn 1k",
             "cring_p inp 0 8f",
             "cring_n inn 0 8f",
             "xs vdd 0 ref inp inn ib_samp holdp holdn sampler",
             "",
             "xdut vdd 0 clk holdp holdn q null_comparator",
             "xload 0 vdd q q_load INVx1_ASAP7_75t_R",
             ".control",
             "set num_threads=1",
             f"tran 2p {stop:.6g}",
             "let vh = v(holdp) - v(holdn)"]
    for index in range(len(levels)):
        edge = 1e-9 + index * period
        lines += [f"meas tran h{index} find vh at={edge + HELD_READ:.6g}",
                  f"meas tran q{index} find v(q) at={edge + period - 0.5e-9:.6g}",
                  f"echo held_{index} = $&h{index}",
                  f"echo decision_{index} = $&q{index}"]
    lines += ["let run_end = time[length(time) - 1]", "echo run_end = $&run_end", "echo run_done = 1", ".endc"]
    return "\n".join(lines), len(levels), vdd


def leak_body(env, vctrl, code):
    """The held filter in standby: iso set, both pumps off, vctrl held by a source that reads the leak.

    The pump node starts at vctrl, as when iso is set, and drifts over the standby time.
    """
    bits = [(code >> bit) & 1 for bit in range(3)]
    ties = {1: "tie_hi", 0: "tie_lo"}
    return "\n".join([
        "* The leak is a few pA, so gmin and abstol are lowered and the shunt that the operating point",
        "* needs at -40 C is raised out of the way once the transient has started.",
        f".options method=trap abstol=1e-15 gmin=1e-15 rshunt={loop_bench.OP_SHUNT:.0e}",
        ".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35",
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 ib_ring ib_samp ib_s1 ib_s2 ib_s3 ib_pump ib_fll vmid vbn_buf bias",
        "* The ring's input mirror loads ib_ring. Left open, the ring reference's output stopped the",
        "* 10 us run from converging at ff and -40 C.",
        "Nring_in ib_ring ib_ring 0 0 nmos_lvt l=1u nfin=1024",
        "xtie_hi 0 vdd tie_hi TIEHIx1_ASAP7_75t_R",
        "xtie_lo 0 vdd tie_lo TIELOx1_ASAP7_75t_R",
        "* sampler holding a ring at its common mode, since the ring is stopped",
        "vring ring 0 0.51",
        "xs vdd 0 tie_lo ring ring ib_samp holdp holdn sampler",
        f"xgm vdd 0 tie_lo holdn holdp {ties[bits[2]]} {ties[bits[1]]} {ties[bits[0]]} tie_lo ib_pump pump gm_pump",
        "xfll vdd 0 tie_lo tie_lo tie_lo ib_fll pump fll_pump",
        "xfilt vdd 0 pump vctrl_f tie_hi tie_lo vmid loop_filter",
        "vhold vctrl 0 {:.6g}".format(vctrl),
        "vprobe vctrl vctrl_f 0",
        f".ic v(pump)={vctrl:.6g}",
        ".control",
        "set num_threads=1",
        "stop when time > 20n",
        f"tran 10n {LEAK_TIME:.6g} 0 20n",
        f"option rshunt={loop_bench.RUN_SHUNT:.0e}",
        "delete all",
        "resume",
        "* the source's current flows out of the filter, so the leak into vctrl is its negative",
        f"meas tran leak avg i(vprobe) from={LEAK_TIME / 10:.6g} to={LEAK_TIME:.6g}",
        "let into = -leak",
        "echo leak = $&into",
        f"meas tran vmid_level avg v(vmid) from={LEAK_TIME / 10:.6g} to={LEAK_TIME:.6g}",
        "echo vmid = $&vmid_level",
        "let run_end = time[length(time) - 1]", "echo run_end = $&run_end", "echo run_done = 1",
        ".endc"])


# MEASUREMENT
def _parallel(jobs):
    if not jobs:
        return []
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# RING BENCH DECK
RING_FAILED = re.compile(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small)")
RING_OP_FAILED = "operating point could not be simulated"


def ring_frequency(env, band, vctrl, name, rank):
    """benches/ring.py's run (ring, bias, samplers and buffers) through the gate, charged the CPU of
    its own ngspice runs, which ring.py keeps for the thread that started them."""
    def job():
        ring_bench.RUN_CPU.cpu = 0.0
        started = time.monotonic()
        figures, _, _ = ring_bench.simulate(env, band, vctrl, name)
        account(name, ring_bench.RUN_CPU.cpu, time.monotonic() - started)
        return figures["f_ghz"] * 1e9

    return GATE.run(rank, job)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_at_temperature(env, band, vctrl, temp):
    """benches/ring.py's deck with a .temp line after the netlist, which takes the place of the
    header's temperature, tried with each of its node sets and steps as the ring bench does."""
    folder = Path(env["SIGNOFF_DIR"]) / f"temp_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = f'.include "{env["SIGNOFF_NETLIST"]}"'
    for node_set in ring_bench.NODE_SETS:
        for max_step in ring_bench.MAX_STEPS:
            text = ring_bench.deck(env, band, vctrl, node_set, max_step)
            if netlist not in text:
                raise FitRunError("the ring deck no longer includes the netlist where the temperature line goes")
            (folder / "deck.sp").write_text(text.replace(netlist, f"{netlist}\n.temp {temp:g}", 1))
            code, log, _ = ngspice_run(folder)
            if RING_OP_FAILED in log or "timestep too small" not in log.lower():
                break
        if RING_OP_FAILED not in log:
            break
    if code != 0 or RING_FAILED.search(log):
        raise FitRunError(f"ngspice failed in {folder}: see run.log")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < ring_bench.STOP * 0.999:
        raise FitRunError(f"the run in {folder} stopped before {ring_bench.STOP * 1e9:.1f} ns")
    if not re.search(rf"TEMP = {temp:.6f}", log):
        raise FitRunError(f"the run in {folder} did not report {temp:g} C")
    return ring_bench.oscillation(folder / "ring.txt", band, vctrl, float(env["SIGNOFF_VDD"]))["f_ghz"] * 1e9


class RingSearch(loop_bench.Search):
    """The loop bench's preset search, run on the ring bench's deck.

    A run there costs about a sixth of a loop deck run. At tt it puts the ring 0.39 to 0.44 MHz
    (about 100 ppm) above the loaded pll_core, with Kvco within 0.05% of it.

    Given the band table, the band search starts from the band whose mid-window estimate lies
    nearest the target instead of from two probe bands.
    """

    def __init__(self, env, n, table=None):
        super().__init__(env, n)
        self.table = table

    def measure(self, pairs):
        jobs = [(band, vctrl) for band, vctrl in pairs if (band, round(vctrl, 6)) not in self.points]
        self.runs += len(jobs)
        if self.runs > loop_bench.SEARCH_RUNS + 3:
            raise loop_bench.BenchError(f"the preset search passed {loop_bench.SEARCH_RUNS + 3} runs")
        found = _parallel([lambda band=band, vctrl=vctrl: ring_frequency(self.env, band, vctrl, f"search_b{band}_{vctrl * 1e3:.1f}mV", SEARCH)
                           for band, vctrl in jobs])
        for (band, vctrl), frequency in zip(jobs, found):
            self.points[(band, round(vctrl, 6))] = frequency

    def band(self):
        """The loop bench's band search, from the band table's guess where there is a table.

        Each step measures the guess and its neighbour toward the target at the middle of the window
        until two adjacent bands bracket the target, then takes the nearer, as the loop bench does.
        With band frequencies that rise with the code only one adjacent pair brackets the target, so
        the search ends on the band that the probe bands would have led to.
        """
        if self.table is None:
            return super().band()
        middle = round(self.middle, 6)
        guess = min(range(len(self.table)), key=lambda band: (abs(0.5 * sum(self.table[band]) - self.target), band))
        for _ in range(4):
            neighbour = min(31, max(0, guess + (1 if self.at(guess, self.middle, measure=True) < self.target else -1)))
            self.measure([(neighbour, self.middle)])
            pair = sorted({guess, neighbour}, key=lambda band: abs(self.points[(band, middle)] - self.target))
            below = [band for band in (guess, neighbour) if self.points[(band, middle)] <= self.target]
            above = [band for band in (guess, neighbour) if self.points[(band, middle)] >= self.target]
            if below and above:
                return pair[0]
            guess = neighbour
        raise loop_bench.BenchError(f"no band brackets {self.target / 1e9:.3f} GHz at the middle of the window")


def measure_ring_bands(env, low, high, rank=BANDS):
    def one(band, vctrl, tag):
        return ring_frequency(env, band, vctrl, f"bands_{tag}", rank)

    jobs = [lambda band=band, vctrl=vctrl, end=end: (band, end, one(band, vctrl, f"b{band}_{end}"))
            for band in BAND_PROBES for vctrl, end in ((low, "low"), (high, "high"))]
    measured = {}
    for band, end, frequency in _parallel(jobs):
        measured.setdefault(band, [0.0, 0.0])[0 if end == "low" else 1] = frequency
    return {band: tuple(pair) for band, pair in measured.items()}


def measure_preset(env, n, table=None):
    search = RingSearch(env, n, table)
    band = search.band()
    vctrl = search.vctrl(band)
    return search, band, vctrl


# PRESET FROM THE LOOP BENCH
PRESET_POINT = ("frequency", "sample_delay", "divider_delay", "amplitude")


def preset_record(n, band, vctrl, points, point):
    """The loop bench's preset search and preset run as a JSON-ready record for measure()."""
    return {"n": n, "band": band, "vctrl": vctrl,
            "points": [[b, v, f] for (b, v), f in sorted(points.items())],
            "point": {"frequency": point["frequency"], "sample_delay": point["sample_delay"],
                      "divider_delay": point["divider_delay"], "amplitude": point["wave"]["amplitude"]}}


def preset_from(record, env, n):
    """Search, band, vctrl and preset-run figures from a preset record; a garbled record fails."""
    if not isinstance(record, dict) or set(record) != {"n", "band", "vctrl", "points", "point"}:
        raise FitRunError("a preset record holds exactly n, band, vctrl, points and point")
    if record["n"] != n:
        raise FitRunError(f"the preset was searched at N = {record['n']}, the fit runs at N = {n}")
    band, vctrl = record["band"], record["vctrl"]
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 31:
        raise FitRunError(f"preset band {band!r} is not a band code")
    search = loop_bench.Search(env, n)
    for row in record["points"]:
        if not (isinstance(row, list) and len(row) == 3 and isinstance(row[0], int)
                and all(isinstance(x, (int, float)) and np.isfinite(x) for x in row[1:]) and row[2] > 0):
            raise FitRunError(f"preset point {row!r} is not [band, vctrl, frequency]")
        search.points[(row[0], round(float(row[1]), 6))] = float(row[2])
    if not isinstance(vctrl, (int, float)) or (band, round(float(vctrl), 6)) not in search.points:
        raise FitRunError(f"the preset {band}, {vctrl!r} V is not among the searched points")
    point = record["point"]
    if not isinstance(point, dict) or set(point) != set(PRESET_POINT):
        raise FitRunError(f"the preset run's figures must be exactly {', '.join(PRESET_POINT)}")
    if any(isinstance(point[key], bool) or not isinstance(point[key], (int, float)) or not np.isfinite(point[key])
           or point[key] <= 0 for key in PRESET_POINT):
        raise FitRunError("a preset run figure is not a positive number")
    point = {"frequency": float(point["frequency"]), "sample_delay": float(point["sample_delay"]),
             "divider_delay": float(point["divider_delay"]), "wave": {"amplitude": float(point["amplitude"])}}
    return search, band, float(vctrl), point


def measure_tuning(env, search, band, vctrl, preset_point=None):
    """The Kvco points either side of the preset on the ring bench's deck, added to the search's curve.

    A search on the loop deck (the loop bench's, given with its preset run) sits about 0.4 MHz below
    the ring bench's deck, so the points then move by the difference at the preset, which one more
    run measures. Returns the preset run's figures as given, or None, and the ring deck's frequency
    at the preset.
    """
    jobs = [lambda offset=offset: ring_frequency(env, band, vctrl + offset, f"kvco_{offset * 1e3:+.0f}mV", BLOCK)
            for offset in KVCO_POINTS]
    own = preset_point is None
    if not own:
        jobs.append(lambda: ring_frequency(env, band, vctrl, "kvco_preset", BLOCK))
    results = _parallel(jobs)
    ring_preset = search.at(band, vctrl) if own else results[-1]
    shift = search.at(band, vctrl) - ring_preset
    for offset, frequency in zip(KVCO_POINTS, results):
        search.points[(band, round(vctrl + offset, 6))] = frequency + shift
    return preset_point, ring_preset


def measure_temperature(env, band, vctrl):
    """The ring bench's deck at the preset, TEMP_STEP toward the middle of the range."""
    other = temperature_step(float(env["SIGNOFF_TEMP"]))
    return other, GATE.run(BLOCK, lambda: ring_at_temperature(env, band, vctrl, other))


def transfer_point(t, reference, sample_clock, ring_p, ring_n, div, vdd):
    """The preset run's figures from the transfer run: sampler and divider delays and the ring's amplitude.

    The sampler's delay is its first clock edge after the first reference edge. The divider's is the
    median of its edges after the ring's rising crossings.
    """
    level = vdd / 2
    edges = crossings(t, reference, level, "rising")
    samples = crossings(t, sample_clock, level, "rising")
    divided = crossings(t, div, level, "rising")
    wave = loop_bench.ring_waveform(t, ring_p, ring_n, loop_bench.FIT_START)
    zeros = crossings(t, ring_p - ring_n, 0.0, "rising")
    zeros = zeros[zeros > loop_bench.FIT_START]
    if not (edges.size and zeros.size):
        raise FitRunError("the transfer run shows no reference edge or ring crossing")
    samples = samples[samples > edges[0]]
    divided = divided[divided > zeros[0]]
    if not (samples.size and divided.size):
        raise FitRunError("the transfer run shows no sample or divider edge after its first reference edge")
    return {"frequency": wave["frequency"], "sample_delay": float(samples[0] - edges[0]),
            "divider_delay": float(np.median(loop_bench.delay_after(divided, zeros, 1 / wave["frequency"]))),
            "wave": {"amplitude": wave["amplitude"]}}


def measure_transfer(env, band, vctrl, n, frequency, vdd):
    period = 1 / frequency
    spacing = TRANSFER_CYCLES * period + period / TRANSFER_POINTS
    first = loop_bench.FIRST_EDGE
    stop = first + TRANSFER_POINTS * spacing + 0.3e-9
    saves = [loop_bench.SAMPLE_CLOCK, loop_bench.HELD_P, loop_bench.HELD_N, loop_bench.ISO_P, loop_bench.ISO_N,
             "v(ref_pad)", loop_bench.RING_P, loop_bench.RING_N, "v(div)"]
    steps = reference_steps(first, spacing, TRANSFER_POINTS, 25e-12, vdd)

    def text(node_set, max_step):
        deck = loop_bench.deck(env, band=band, n=n, stop=stop, pump_on=False, vctrl_forced=vctrl, saves=saves,
                               node_set=node_set, max_step=max_step)
        deck, count = REFERENCE_SOURCE.subn(f"vref ref_src 0 PWL({steps})", deck)
        if count != 1:
            raise FitRunError("the loop deck has no single reference PULSE source to replace")
        return deck

    result = loop_bench.run(env, "sampler_transfer", stop, loop_bench.TRANSISTOR_STEPS, text=text)
    table = read_table(result["folder"] / "table.txt")
    t = table.column("time")
    samples = crossings(t, table.column(loop_bench.SAMPLE_CLOCK), vdd / 2, "rising")
    iso = table.column(loop_bench.ISO_P) - table.column(loop_bench.ISO_N)
    held = table.column(loop_bench.HELD_P) - table.column(loop_bench.HELD_N)
    zeros = crossings(t, iso, 0.0, "rising")
    zeros = zeros[zeros > loop_bench.FIT_START]
    held_at = np.interp(samples + HELD_SETTLE, t, held)
    transfer = sampler_transfer(samples, zeros, held_at)
    null, slope = null_and_slope(transfer, period)
    try:
        point = transfer_point(t, table.column("v(ref_pad)"), table.column(loop_bench.SAMPLE_CLOCK),
                               table.column(loop_bench.RING_P), table.column(loop_bench.RING_N), table.column("v(div)"), vdd)
    except MeasureError as error:
        raise FitRunError(f"the transfer run in {result['folder']}: {error}") from None
    return transfer, null, slope, point


def measure_pump(env, folder, code, max_step="2p"):
    body, count, stop = pump_body(env, code, max_step)
    figures, where = run_deck(folder, "pump", block_deck(env, "gm_pump: charge against held voltage and pulse widths", body), stop=stop)
    held = need(figures, [f"held_{index}" for index in range(count)], where)
    charge = need(figures, [f"charge_{index}" for index in range(count)], where)
    pulses = need(figures, [f"pulse_{value}" for value in range(8)], where)
    sample_time, pulse_on = need(figures, ["sample_time", "pulse_on"], where)
    if any(not 10e-12 < width < 2e-9 for width in pulses):
        raise FitRunError(f"a pulse width in {where} is outside 10 ps to 2 ns: {pulses}")
    if any(b <= a for a, b in zip(pulses, pulses[1:])):
        raise FitRunError(f"the pulse widths in {where} do not rise with the code: {pulses}")
    transfer = sorted(zip(held, charge))
    if any(b[0] <= a[0] for a, b in zip(transfer, transfer[1:])):
        raise FitRunError(f"two pump levels in {where} held the same voltage")
    return {"gm": pump_gain(transfer, pulses[code]), "code": code, "pulse": pulses,
            "transfer": [list(row) for row in transfer], "start": pulse_on - sample_time}


def measure_pfd(env, folder, max_step="2p"):
    body = pfd_body(max_step)
    figures, where = run_deck(folder, "dz_pfd", block_deck(env, "dz_pfd: dead zone and windows", body), stop=PFD_STOP)
    names = ["dead_zone_ps", "centre_ps", "outside_late_ps", "outside_early_ps", "outside_wide_late_ps", "outside_wide_early_ps"]
    dead, centre, late, early, wide_late, wide_early = need(figures, names, where)
    if max(late, early, wide_late, wide_early) >= 999:
        raise FitRunError(f"a dz_pfd window flag was never set in {where}")
    return {"dead_zone": dead * 1e-12, "window": 0.5 * (late + early) * 1e-12,
            "window_wide": 0.5 * (wide_late + wide_early) * 1e-12, "offset": centre * 1e-12}


def measure_fll(env, folder, vctrl):
    figures, where = run_deck(folder, "fll_pump", block_deck(env, "fll_pump: source and sink current at the preset", fll_body(env, vctrl)))
    up, down = need(figures, ["up_current", "dn_current"], where)
    if not (up > 0 and down > 0):
        raise FitRunError(f"the fll_pump in {where} does not source on up and sink on dn ({up:.3g}, {down:.3g} A)")
    return {"current": 0.5 * (up + down)}


def measure_null(env, folder):
    body, count, vdd = null_body(env)
    stop = 1e-9 + count * BLOCK_PERIOD
    figures, where = run_deck(folder, "null_comparator", block_deck(env, "null_comparator: threshold", body), stop=stop)
    held = need(figures, [f"held_{index}" for index in range(count)], where)
    decisions = need(figures, [f"decision_{index}" for index in range(count)], where)
    return {"threshold": comparator_threshold(held, [q > vdd / 2 for q in decisions])}


def measure_leak(env, folder, vctrl, code):
    figures, where = run_deck(folder, "filter_leak", block_deck(env, "loop_filter: held leakage in standby", leak_body(env, vctrl, code)), stop=LEAK_TIME)
    return need(figures, ["leak", "vmid"], where)


def _start(env, folder, processes):
    """The fit's folder, its gate of `processes` ngspice slots, vdd and the filter's R and C."""
    global GATE
    if isinstance(processes, bool) or not isinstance(processes, int) or processes < 1:
        raise FitRunError(f"the fit needs one ngspice slot or more, not {processes!r}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(env, SIGNOFF_DIR=str(folder))
    GATE = Gate(processes)
    GATED_FOLDERS.append(folder)
    _gate_loop_runs()
    COSTS.clear()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    passives = filter_values(subcircuit(netlist, "loop_filter"), float(env["SIGNOFF_R_SPREAD"]), float(env["SIGNOFF_C_SPREAD"]))
    return env, folder, float(env["SIGNOFF_VDD"]), passives


def measure_loop_gain(env, folder, n=N_DEFAULT, processes=PROCESSES):
    """Only what model/loop_gain.py takes: the preset search and Kvco points on the ring bench's deck,
    the sampler's transfer and the pump, in about a third of a whole fit's CPU time.

    The result holds the keys of a fit that loop_gain.numbers() reads and no others, so
    model/params.check() refuses it and no model run can take it.
    """
    env, folder, vdd, passives = _start(env, folder, processes)
    started, cpu_before = time.monotonic(), children_cpu()
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        pumped = pool.submit(measure_pump, env, folder, loop_bench.PULSE_CODE)
        search, band, vctrl = measure_preset(env, n)
        transfer = pool.submit(measure_transfer, env, band, vctrl, n, search.at(band, vctrl), vdd)
        measure_tuning(env, search, band, vctrl)
        _, null, slope, point = transfer.result()
        pump = pumped.result()
    curve = search.curve(band)
    return {"corner": env["SIGNOFF_CORNER"], "f_ref": F_REF, "n": n,
            "ring": {"band_used": band, "vctrl": vctrl, "kvco": search.kvco(band, vctrl),
                     "kvco_max": kvco_max(curve, vctrl, KVCO_REACH), "amplitude": point["wave"]["amplitude"]},
            "sampler": {"slope": slope, "null": null, "delay": point["sample_delay"]},
            "pump": {key: pump[key] for key in ("gm", "code", "pulse", "start")},
            "filter": passives,
            "cost": {"wall_s": time.monotonic() - started, "cpu_s": children_cpu() - cpu_before},
            "generated_by": f"model/fit.py, loop gain only, through signoff sim at {env['SIGNOFF_CORNER']}"}


def measure(env, folder, n=N_DEFAULT, preset=None, processes=PROCESSES):
    """A fit of every block at the signoff corner of `env`, run in `folder` on `processes` ngspice slots.

    `preset` is a record of preset_record(): the loop bench's search, band, vctrl and preset run,
    which the fit then takes in place of running its own.
    """
    env, folder, vdd, passives = _start(env, folder, processes)
    if preset is not None:
        preset = preset_from(preset, env, n)
    low, high = loop_bench.WINDOW_MARGIN, vdd - loop_bench.WINDOW_MARGIN
    code = loop_bench.PULSE_CODE
    r_spread, c_spread = float(env["SIGNOFF_R_SPREAD"]), float(env["SIGNOFF_C_SPREAD"])
    started, cpu_before = time.monotonic(), children_cpu()

    # Without a preset the band ends rank first, since the search starts from their table, then the
    # search and the transfer run, the longest of all, as soon as the preset is known.
    with concurrent.futures.ThreadPoolExecutor(6) as pool:
        bands = pool.submit(measure_ring_bands, env, low, high, BANDS if preset else SEARCH)
        if preset is None:
            searched = pool.submit(lambda: measure_preset(env, n, band_table(bands.result())))
            preset_point = None
        blocks = pool.submit(lambda: (measure_pump(env, folder, code), measure_pfd(env, folder), measure_null(env, folder)))
        if preset is None:
            search, band, vctrl = searched.result()
        else:
            search, band, vctrl, preset_point = preset

        transfer = pool.submit(measure_transfer, env, band, vctrl, n, search.at(band, vctrl), vdd)
        tuned = pool.submit(measure_tuning, env, search, band, vctrl, preset_point)
        heated = pool.submit(measure_temperature, env, band, vctrl)
        fll = pool.submit(measure_fll, env, folder, vctrl)
        leak = pool.submit(measure_leak, env, folder, vctrl, code)
        given, ring_preset = tuned.result()
        transfer, null, slope, point = transfer.result()
        if given is not None:
            point = given
        other_temp, other_frequency = heated.result()
        pump, pfd, comparator = blocks.result()
        measured_bands = bands.result()
        fll, (leak, vmid) = fll.result(), leak.result()

    curve = search.curve(band)
    temp = float(env["SIGNOFF_TEMP"])
    fit = {
        "generated_by": "",
        "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp, "r_spread": r_spread, "c_spread": c_spread,
        "wire": float(env["SIGNOFF_WIRE"]), "f_ref": F_REF, "n": n,
        "ring": {"v_low": low, "v_high": high, "bands": band_table(measured_bands), "bands_measured": list(BAND_PROBES),
                 "band_used": band, "vctrl": vctrl, "tuning": [[v, f] for v, f in curve],
                 "kvco": search.kvco(band, vctrl), "kvco_max": kvco_max(curve, vctrl, KVCO_REACH),
                 "kvco_reach": KVCO_REACH, "amplitude": point["wave"]["amplitude"],
                 "temp_coefficient": (other_frequency - ring_preset) / ring_preset / (other_temp - temp)},
        "sampler": {"delay": point["sample_delay"], "slope": slope, "null": null, "transfer": transfer},
        "pump": pump,
        "filter": {**passives, "leak": leak, "vmid": vmid},
        "divider": {"delay": point["divider_delay"]},
        "pfd": pfd,
        "fll": fll,
        "null": comparator,
    }
    fit["cost"] = {"wall_s": time.monotonic() - started, "cpu_s": children_cpu() - cpu_before}
    fit["generated_by"] = (f"model/fit.py through signoff sim at {fit['corner']}, "
                           f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC")
    return check(fit)


def main():
    parser = argparse.ArgumentParser(description="measure every block at the signoff corner into fit.json")
    parser.add_argument("--n", type=int, default=N_DEFAULT)
    parser.add_argument("--preset", type=Path, help="the loop bench's preset search (preset_record) as JSON")
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice runs at once")
    args = parser.parse_args()
    try:
        env = environment()
        preset = None
        if args.preset is not None:
            try:
                preset = json.loads(args.preset.read_text())
            except (OSError, ValueError) as error:
                raise FitRunError(f"{args.preset}: {error}") from None
        fit = measure(env, Path(env["SIGNOFF_DIR"]), args.n, preset, args.processes)
    except (FitRunError, FitError, MeasureError, loop_bench.BenchError, ring_bench.BenchError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    from model.params import save
    save(fit, Path(env["SIGNOFF_DIR"]) / "fit.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
