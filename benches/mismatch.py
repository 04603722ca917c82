#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop import NODE_SETS, OP_FAILED, BenchError, deck, environment, run  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.device_values import read_printed, threshold_spread  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.quadrature import CLOCKS, clock_edges, quadrature, table_quadrature, without_transient, worst  # noqa: E402
from measure.retune import (SHAPE_POINTS, TOLERANCE, Curve, accepted, own_band, own_vctrl, predict, ring_frequency,  # noqa: E402
                            settled_frequency, window_frequency)  # noqa: E402
from measure.shares import group_figures, members, shares_table  # noqa: E402
from measure.waveform import read_table  # noqa: E402

SAMPLES = 20
SHARE_SAMPLES = 6
WORKERS = int(os.environ.get("BOXELDER_PROCESSES", 3))
F_REF = 250e6

# RUN LENGTHS
# Every run starts from the balanced operating point, and the dip in ring_en at 40 to 80 ps starts
# the ring. Over its first ns the nominal ring runs about 0.5% fast, and the clocks' spacings and
# duty cycles sit up to 0.27 deg and 0.17% off their settled values (tt), because the buffers'
# couplings recharge for several ns. Waiting for them would cost several times the bench's share,
# so the runs stay short and one long nominal run (the drift run) measures both for the short
# windows. The frequency runs aim at the target plus the frequency window's drift, the confirming
# runs must land within TOLERANCE of the target plus the confirming window's drift, and every
# sample's spacing and duty figures are taken less the nominal's own difference between the
# confirming window and the drift run's settled window. A sample's own share of the transient
# stays: at ss four samples read within 0.33 deg and 0.09% of their own figures at 5 to 8 ns, where
# the earlier 0.8 to 1.6 ns window without the correction read up to 0.47 deg and 0.21% off.
# No reference edge falls in any run. A frequency run holds two periods at 3.3 GHz, and a slower
# sample is run again to the long stop.
FREQUENCY_START = 0.5e-9
FREQUENCY_STOP = 1.1e-9
# A frequency run reads only the ring's zero crossings, and its ratio to the nominal curve is taken
# at the same step. At 2.5 ps it needs 12% fewer iterations than at 2 ps and moved a sample's
# frequency by 0.6 MHz (ff). The clock edges would move by up to 0.1 deg at 2.5 ps, so the
# confirming and drift runs stay at 2 ps. Trap stops at 3 ps and above on these decks.
FREQUENCY_STEPS = ("2.5p", "2p", "1p")
LONG_STOP = 3.0e-9
CONFIRM_START = 1.0e-9
CONFIRM_STOP = 2.0e-9
# The clock edges are placed on a cubic (fine_crossings), which holds a 2 ps step within 0.015 deg
# and 0.015% of a 0.5 ps step on every window (tt, nominal).
CONFIRM_STEPS = ("2p", "1p")
# Settled figures over 4 to 6 ns differ from those over 5 to 8 ns by at most 0.023 deg and 0.014%
# (nominal drift runs at every corner), and the targets by 0.04 MHz.
DRIFT_STOP = 6.0e-9
SETTLE_START = 1.5e-9            # the fit of the settling frequency takes the periods from here
SETTLED_START = 4.0e-9           # the drift run's settled spacing and duty figures are taken from here

# OPERATING POINT
# Source stepping finds the balanced point in about 0.5 CPU s, where dynamic gmin stepping takes 4 to
# 10 s (tt, with and without mismatch). It can land the null comparator's latch the other way, which
# no clock sees. Where it fails, the loop deck's own node sets follow with gmin stepping.
# Every clock buffer's squaring latch is held resolved for the operating point (.ic on dp and dn).
# Left to find its metastable point, 8 of 20 samples at ff found no operating point with any node
# set or solver, and held, each converged at its first attempt. The latch feeds nothing back to the
# ring or the couplings, whose operating point moves by less than 0.1 uV (ss), and the ring's first
# swing sets it.
LATCHES = ".ic " + " ".join(f"v(xcore.xbuf{clock}.dp)={{vdd}} v(xcore.xbuf{clock}.dn)=0" for clock in (0, 90, 180, 270))
LATCH_NODES = {f"xcore.xbuf{clock}.{side}" for clock in (0, 90, 180, 270) for side in ("dp", "dn")}
# The ring's start buffer sits at ring_en high in the operating point. Without its two nodes in the
# ring's guess, the nominal run at ff on band 4 found no operating point with any node set; with them
# dynamic gmin stepping converges at once. The ring's reference in the bias block needs its nodes
# too: without them the nominal runs at ff on bands 4 and 12 found no operating point.
START_GUESS = (" v(xcore.xvco.start)={vdd} v(xcore.xvco.start_b)=0"
               " v(xcore.xbias.ring_core_n)=0.26 v(xcore.xbias.ring_core_p)={vdd-0.39} v(xcore.xbias.ring_ref_g)=0.22"
               " v(xcore.xbias.ring_ref_d)=0.46 v(xcore.xbias.ring_ref_p)={vdd-0.32} v(xcore.ib_ring)=0.38")
RING_SET = NODE_SETS[0] + START_GUESS
START_SETS = tuple(f"{node_set}\n{LATCHES}" for node_set in (RING_SET + "\n.options gminsteps=0", RING_SET, *NODE_SETS[1:]))
# Every run writes its node voltages at the shunt's release (2 ps, before the ring_en dip), and a
# later run on the same band takes those of the nearest vctrl as nodesets, from its own sample where
# it has run there and from the nominal deck otherwise. Newton then converges from them in about 10
# iterations, where gmin stepping took 700 to 1100 at ff (about 5 CPU s). The nominal point did not
# serve 6 of 20 samples at tt, nor nominal runs 84 mV or more above it at ff, and those go on to
# source stepping, or to gmin stepping where source stepping has failed, within the same attempt.
# A run whose operating point fails altogether goes on to the node sets above.
OP_NODES = "op_nodes.txt"
SKIPPED_NODES = LATCH_NODES | {"vctrl"}    # vctrl is forced, and differs from run to run

