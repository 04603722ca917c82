#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop import FIRST_EDGE, BenchError, Search, deck, environment, run  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.device_values import read_printed, threshold_spread  # noqa: E402
from measure.quadrature import CLOCKS, clock_edges, quadrature, table_quadrature, worst  # noqa: E402
from measure.waveform import read_table  # noqa: E402

SAMPLES = 20
WORKERS = 3

# The nominal ring holds its spacing to 0.05 deg from 0.6 ns on, and the first reference edge at
# 2 ns moves it by less than that, so the window starts at 1 ns. At the preset vctrl mismatch can
# slow a sample by 60% (1.58 GHz at ff), and 2.2 ns still holds two whole cycles there.
WINDOW_START = 1.0e-9
STOP = 3.2e-9
STEPS = ("1p", "0.5p")       # 1/250 of the output period; a run that trap stops is repeated at 0.5 ps
CHECK_STOP = 20e-12          # the repeat of a sample's draw needs only its device table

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


def annotate(text, blocks=None):
    """Every MOS device gets delvtrand drawn from a gaussian of sigma vt_sigma_2fin * sqrt(2/nfin).

    The draw is in the instance line, so ngspice evaluates it once for every instance of the
    subcircuit. blocks limits the draw to devices in those subcircuits, or to those whose names
    start with a prefix (d2c_buffer.nin). Returns the text and the number of device lines changed.
    """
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
            if blocks is None or any(current == block.partition(".")[0] and device.startswith(block.partition(".")[2])
                                     for block in blocks):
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
def sample_deck(env, folder, paths, devices, seed, band, vctrl, n, stop, node_set, max_step):
    """The preset search's open-loop deck with the mismatch sources in place of the nominal ones."""
    header = folder / "header.spice"
    header.write_text(seeded_header(env["SIGNOFF_HEADER"], seed))
    settings = dict(env, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(paths["netlist"]))
    text = deck(settings, band=band, n=n, first_edge=FIRST_EDGE, stop=stop, pump_on=False, vctrl_forced=vctrl,
                saves=SAVES, node_set=node_set, max_step=max_step)
    for key in ("ring_vco", "pll_core"):
        nominal = f'.include "{ROOT}/analog/{key}.sp"'
        if text.count(nominal) != 1:
            raise BenchError(f"the loop deck does not include {key}.sp once")
        text = text.replace(nominal, f'.include "{paths[key]}"')
    printed = "\n".join(f"print @{name}[{parameter}]" for name, _, _ in devices for parameter in PRINTED)
    return text.replace("\n.endc", f"\n{printed}\n.endc", 1)


def run_sample(env, paths, devices, seed, band, vctrl, n, name, stop=STOP):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    result = run(env, name, stop, STEPS, text=lambda node_set, step: sample_deck(
        env, folder, paths, devices, seed, band, vctrl, n, stop, node_set, step))
    return result | {"seed": seed, "deck": (folder / "deck.sp").read_text()}


def ring_edges(table, level_start):
    edges = {}
    t = table.column("time")
    for clock, (positive, negative) in RING.items():
        difference = table.column(positive) - table.column(negative)
        rising, falling = clock_edges(t, difference, 0.0, level_start)
        edges[clock] = (rising, falling)
    # ck180 and ck270 are the same stages read the other way round
    edges["ck180"] = edges["ck0"][::-1]
    edges["ck270"] = edges["ck90"][::-1]
    return edges


def figures(result, vdd):
    table = read_table(result["folder"] / "table.txt")
    clocks = table_quadrature(table, vdd / 2, WINDOW_START)
    ring = quadrature(ring_edges(table, WINDOW_START))
    clocks["seed"] = result["seed"]
    clocks["frequency"] = 1 / clocks["period"]
    clocks["ring_spacing_err_deg"] = ring["spacing_err_deg"]
    clocks["ring_duty_pct"] = ring["duty_pct"]
    return clocks