# NOMINAL CURVE
WINDOW_MARGIN = 0.2              # V, the control window's distance from either rail
PROBE_BANDS = (8, 16)            # either side of the preset bands, 11 to 15
BAND_ROUNDS = 4                  # nominal middles measured while walking to the preset band
RETUNE_ROUNDS = 3                # rounds of band middles measured for the samples' predictions
CONFIRM_RUNS = 3                 # confirming runs of one sample at most

RING = {"ck0": ("v(xcore.ph0p)", "v(xcore.ph0n)"), "ck90": ("v(xcore.ph2p)", "v(xcore.ph2n)")}
SAVES = [f"v({clock})" for clock in CLOCKS] + [node for pair in RING.values() for node in pair]
PRINTED = ("delvtrand", "nfin")
SPREAD_BOUND = 5             # drawn sigma within this many of its own standard errors of 1


# MISMATCH SOURCES
def statements(text):
    """Physical lines grouped into SPICE statements (a line and its + continuations)."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def block_chooser(blocks):
    """Devices in the named subcircuits, or in subcircuit.prefix (d2c_buffer.nin); None takes all."""
    if blocks is None:
        return lambda subcircuit, device: True
    return lambda subcircuit, device: any(subcircuit == block.partition(".")[0]
                                          and device.startswith(block.partition(".")[2]) for block in blocks)


def devices_by_subcircuit(text):
    """(subcircuit, device) for every MOS device line inside a subcircuit definition."""
    found, current = [], None
    for group in statements(text):
        fields = group[0].split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            current = fields[1].lower()
        elif head == ".ends":
            current = None
        elif head[:1] == "n" and current:
            found.append((current, head))
    return found


def annotate(text, blocks=None):
    """Every MOS device gets delvtrand drawn from a gaussian of sigma vt_sigma_2fin * sqrt(2/nfin).

    The draw is in the instance line, so ngspice evaluates it once for every instance of the
    subcircuit. blocks limits the draw: a set for block_chooser, or a function of the subcircuit
    and device names. Returns the text and the number of device lines changed.
    """
    chosen = blocks if callable(blocks) else block_chooser(blocks)
    out, changed, current = [], 0, None
    for group in statements(text):
        first = group[0].strip()
        head = first.split()[0].lower() if first else ""
        if head == ".subckt":
            current = first.split()[1].lower()
        elif head == ".ends":
            current = None
        elif head[:1] == "m":
            raise BenchError(f"device {first.split()[0]} is an M device, which signoff should have renamed")
        elif head[:1] == "n":
            body = " ".join(line.split("$")[0].lstrip("+") for line in group)
            if "delvtrand" in body.lower():
                raise BenchError(f"device {first.split()[0]} already sets delvtrand")
            nfin = re.search(r"\bnfin\s*=\s*([0-9.]+)(?:\s|$)", body, re.IGNORECASE)
            if not nfin:
                raise BenchError(f"device {first.split()[0]} has no plain nfin")
            device = first.split()[0].lower()
            if chosen(current, device):
                code, _, comment = group[-1].partition("$")
                draw = f"delvtrand={{agauss(0, vt_sigma_2fin*sqrt(2/{nfin[1]}), 1)}}"
                group = group[:-1] + [f"{code.rstrip()} {draw}" + (f" ${comment}" if comment else "")]
                changed += 1
        out += group
    return "\n".join(out) + "\n", changed


def flatten(text):
    """Every MOS device in the flattened deck as (ngspice name, nfin, whether it draws a shift), from
    the top-level instances down."""
    definitions, top, current = {}, {"devices": [], "instances": []}, None
    for group in statements(text):
        fields = " ".join(line.split("$")[0].lstrip("+") for line in group).split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = {"devices": [], "instances": []}
            name = fields[1].lower()
            if name in definitions:
                current["repeat_of"] = name
            else:
                definitions[name] = current
        elif head == ".ends":
            if "repeat_of" in current and current["devices"] != definitions[current["repeat_of"]]["devices"]:
                raise BenchError(f"subcircuit {current['repeat_of']} is defined twice with different devices")
            current = None
        elif head[:1] == "n":
            nfin = re.search(r"\bnfin\s*=\s*([0-9.]+)(?:\s|$)", " ".join(fields), re.IGNORECASE)
            drawn = "delvtrand" in " ".join(fields).lower()
            (current or top)["devices"].append((head, float(nfin[1]) if nfin else None, drawn))
        elif head[:1] == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            (current or top)["instances"].append((head, plain[-1].lower()))

    def walk(block, path):
        if len(path) > 20:
            raise BenchError("subcircuits nest deeper than 20")
        found = [(f"n.{'.'.join(path)}.{name}" if path else name, nfin, drawn) for name, nfin, drawn in block["devices"]]
        for instance, subcircuit in block["instances"]:
            if subcircuit not in definitions:
                raise BenchError(f"no subcircuit {subcircuit}")
            found += walk(definitions[subcircuit], path + [instance])
        return found

    return walk(top, [])


def seeded_header(path, seed):
    text = Path(path).read_text()
    text, found = re.subn(r"(?im)^\.options?\s+seed\s*=\s*\S+", f".option seed={seed}", text)
    if not found:
        text += f"\n.option seed={seed}\n"
    return text


def corner_sigma(header):
    found = re.search(r"(?im)^\.param\s+vt_sigma_2fin\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise BenchError(f"{header} sets no vt_sigma_2fin")
    return float(found[1])


def sources(env, folder, blocks=None):
    """Mismatch copies of the corner netlist and of ring_vco and pll_core."""
    folder.mkdir(parents=True, exist_ok=True)
    paths, changed = {}, 0
    for key, source in (("netlist", Path(env["SIGNOFF_NETLIST"])), ("ring_vco", ROOT / "analog" / "ring_vco.sp"),
                        ("pll_core", ROOT / "analog" / "pll_core.sp")):
        text, count = annotate(source.read_text(), blocks)
        paths[key] = folder / f"{key}_mismatch.sp"
        paths[key].write_text(text)
        changed += count
    if not changed:
        raise BenchError("no device takes mismatch")
    return paths, changed


# SAMPLE RUN
def solver_usage(log):
    """Operating point and transient iterations, timepoints, rejected timepoints and the seconds of
    each part, from the last attempt's rusage print."""
    fields = {}
    for key, label in (("total", "Total iterations"), ("transient", "Transient iterations"),
                       ("points", "Transient timepoints"), ("rejected", "Rejected timepoints"),
                       ("time", "Total analysis time \\(seconds\\)"), ("tran_time", "Transient analysis time")):
        found = re.findall(rf"(?m)^{label}\s*=\s*([0-9.eE+-]+)", log)
        fields[key] = float(found[-1]) if found else math.nan
    return (fields["total"] - fields["transient"], fields["transient"], fields["points"], fields["rejected"],
            fields["time"] - fields["tran_time"], fields["tran_time"])


def nodesets(text):
    """.nodeset lines from ngspice's wrnodev file, less vctrl and the latch nodes that the runs hold by .ic."""
    found = re.findall(r"(?im)^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError("the operating point file holds no node voltages")
    lines = [f".nodeset v({node})={float(value):.6g}" for node, value in found if node.lower() not in SKIPPED_NODES]
    return "\n".join(lines + [LATCHES])


def saved_only(text):
    """The deck keeping only the vectors it writes. Without a save ngspice stores every node at every
    timepoint, which took 6 to 10% of a confirming run's CPU for the same table."""
    written = re.search(r"(?m)^wrdata \S+ (.+)$", text)
    start = re.search(r"(?m)^(stop when|tran) ", text)
    if not written or not start:
        raise BenchError("the loop deck has no wrdata or no tran line")
    return f"{text[:start.start()]}save {written[1]}\n{text[start.start():]}"


def sample_deck(env, folder, paths, devices, seed, band, vctrl, n, stop, node_set, max_step, saves, first_edge,
                capture=False):
    """The preset search's open-loop deck with the mismatch sources in place of the nominal ones."""
    header = folder / "header.spice"
    header.write_text(seeded_header(env["SIGNOFF_HEADER"], seed))
    settings = dict(env, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(paths["netlist"]))
    text = deck(settings, band=band, n=n, first_edge=first_edge, stop=stop, pump_on=False, vctrl_forced=vctrl,
                saves=saves, node_set=node_set, max_step=max_step)
    for key in ("ring_vco", "pll_core"):
        nominal = f'.include "{ROOT}/analog/{key}.sp"'
        if text.count(nominal) != 1:
            raise BenchError(f"the loop deck does not include {key}.sp once")
        text = text.replace(nominal, f'.include "{paths[key]}"')
    if capture:
        text, found = re.subn(r"(?m)^(tran .*)$", rf"\1\nwrnodev {OP_NODES}", text, count=1)
        if not found:
            raise BenchError("the loop deck has no tran line")
    text = saved_only(text)
    printed = "\n".join(f"print @{name}[{parameter}]" for name, _, _ in devices for parameter in PRINTED)
    return text.replace("\n.endc", f"\n{printed}\nrusage all\n.endc", 1)


class Runs:
    """Open-loop runs of the nominal deck (seed None) or of one mismatch draw, with their cost."""

    def __init__(self, env, n, workers):
        self.env, self.n, self.workers = env, n, workers
        self.vdd = float(env["SIGNOFF_VDD"])
        self.cost = {}
        self.ledger = []
        self.lock = threading.Lock()
        self.node_sets = START_SETS
        self.captured = {}

    def parallel(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max(1, min(self.workers, len(jobs)))) as pool:
            return list(pool.map(lambda job: job(), jobs))

    def one(self, kind, draw, seed, band, vctrl, name, stop, steps, saves):
        folder = Path(self.env["SIGNOFF_DIR"]) / name
        folder.mkdir(parents=True, exist_ok=True)
        paths, devices = draw
        with self.lock:
            node_sets = self.node_sets
            own = (str(paths["netlist"]), seed, band)
            points = self.captured.get(own) or self.captured.get((None, None, band), {})
            captured = points[min(points, key=lambda point: abs(point - vctrl))] if points else None
            capture = round(vctrl, 6) not in self.captured.get(own, {})
        if captured is not None:
            # where source stepping works, it is the cheaper fallback
            stepping = "\n.options gminsteps=0" if node_sets is START_SETS else ""
            node_sets = (captured + stepping, *node_sets)
        result = run(self.env, name, stop, steps, node_sets=node_sets, text=lambda node_set, step: sample_deck(
            self.env, folder, paths, devices, seed or 1, band, vctrl, self.n, stop, node_set, step, saves, stop + 1e-9,
            capture))
        # At ff source stepping fails on every deck, so once it has failed the later runs go
        # straight to gmin stepping.
        first = (folder / f"run_{steps[0]}_0.log").read_text(errors="replace")
        if captured is None and node_sets is START_SETS and OP_FAILED.search(first):
            with self.lock:
                self.node_sets = START_SETS[1:]
        if capture:
            found = nodesets((folder / OP_NODES).read_text())
            with self.lock:
                self.captured.setdefault(own, {})[round(vctrl, 6)] = found
                if seed is None:
                    self.captured.setdefault((None, None, band), {})[round(vctrl, 6)] = found
        attempts = len(list(folder.glob("run_*.log")))
        usage = solver_usage(result["log"])
        with self.lock:
            spent = self.cost.setdefault(kind, [0, 0.0, 0.0])
            spent[0] += 1
            spent[1] += result["cpu"]
            spent[2] += stop
            self.ledger.append((name, kind, result["step"], attempts, stop * 1e9, result["cpu"], *usage))
            ledger_lines = [" ".join(str(round(field, 2)) if isinstance(field, float) else str(field) for field in entry)
                            for entry in self.ledger]
        (Path(self.env["SIGNOFF_DIR"]) / "ledger.txt").write_text(
            "name kind step attempts stop_ns cpu_s op_iterations tran_iterations timepoints rejected op_s tran_s\n"
            + "\n".join(ledger_lines) + "\n")
        return result | {"seed": seed, "band": band, "vctrl": vctrl}

    def frequency(self, draw, seed, band, vctrl, name):
        """Stage-0 frequency from a short run, repeated to the long stop for a very slow sample."""
        for stop in (FREQUENCY_STOP, LONG_STOP):
            result = self.one("frequency", draw, seed, band, vctrl, f"{name}_{stop * 1e12:.0f}ps", stop, FREQUENCY_STEPS,
                              list(RING["ck0"]))
            table = read_table(result["folder"] / "table.txt")
            difference = table.column(RING["ck0"][0]) - table.column(RING["ck0"][1])
            try:
                return result | {"frequency": ring_frequency(table.column("time"), difference, FREQUENCY_START)}
            except MeasureError as error:
                failure = error
        raise MeasureError(f"{name}: {failure}")

    def drift(self, draw, band, vctrl):
        """Rising zero crossings of stage 0 over a long nominal run, and its clock figures over the
        confirming window and after it has settled."""
        result = self.one("drift", draw, None, band, vctrl, "drift", DRIFT_STOP, CONFIRM_STEPS, SAVES)
        table = read_table(result["folder"] / "table.txt")
        difference = table.column(RING["ck0"][0]) - table.column(RING["ck0"][1])
        rising = crossings(table.column("time"), difference, 0.0, "rising")
        early = figures(table, self.vdd, CONFIRM_START, CONFIRM_STOP)
        settled = figures(table, self.vdd, SETTLED_START, DRIFT_STOP)
        return rising, early, settled

    def confirm(self, draw, seed, band, vctrl, name):
        result = self.one("confirm", draw, seed, band, vctrl, name, CONFIRM_STOP, CONFIRM_STEPS, SAVES)
        table = read_table(result["folder"] / "table.txt")
        difference = table.column(RING["ck0"][0]) - table.column(RING["ck0"][1])
        return result | {"frequency": ring_frequency(table.column("time"), difference, CONFIRM_START)}


def ring_edges(table, start, stop=np.inf):
    edges = {}
    t = table.column("time")
    for clock, (positive, negative) in RING.items():
        difference = table.column(positive) - table.column(negative)
        rising, falling = clock_edges(t, difference, 0.0, start, stop)
        edges[clock] = (rising, falling)
    # ck180 and ck270 are the same stages read the other way round
    edges["ck180"] = edges["ck0"][::-1]
    edges["ck270"] = edges["ck90"][::-1]
    return edges


def figures(table, vdd, start, stop):
    """Spacing errors and duty cycles of the clocks at vdd/2, and of the ring stages' zero crossings,
    over the cycles from start to stop."""
    clocks = table_quadrature(table, vdd / 2, start, stop=stop)
    ring = quadrature(ring_edges(table, start, stop))
    return clocks | {"ring": ring}


def corrected(result, vdd, transient):
    """A confirming run's figures less the nominal start transient, transient being the drift run's
    (early, settled) figures."""
    early, settled = transient
    found = figures(read_table(result["folder"] / "table.txt"), vdd, CONFIRM_START, CONFIRM_STOP)
    clocks = without_transient(found, early, settled)
    ring = without_transient(found["ring"], early["ring"], settled["ring"])
    return clocks | {"seed": result["seed"], "frequency": result["frequency"],
                     "ring_spacing_err_deg": ring["spacing_err_deg"], "ring_duty_pct": ring["duty_pct"],
                     "raw_spacing_err_deg": found["spacing_err_deg"], "raw_duty_pct": found["duty_pct"]}


def describe(result, vdd):
    """What a sample that gives no figures shows: its stage-0 frequency and each clock's edges and swing."""
    table = read_table(result["folder"] / "table.txt")
    t = table.column("time")
    late = t > CONFIRM_START
    parts = []
    for clock in CLOCKS:
        signal = table.column(f"v({clock})")
        edges, _ = clock_edges(t, signal, vdd / 2, CONFIRM_START)
        parts.append(f"{clock} {edges.size} rising edges, {signal[late].min():.3f} to {signal[late].max():.3f} V")
    return ", ".join(parts)


def draw_check(result, sigma, devices):
    """The shifts ngspice used: one of its own for every device that draws, none elsewhere."""
    printed = read_printed(result["log"], [name for name, _, _ in devices], PRINTED)
    for name, nfin, _ in devices:
        if printed[name]["nfin"] != nfin:
            raise BenchError(f"{name} has nfin {printed[name]['nfin']:g} in ngspice and {nfin} in the netlist")
    undrawn = [name for name, _, drawn in devices if not drawn and printed[name]["delvtrand"]]
    if undrawn:
        raise BenchError(f"seed {result['seed']}: {undrawn[0]} has a shift it does not draw")
    drawn = {name: printed[name] for name, _, draws in devices if draws}
    if not drawn:
        return printed, None
    spread = threshold_spread(drawn, sigma)
    if spread["distinct"] != spread["count"] or spread["zero"]:
        raise BenchError(f"seed {result['seed']}: {spread['count'] - spread['distinct']} repeated and "
                         f"{spread['zero']} zero threshold shifts")
    if spread["count"] > 1 and abs(spread["sigma"] - 1) > SPREAD_BOUND / math.sqrt(2 * (spread["count"] - 1)):
        raise BenchError(f"seed {result['seed']}: drawn shifts have {spread['sigma']:.3f} of their sigma")
    return printed, spread


def pair_name(pair):
    return f"{pair[0]} to {pair[1]}"


# NOMINAL CURVE
def window(vdd):
    return WINDOW_MARGIN, 0.5 * vdd, vdd - WINDOW_MARGIN


class Nominal:
    """The tuning curve without mismatch, measured point by point in this run."""

    def __init__(self, runs, draw):
        self.runs, self.draw = runs, draw
        self.low, self.middle, self.high = window(runs.vdd)
        self.points = {}
        self.band = None

    def measure(self, pairs):
        pairs = [(band, vctrl) for band, vctrl in pairs if (band, round(vctrl, 6)) not in self.points]
        jobs = [lambda band=band, vctrl=vctrl: self.runs.frequency(self.draw, None, band, vctrl,
                                                                   f"nominal_b{band}_{vctrl * 1e3:.1f}mV")
                for band, vctrl in pairs]
        for result in self.runs.parallel(jobs):
            self.points[(result["band"], round(result["vctrl"], 6))] = result["frequency"]

    def curve(self):
        return Curve(self.points, self.band, self.low, self.middle, self.high)

    def walk(self, target):
        """The band whose middle lies nearest the target, walked to from the probe bands as the band
        search would."""
        self.measure([(band, self.middle) for band in PROBE_BANDS])
        for _ in range(BAND_ROUNDS):
            band, measured = self.curve().nearest_band(target)
            if measured:
                return band
            self.measure([(band, self.middle)])
        raise BenchError(f"the nominal walk to {target / 1e9:.3f} GHz did not settle on a band in {BAND_ROUNDS} rounds")

    def preset(self, target):
        """The walk's band with SHAPE_POINTS + 1 points over its window, and the vctrl for the target on
        them."""
        band = self.walk(target)
        self.band = band
        self.measure([(band, vctrl) for vctrl in np.linspace(self.low, self.high, SHAPE_POINTS + 1)])
        vctrl = self.curve().vctrl_for(band, target)
        if vctrl is None:
            raise BenchError(f"nominal band {band} does not reach {target / 1e9:.3f} GHz inside the control window")
        return band, vctrl


# RETUNING
def retune(runs, nominal, preset, draw, seeds, target, settled_target, prefix):
    """Every sample brought to the target as the locked loop would run it.

    The frequency run at the nominal preset gives the sample's ratio to the nominal curve, and its
    band and vctrl come from that curve times the ratio. A confirming run there is accepted within
    TOLERANCE. A confirming run that misses, most often on a band whose own DAC error the ratio
    does not carry, becomes one more point of the sample's own: its vctrl then comes from its
    ratio at that point or the line through its two points nearest the target on the band, and
    where the window cannot reach the target there, the next band from its own ratios on the
    bands it ran on (own_band). A sample gets at most CONFIRM_RUNS confirming runs. target is what
    the frequency runs aim at and settled_target what the confirming runs must land on, each the
    settled target plus its window's drift. Returns {seed: record}, a record with failed set where
    it is not accepted.
    """
    band0, vctrl0 = preset
    nominal_at_preset = nominal.curve().frequency(band0, vctrl0)

    def first(seed):
        record = {"seed": seed}
        try:
            record["first"] = runs.frequency(draw, seed, band0, vctrl0, f"{prefix}frequency_seed{seed}")
            record["ratio"] = record["first"]["frequency"] / nominal_at_preset
        except (BenchError, MeasureError) as error:
            record["failed"] = f"frequency run at band {band0}, {vctrl0:.4f} V: {error}"
        return seed, record

    records = dict(runs.parallel([lambda seed=seed: first(seed) for seed in seeds]))

    # BAND MIDDLES THE PREDICTIONS NEED
    for _ in range(RETUNE_ROUNDS):
        curve = nominal.curve()
        predictions = {seed: predict(curve, record["ratio"], target) for seed, record in records.items() if "ratio" in record}
        missing = sorted({p["missing"] for p in predictions.values() if p["missing"] is not None})
        if not missing:
            break
        nominal.measure([(band, nominal.middle) for band in missing])
    else:
        raise BenchError(f"band middles for the predictions were still missing after {RETUNE_ROUNDS} rounds")
    for seed, prediction in predictions.items():
        record = records[seed]
        if prediction["band"] is None:
            record["failed"] = (f"no band brings it to {target / 1e9:.3f} GHz inside the control window "
                                f"({record['first']['frequency'] / 1e9:.4f} GHz at band {band0}, {vctrl0:.4f} V)")
        else:
            record["band"], record["vctrl"] = prediction["band"], prediction["vctrl"]

    # CONFIRMING RUNS
    def next_point(own, band):
        """Band and vctrl from the sample's own points, or (None, None) where no band is left."""
        curve = nominal.curve()
        landed = own_vctrl(curve, band, own[band], target)
        if landed is not None:
            return band, landed
        band, ratio, known = own_band(curve, own, target)
        if band is None:
            return None, None
        if not known:
            nominal.measure([(band, nominal.middle)])
            curve = nominal.curve()
        vctrl = curve.vctrl_for(band, target / ratio)
        if vctrl is None:
            vctrl = nominal.high if target / ratio > curve.frequency(band, nominal.high) else nominal.low
        return band, vctrl

    def confirm(seed):
        record = records[seed]
        band, vctrl = record["band"], record["vctrl"]
        own = {band0: [(vctrl0, record["first"]["frequency"])]}
        record["runs"] = []
        while True:
            try:
                result = runs.confirm(draw, seed, band, vctrl, f"{prefix}sample_seed{seed}_{len(record['runs']) + 1}")
            except (BenchError, MeasureError) as error:
                record["failed"] = f"confirming run at band {band}, {vctrl:.4f} V: {error}"
                return
            record.update(result)
            record["band"], record["vctrl"] = band, vctrl
            record["error"] = result["frequency"] - settled_target
            if accepted(result["frequency"], settled_target):
                return
            record["runs"].append(result)
            if len(record["runs"]) == CONFIRM_RUNS:
                record["failed"] = (f"{CONFIRM_RUNS} confirming runs miss the target, the last "
                                    f"{result['frequency'] / 1e9:.4f} GHz, {record['error'] / 1e6:+.1f} MHz")
                return
            # the missed run's frequency, moved to the frequency window, is a point of the sample's own
            own.setdefault(band, []).append((vctrl, result["frequency"] * target / settled_target))
            try:
                with lock:
                    band, vctrl = next_point(own, band)
            except MeasureError as error:
                record["failed"] = f"band {band}: {error}"
                return
            if band is None:
                nearest = min((point for points in own.values() for point in points), key=lambda p: abs(p[1] - target))
                record["failed"] = (f"no band brings it to {target / 1e9:.3f} GHz inside the control window "
                                    f"(nearest {nearest[1] / 1e9:.4f} GHz, at {nearest[0]:.4f} V)")
                return

    lock = threading.Lock()
    runs.parallel([lambda seed=seed: confirm(seed) for seed in seeds if "failed" not in records[seed]])
    return records


def measured(records, vdd, sigma, devices, transient):
    """Figures of every accepted sample; the draw of each is checked on both of its runs."""
    samples = []
    for seed, record in records.items():
        if "log" not in record:
            continue
        record["printed"], record["spread"] = draw_check(record, sigma, devices)
        if read_printed(record["first"]["log"], [name for name, _, _ in devices], PRINTED) != record["printed"]:
            raise BenchError(f"seed {seed} draws other shifts in its frequency and confirming runs")
        if "failed" in record:
            continue
        try:
            record["figures"] = corrected(record, vdd, transient)
            samples.append(record["figures"])
        except MeasureError as error:
            record["failed"] = f"no figures ({error}): {describe(record, vdd)}"
    return samples


def sample_line(record):
    parts = [f"seed {record['seed']}:"]
    if "band" in record and "vctrl" in record and record.get("band") is not None:
        parts.append(f"band {record['band']}, vctrl {record['vctrl']:.4f} V,")
    if "first" in record:
        parts.append(f"{record['first']['frequency'] / 1e9:.4f} GHz at the preset,")
    for result in record.get("runs", []):
        parts.append(f"missed with {result['frequency'] / 1e9:.4f} GHz at band {result['band']}, {result['vctrl']:.4f} V,")
    if "error" in record:
        parts.append(f"{record['frequency'] / 1e9:.4f} GHz ({record['error'] / 1e6:+.2f} MHz),")
    if "figures" in record:
        sample = record["figures"]
        errors = " ".join(f"{sample['spacing_err_deg'][pair]:+.3f}" for pair in sample["spacing_err_deg"])
        ring = " ".join(f"{sample['ring_spacing_err_deg'][pair]:+.3f}" for pair in sample["ring_spacing_err_deg"])
        duty = " ".join(f"{sample['duty_pct'][clock]:.2f}" for clock in CLOCKS)
        parts.append(f"spacing {errors} deg, ring {ring} deg, duty {duty} %")
    if "failed" in record:
        parts.append(f"FAILED, {record['failed']}")
    return " ".join(parts).rstrip(",")


def cost_lines(runs):
    lines = []
    for kind, (count, cpu, simulated) in runs.cost.items():
        lines.append(f"{kind}_runs = {count}")
        lines.append(f"{kind}_cpu_s = {cpu:.0f}")
        lines.append(f"{kind}_cpu_s_per_ns = {cpu / (simulated * 1e9):.2f}")
    return lines


# SHARES
def shares(env, runs, nominal, preset, target, settled_target, seeds, sigma, top, transient):
    """The retuned samples with mismatch on one device group at a time."""
    netlist_text = "\n".join(path.read_text() for path in (Path(env["SIGNOFF_NETLIST"]), ROOT / "analog" / "ring_vco.sp",
                                                          ROOT / "analog" / "pll_core.sp"))
    rows = []
    for group, pairs in members(devices_by_subcircuit(netlist_text)).items():
        chosen = set(pairs)
        label = re.sub(r"\W+", "_", group)
        paths, _ = sources(env, Path(env["SIGNOFF_DIR"]) / f"mismatch_{label}",
                           lambda subcircuit, device: (subcircuit, device) in chosen)
        devices = flatten("\n".join(paths[key].read_text() for key in ("netlist", "ring_vco", "pll_core")) + "\n" + top)
        records = retune(runs, nominal, preset, (paths, devices), seeds, target, settled_target, f"{label}_")
        samples = measured(records, runs.vdd, sigma, devices, transient)
        for record in records.values():
            print(f"{group}, " + sample_line(record))
        failed = sum("failed" in record for record in records.values())
        count = sum(drawn for _, _, drawn in devices)
        rows.append((group, count, len(samples), failed, group_figures(samples) if len(samples) > 1 else None))
        (Path(env["SIGNOFF_DIR"]) / "shares_so_far.md").write_text(shares_table(rows))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=int(os.environ.get("BOXELDER_SEED", 1)))
    parser.add_argument("--samples", type=int, default=int(os.environ.get("BOXELDER_SAMPLES", 0)) or None)
    parser.add_argument("--n", type=int, default=int(os.environ.get("BOXELDER_N", 16)))
    parser.add_argument("--blocks", default=os.environ.get("BOXELDER_MISMATCH_BLOCKS", ""),
                        help="comma-separated subcircuits, or subcircuit.prefix, that take mismatch "
                             "(default: every device), for finding which devices dominate")
    parser.add_argument("--shares", action="store_true", default=bool(os.environ.get("BOXELDER_SHARES")),
                        help="mismatch on one device group at a time (measure/shares.py), SHARE_SAMPLES each")
    args = parser.parse_args()
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sigma = corner_sigma(env["SIGNOFF_HEADER"])
    blocks = {name.strip().lower() for name in args.blocks.split(",") if name.strip()} or None
    target = args.n * F_REF
    started = time.monotonic()
    runs = Runs(env, args.n, WORKERS)
    nominal_paths = {"netlist": Path(env["SIGNOFF_NETLIST"]), "ring_vco": ROOT / "analog" / "ring_vco.sp",
                     "pll_core": ROOT / "analog" / "pll_core.sp"}
    top = deck(env, band=0, n=args.n, stop=CONFIRM_STOP, pump_on=False, vctrl_forced=0.0)
    paths, changed = sources(env, Path(env["SIGNOFF_DIR"]) / "mismatch", blocks)
    devices = flatten("\n".join(paths[key].read_text() for key in ("netlist", "ring_vco", "pll_core")) + "\n" + top)
    nominal_draw = (nominal_paths, [(name, nfin, False) for name, nfin, _ in devices])

    # DRIFT OF THE SHORT WINDOWS
    # The drift run is made at the middle of the band nearest the target, before the preset, so that
    # the walk to the preset band compares short-window middles with the short-window target.
    nominal = Nominal(runs, nominal_draw)
    nearest = nominal.walk(target)
    rising, early, settled_figures = runs.drift(nominal_draw, nearest, nominal.middle)
    settled, amplitude, tau = settled_frequency(rising, SETTLE_START)
    short_target = target * window_frequency(rising, FREQUENCY_START, FREQUENCY_STOP) / settled
    settled_target = target * window_frequency(rising, CONFIRM_START, CONFIRM_STOP) / settled

    # NOMINAL PRESET
    band0, vctrl0 = nominal.preset(short_target)
    print(f"drift_settled_ghz = {settled / 1e9:.4f}")
    print(f"drift_tau_ns = {tau * 1e9:.2f}")
    print(f"drift_frequency_window_mhz = {(short_target - target) / 1e6:.2f}")
    print(f"drift_confirm_window_mhz = {(settled_target - target) / 1e6:.2f}")
    for label, key in (("spacing_deg", "spacing_err_deg"), ("duty_pct", "duty_pct")):
        offsets = {name: early[key][name] - settled_figures[key][name] for name in early[key]}
        name = max(offsets, key=lambda item: abs(offsets[item]))
        print(f"transient_{label}: {pair_name(name) if isinstance(name, tuple) else name}, {offsets[name]:+.3f}")
    print(f"settled_quad_err_deg = {max(abs(e) for e in settled_figures['spacing_err_deg'].values()):.3f}")
    print(f"settled_duty_min_pct = {min(settled_figures['duty_pct'].values()):.3f}")
    print(f"settled_duty_max_pct = {max(settled_figures['duty_pct'].values()):.3f}")

    nominal_run = runs.confirm(nominal_draw, None, band0, vctrl0, "nominal")
    draw_check(nominal_run, sigma, nominal_draw[1])
    nominal_figures = corrected(nominal_run, vdd, (early, settled_figures))
    print(f"preset_band = {band0}")
    print(f"preset_vctrl = {vctrl0:.4f}")
    print(f"nominal_error_mhz = {(nominal_run['frequency'] - settled_target) / 1e6:.3f}")
    if not accepted(nominal_run["frequency"], settled_target):
        raise BenchError(f"the nominal curve puts band {band0} at {vctrl0:.4f} V, where the confirming run gives "
                         f"{nominal_run['frequency'] / 1e9:.4f} GHz against {settled_target / 1e9:.4f} GHz")
    print(f"nominal_wall_s = {time.monotonic() - started:.0f}")

    # SHARES
    if args.shares:
        seeds = [args.seed + k for k in range(args.samples or SHARE_SAMPLES)]
        rows = shares(env, runs, nominal, (band0, vctrl0), short_target, settled_target, seeds, sigma, top,
                      (early, settled_figures))
        table = shares_table(rows)
        (Path(env["SIGNOFF_DIR"]) / "shares.md").write_text(table)
        print(table, end="")
        for line in cost_lines(runs):
            print(line)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
        print(f"wall_s = {time.monotonic() - started:.0f}")
        return 0

    # SAMPLES
    seeds = [args.seed + k for k in range(args.samples or SAMPLES)]
    records = retune(runs, nominal, (band0, vctrl0), (paths, devices), seeds, short_target, settled_target, "")
    samples = measured(records, vdd, sigma, devices, (early, settled_figures))
    checked = [records[seed]["printed"] for seed in seeds if "printed" in records[seed]]
    if len(checked) > 1 and checked[0] == checked[1]:
        raise BenchError("two seeds draw the same shifts")
    spreads = [records[seed]["spread"] for seed in seeds if "spread" in records[seed]]
    failed = [seed for seed in seeds if "failed" in records[seed]]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started

    if blocks:
        print("mismatch_blocks: " + " ".join(sorted(blocks)))
    print(f"vt_sigma_2fin_mv = {sigma * 1e3:.2f}")
    print(f"deck_devices = {len(devices)}")
    if spreads:
        print(f"mismatch_devices = {spreads[0]['count']}")
        print(f"delvt_norm_sigma_min = {min(s['sigma'] for s in spreads):.3f}")
        print(f"delvt_norm_sigma_max = {max(s['sigma'] for s in spreads):.3f}")
    print(f"mismatch_device_lines = {changed}")
    print(f"retune_tolerance_mhz = {TOLERANCE / 1e6:g}")
    print(f"samples = {len(seeds)}")
    print(f"first_seed = {seeds[0]}")
    print(f"accepted_samples = {len(samples)}")
    print(f"failed_samples = {len(failed)}")
    print(f"nominal_frequency_ghz = {nominal_run['frequency'] / 1e9:.4f}")
    print(f"nominal_quad_err_deg = {max(abs(e) for e in nominal_figures['spacing_err_deg'].values()):.3f}")
    print(f"nominal_duty_min_pct = {min(nominal_figures['duty_pct'].values()):.3f}")
    print(f"nominal_duty_max_pct = {max(nominal_figures['duty_pct'].values()):.3f}")
    at_preset = [records[seed]["first"]["frequency"] for seed in seeds if "first" in records[seed]]
    if at_preset:
        print(f"preset_f_min_ghz = {min(at_preset) / 1e9:.4f}")
        print(f"preset_f_max_ghz = {max(at_preset) / 1e9:.4f}")
    print(f"band_moves = {sum(records[seed].get('band', band0) != band0 for seed in seeds)}")
    errors = [abs(records[seed]["error"]) for seed in seeds if "error" in records[seed]]
    if errors:
        print(f"retune_error_max_mhz = {max(errors) / 1e6:.2f}")
    if samples:
        # The rows are printed under their own names only when every sample was accepted, because
        # a worst over fewer samples could pass a row that a missing sample would miss.
        prefix = "" if not failed else "accepted_"
        result = worst(samples)
        ring_only = worst([{"seed": s["seed"], "spacing_err_deg": s["ring_spacing_err_deg"], "duty_pct": s["ring_duty_pct"]}
                           for s in samples])
        buffer_part = [s["spacing_err_deg"][pair] - s["ring_spacing_err_deg"][pair] for s in samples for pair in s["spacing_err_deg"]]
        print(f"{prefix}quad_err_deg = {result['quad_err_deg']:.3f}")
        print(f"quad_err_seed = {result['quad_err_seed']}")
        print(f"quad_err_pair: {pair_name(result['quad_err_pair'])}, {result['quad_err_signed_deg']:+.3f} deg")
        print(f"spacing_sigma_deg = {result['spacing_sigma_deg']:.3f}")
        print(f"ring_spacing_sigma_deg = {ring_only['spacing_sigma_deg']:.3f}")
        if len(buffer_part) > 1:
            print(f"buffer_spacing_sigma_deg = {np.std(buffer_part, ddof=1):.3f}")
        print(f"ring_quad_err_deg = {ring_only['quad_err_deg']:.3f}")
        raw = worst([{"seed": s["seed"], "spacing_err_deg": s["raw_spacing_err_deg"], "duty_pct": s["raw_duty_pct"]}
                     for s in samples])
        print(f"uncorrected_quad_err_deg = {raw['quad_err_deg']:.3f}")
        print(f"uncorrected_duty_min_pct = {raw['duty_min_pct']:.3f}")
        print(f"uncorrected_duty_max_pct = {raw['duty_max_pct']:.3f}")
        print(f"{prefix}duty_min_pct = {result['duty_min_pct']:.3f}")
        print(f"duty_min_seed = {result['duty_min_seed']}")
        print(f"duty_min_clock: {result['duty_min_clock']}")
        print(f"{prefix}duty_max_pct = {result['duty_max_pct']:.3f}")
        print(f"duty_max_seed = {result['duty_max_seed']}")
        print(f"duty_max_clock: {result['duty_max_clock']}")
    for line in cost_lines(runs):
        print(line)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"wall_s = {wall:.0f}")
    for seed in seeds:
        print(sample_line(records[seed]))
    if failed:
        print(f"mismatch bench: {len(failed)} of {len(seeds)} samples not measured at {target / 1e9:.3f} GHz "
              f"(seeds {' '.join(map(str, failed))}), so the rows are not met", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"mismatch bench: {error}", file=sys.stderr)
        sys.exit(1)