def describe(result, vdd):
    """What a sample that gives no figures shows: its stage-0 frequency and each clock's edges and swing."""
    table = read_table(result["folder"] / "table.txt")
    t = table.column("time")
    late = t > WINDOW_START
    rising, _ = ring_edges(table, WINDOW_START)["ck0"]
    parts = [f"stage 0 at {(rising.size - 1) / (rising[-1] - rising[0]) / 1e9:.3f} GHz" if rising.size > 1
             else f"stage 0 with {rising.size} rising crossings"]
    for clock in CLOCKS:
        signal = table.column(f"v({clock})")
        edges, _ = clock_edges(t, signal, vdd / 2, WINDOW_START)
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seed", type=int, default=int(os.environ.get("BOXELDER_SEED", 1)))
    parser.add_argument("--samples", type=int, default=int(os.environ.get("BOXELDER_SAMPLES", SAMPLES)))
    parser.add_argument("--n", type=int, default=int(os.environ.get("BOXELDER_N", 16)))
    parser.add_argument("--blocks", default=os.environ.get("BOXELDER_MISMATCH_BLOCKS", ""),
                        help="comma-separated subcircuits, or subcircuit.prefix, that take mismatch "
                             "(default: every device), for finding which devices dominate")
    parser.add_argument("--preset", default=os.environ.get("BOXELDER_PRESET", ""),
                        help="BAND:VCTRL in place of the preset search, for exploratory runs")
    args = parser.parse_args()
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    sigma = corner_sigma(env["SIGNOFF_HEADER"])
    blocks = {name.strip().lower() for name in args.blocks.split(",") if name.strip()} or None
    started = time.monotonic()

    # PRESET WITHOUT MISMATCH
    if args.preset:
        band, vctrl = int(args.preset.split(":")[0]), float(args.preset.split(":")[1])
    else:
        search = Search(env, args.n)
        band = search.band()
        vctrl = search.vctrl(band)
        print(f"preset_runs = {search.runs}")
    search_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vctrl:.4f}")
    print(f"preset_wall_s = {time.monotonic() - started:.0f}")

    # SAMPLES
    paths, changed = sources(env, Path(env["SIGNOFF_DIR"]) / "mismatch", blocks)
    seeds = [args.seed + k for k in range(args.samples)]
    nominal_paths = {"netlist": Path(env["SIGNOFF_NETLIST"]), "ring_vco": ROOT / "analog" / "ring_vco.sp",
                     "pll_core": ROOT / "analog" / "pll_core.sp"}
    top = deck(env, band=band, n=args.n, first_edge=FIRST_EDGE, stop=STOP, pump_on=False, vctrl_forced=vctrl)
    devices = flatten("\n".join(paths[key].read_text() for key in ("netlist", "ring_vco", "pll_core")) + "\n" + top)
    nominal_devices = [(name, nfin, False) for name, nfin, _ in devices]
    jobs = [lambda: ("nominal", run_sample(env, nominal_paths, nominal_devices, args.seed, band, vctrl, args.n, "nominal"))]
    jobs += [lambda seed=seed: (seed, run_sample(env, paths, devices, seed, band, vctrl, args.n, f"sample_seed{seed}"))
             for seed in seeds]
    jobs.append(lambda: ("repeat", run_sample(env, paths, devices, seeds[0], band, vctrl, args.n,
                                              f"repeat_seed{seeds[0]}", stop=CHECK_STOP)))
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(lambda job: job(), jobs))

    # DRAWS
    draws = {seed: draw_check(results[seed], sigma, devices) for seed in seeds}
    draw_check(results["nominal"], sigma, nominal_devices)
    if read_printed(results["repeat"]["log"], [name for name, _, _ in devices], PRINTED) != draws[seeds[0]][0]:
        raise BenchError(f"seed {seeds[0]} does not repeat its threshold shifts")
    if len(seeds) > 1 and draws[seeds[0]][0] == draws[seeds[1]][0]:
        raise BenchError(f"seeds {seeds[0]} and {seeds[1]} draw the same shifts")

    # FIGURES
    nominal = figures(results["nominal"], vdd)
    samples, failed = [], []
    for seed in seeds:
        try:
            samples.append(figures(results[seed], vdd))
        except MeasureError as error:
            failed.append(seed)
            print(f"seed {seed} gives no figures ({error}): {describe(results[seed], vdd)}")
    if failed:
        raise BenchError(f"{len(failed)} of {len(seeds)} samples give no figures (seeds {' '.join(map(str, failed))})")
    result = worst(samples)
    ring_only = worst([{"seed": s["seed"], "spacing_err_deg": s["ring_spacing_err_deg"], "duty_pct": s["ring_duty_pct"]}
                       for s in samples])
    buffer_part = [s["spacing_err_deg"][pair] - s["ring_spacing_err_deg"][pair]
                   for s in samples for pair in s["spacing_err_deg"]]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    first = draws[seeds[0]][0]
    # one device of each of two instances of the same subcircuit, at two levels
    shown = [name for name in sorted(first) if name.endswith(("xbuf0.nin1", "xbuf90.nin1", "xstage0.nmain1", "xstage1.nmain1"))]

    if blocks:
        print("mismatch_blocks: " + " ".join(sorted(blocks)))
    print(f"vt_sigma_2fin_mv = {sigma * 1e3:.2f}")
    print(f"deck_devices = {len(devices)}")
    print(f"mismatch_devices = {draws[seeds[0]][1]['count']}")
    print(f"mismatch_device_lines = {changed}")
    print(f"delvt_norm_sigma_min = {min(d[1]['sigma'] for d in draws.values()):.3f}")
    print(f"delvt_norm_sigma_max = {max(d[1]['sigma'] for d in draws.values()):.3f}")
    for name in shown:
        print(f"seed {seeds[0]} {name}: delvtrand {first[name]['delvtrand'] * 1e3:.3f} mV, nfin {first[name]['nfin']:g}")
    print(f"repeat_seed = {seeds[0]}")
    print("repeat_same_draw = 1")
    print(f"samples = {len(samples)}")
    print(f"first_seed = {seeds[0]}")
    print(f"window_cycles = {min(s['cycles'] for s in samples)}")
    print(f"max_step_ps = {max(float(results[seed]['step'].rstrip('p')) for seed in seeds):g}")
    print(f"nominal_frequency_ghz = {1e-9 / nominal['period']:.4f}")
    print(f"nominal_quad_err_deg = {max(abs(e) for e in nominal['spacing_err_deg'].values()):.3f}")
    print(f"nominal_duty_min_pct = {min(nominal['duty_pct'].values()):.3f}")
    print(f"nominal_duty_max_pct = {max(nominal['duty_pct'].values()):.3f}")
    print(f"sample_f_min_ghz = {min(s['frequency'] for s in samples) / 1e9:.4f}")
    print(f"sample_f_max_ghz = {max(s['frequency'] for s in samples) / 1e9:.4f}")
    print(f"quad_err_deg = {result['quad_err_deg']:.3f}")
    print(f"quad_err_seed = {result['quad_err_seed']}")
    print(f"quad_err_pair: {pair_name(result['quad_err_pair'])}, {result['quad_err_signed_deg']:+.3f} deg")
    print(f"spacing_sigma_deg = {result['spacing_sigma_deg']:.3f}")
    print(f"ring_spacing_sigma_deg = {ring_only['spacing_sigma_deg']:.3f}")
    print(f"buffer_spacing_sigma_deg = {np.std(buffer_part, ddof=1):.3f}")
    print(f"ring_quad_err_deg = {ring_only['quad_err_deg']:.3f}")
    print(f"duty_min_pct = {result['duty_min_pct']:.3f}")
    print(f"duty_min_seed = {result['duty_min_seed']}")
    print(f"duty_min_clock: {result['duty_min_clock']}")
    print(f"duty_max_pct = {result['duty_max_pct']:.3f}")
    print(f"duty_max_seed = {result['duty_max_seed']}")
    print(f"duty_max_clock: {result['duty_max_clock']}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    print(f"search_cpu_s = {search_cpu.ru_utime + search_cpu.ru_stime:.0f}")
    print(f"wall_s = {wall:.0f}")
    for sample in samples:
        errors = " ".join(f"{sample['spacing_err_deg'][pair]:+.3f}" for pair in sample["spacing_err_deg"])
        ring = " ".join(f"{sample['ring_spacing_err_deg'][pair]:+.3f}" for pair in sample["ring_spacing_err_deg"])
        duty = " ".join(f"{sample['duty_pct'][clock]:.2f}" for clock in CLOCKS)
        print(f"seed {sample['seed']}: {sample['frequency'] / 1e9:.3f} GHz, spacing {errors} deg, ring {ring} deg, "
              f"duty {duty} %")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"mismatch bench: {error}", file=sys.stderr)
        sys.exit(1)
