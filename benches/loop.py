#!/usr/bin/env python3
import argparse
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

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.lock import held_phase_error, sample_skew, sampler_phase_error  # noqa: E402
from measure.loop_figures import loop_figures, parse_arguments  # noqa: E402
from measure.ringfit import delay_after, ring_waveform, slope_at_zero  # noqa: E402
from measure.tuning import next_vctrl  # noqa: E402
from measure.waveform import read_table  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
PULSE_CODE = 3
WINDOW_MARGIN = 0.2

# ring_en is high for the operating point, which converges far more readily on the balanced ring,
# and low between these times to set the start state
FORCE = (40e-12, 300e-12)
FIRST_EDGE = 2.0e-9          # nominal first reference edge, before the initial-error shift
FIT_START = 1.2e-9           # the ring has its full swing from here
TUNE_STOP = 4.0e-9
CONFIRM_STOP = FIRST_EDGE + T_REF + 1.0e-9

# PRESET SEARCH
PROBE_BANDS = (4, 12)
NOMINAL_KVCO = 1.2e9         # Hz/V, only for the first step inside the band
KVCO_SPAN = 0.02             # second point of the first step, V
PRESET_TOLERANCE = 1.0e6     # Hz; the sampling loop pulls in a few MHz at most
SEARCH_RUNS = 7

# LOOP RUNS
SETTLING_CYCLES = 64
SETTLING_ERROR = 40e-12      # first held point this long after the locking zero crossing
STEP_CYCLES = 40
STEP_ERROR = 20e-12
WHOLE_CYCLES = 60
WHOLE_ERROR = 40e-12
LOCK_CYCLES = 20             # cycles the lock figures take at the end of a run
STEP_LOCK_CYCLES = 5         # the same for a transistor run of fewer than 40 cycles

# Trap stops with "timestep too small" at 3 ps and above on the transistor decks (the kit's
# gate-current model, see doc/notes/kit-gate-current-step.md). A run that still stops at 2 ps is
# repeated at 1 ps. The settling run has no transistor edge at the ring frequency.
TRANSISTOR_STEPS = ("2p", "1p")
SETTLING_STEPS = ("5p", "2p")

# probe points inside pll_core
SAMPLE_CLOCK = "v(xcore.xsamp0.refd)"
ISO_P = "v(xcore.xsamp0.isop)"
ISO_N = "v(xcore.xsamp0.ison)"
RING_P = "v(xcore.ph0p)"
RING_N = "v(xcore.ph0n)"
HELD_P = "v(xcore.hold0p)"
HELD_N = "v(xcore.hold0n)"

# OPERATING POINT
# Nets that reach only gates and off devices leave the operating point singular, and only rshunt 1e10
# cures it (doc/notes/loop-operating-point.md). Its leak off the filter would cost about 3 ps of static
# phase offset, so the shunt is raised out of the way a few ps into the transient, where every such net
# has its capacitance. A run whose operating point fails is repeated with the next guess.
RING_GUESS = " ".join(f"v(xcore.ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn")
BIAS_GUESS = "v(xcore.xbias.core_n)=0.33 v(xcore.xbias.core_p)=0.35"
NODE_SETS = (f".nodeset {BIAS_GUESS} {RING_GUESS}", f".nodeset {BIAS_GUESS}")
OP_SHUNT = 1e10
RUN_SHUNT = 1e20
SHUNT_RELEASE = 2e-12
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|Transient op failed")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# CODES AND DRIVERS
CODE_PINS = ["band4", "band3", "band2", "band1", "band0", "divn4", "divn3", "divn2", "divn1", "divn0", "pulse2", "pulse1", "pulse0"]
ENABLE_PINS = ["pump_en", "fll_en", "iso", "preset"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def edge_driver(pin, points, vdd):
    """An enable that changes in the run: a PWL level through a kit inverter (so the level is inverted)."""
    pwl = " ".join(f"{t:.4g} {0 if high else vdd}" for t, high in points)
    return [f"vlvl_{pin} lvl_{pin} 0 PWL({pwl})", f"xdrv_{pin} 0 vdd_drv lvl_{pin} {pin} INVxp67_ASAP7_75t_R"]


# FITTED RING, BUFFER AND DIVIDER
# The settling core is pll_core itself with the ring, its buffers and the divider swapped for models
# fitted at the corner, so its wiring cannot drift from the transistor core.
FITTED = {"ring_vco": "fit_ring_vco", "d2c_buffer": "fit_d2c_buffer", "divider": "fit_divider"}
# The behavioural divider counts in XSPICE gates; this much of the transistor divider's delay is
# already inside it (bridges, flip-flop and output gates), measured on the model at 4 GHz.
MODEL_DIVIDER_DELAY = 42.8e-12


def settling_core():
    text = (ROOT / "analog" / "pll_core.sp").read_text()
    text = text.replace(".subckt pll_core ", ".subckt settling_core ", 1)
    for block, model in FITTED.items():
        text, count = re.subn(rf"(?m)^(x\S+ .*) {block}\s*$", rf"\1 {model}", text)
        if not count:
            raise BenchError(f"pll_core has no {block} to swap for its fitted model")
    # The divider-input copies only load the transistor buffers, which are not in this core.
    text, count = re.subn(r"(?m)^xdcp\S* .*\n", "", text)
    if not count:
        raise BenchError("pll_core has no divider-input copies to drop")
    return text


def series(terms, phase):
    parts = []
    for order, cosine, sine in terms:
        if order == 0:
            parts.append(f"{cosine:.6g}")
            continue
        angle = f"{2 * np.pi * order:.9g}*({phase})"
        parts.append(f"{cosine:.6g}*cos({angle}) + {sine:.6g}*sin({angle})")
    return " + ".join(parts) if parts else "0"


def fitted_models(fit):
    table = ", ".join(f"{v:.6g}, {f / 1e9:.9g}" for v, f in fit["tuning"])
    lines = ["* FITTED RING",
             ".subckt fit_ring_vco vdd vss band4 band3 band2 band1 band0 vctrl ring_en ib ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n",
             "Rib ib vss 20k",
             "* frequency in GHz against vctrl, measured on the transistor ring at this band",
             f"Bfreq freq vss V = pwl(v(vctrl), {table})",
             "* phase in cycles on 1 pF, held at the start phase for the operating point",
             f"Bphase vss phase I = time > 0 ? 1e-3*v(freq) : 1e-3*({fit['phase0']:.9g} - v(phase))",
             "Cphase phase vss 1p"]
    for stage in range(4):
        phase = f"v(phase) - {stage / 8:g}"
        difference = series(fit["difference"], phase)
        common = series(fit["common"], phase)
        lines += [f"B{stage}p s{stage}p vss V = {common} + 0.5*({difference})",
                  f"B{stage}n s{stage}n vss V = {common} - 0.5*({difference})",
                  f"R{stage}p s{stage}p ph{stage}p 1k",
                  f"R{stage}n s{stage}n ph{stage}n 1k",
                  f"Cph{stage}p ph{stage}p vss {{2f*wire}}",
                  f"Cph{stage}n ph{stage}n vss {{2f*wire}}"]
    lines += [".ends fit_ring_vco", "",
              "* FITTED BUFFER",
              ".subckt fit_d2c_buffer vdd vss inp inn out vbn",
              "Cinp inp vss 1f",
              "Cinn inn vss 1f",
              "Bdrive drive vss V = 0.5*v(vdd)*(1 + tanh((v(inp) - v(inn))/50m))",
              "Rout drive out 1k",
              ".ends fit_d2c_buffer", "",
              "* FITTED DIVIDER",
              ".subckt fit_divider vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst div",
              "xcount vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst early bhv_divider",
              "aearly [early] [dearly] bhv_adc",
              "alate dearly dlate fit_divider_delay",
              "adiv [dlate] [div] bhv_dac",
              ".ends fit_divider",
              f".model fit_divider_delay d_buffer(rise_delay={fit['divider_extra']:.4g} fall_delay={fit['divider_extra']:.4g})"]
    return "\n".join(lines)


# DECK
def deck(env, *, band, n, first_edge, stop, pump_on=True, vctrl_preset=None, vctrl_forced=None, saves=(),
         node_set=NODE_SETS[0], max_step="2p", fit=None, lanes=True):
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
             f'.include "{env["SIGNOFF_NETLIST"]}"']
    if fit is None:
        core = "pll_core"
        lines += [f'.include "{ROOT}/analog/ring_vco.sp"', f'.include "{ROOT}/analog/pll_core.sp"']
    else:
        core = "settling_core"
        # The library's PFD models read these; the settling core keeps the transistor dz_pfd.
        lines += [".param pfd_ref_delay=39p pfd_reset=30p pfd_narrow=100p pfd_wide=450p",
                  f'.include "{ROOT}/benches/behavioural.lib"', fitted_models(fit), settling_core()]
    # KLU serves the transient only; it breaks .noise.
    lines += [f".options method=trap klu rshunt={OP_SHUNT:.0e}",
              node_set,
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
              f"+ ck0 ck90 ck180 ck270 vctrl div up dn outside outside_wide null_q {core}"]
    if lanes:
        lines += ["", "* LANE INPUTS"]
        for clock in ("ck0", "ck90", "ck180", "ck270"):
            for lane in range(4):
                lines.append(f"xlane_{clock}_{lane} 0 vdd_pll {clock} lane_{clock}_{lane} lane_load")
    if vctrl_forced is not None:
        lines += ["", "* OPEN LOOP", f"vforce vctrl 0 {vctrl_forced:.6g}"]
    if vctrl_preset is not None:
        lines += ["", "* PRESET", f".ic v(vctrl)={vctrl_preset:.6g} v(xcore.xfilt.zero)={vctrl_preset:.6g}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"stop when time > {SHUNT_RELEASE:.3g}",
              f"tran 1p {stop:.6g} 0 {max_step}",
              f"option rshunt={RUN_SHUNT:.0e}",
              "delete all",
              "resume"]
    if saves:
        lines.append("wrdata table.txt " + " ".join(saves))
    lines += ["let run_end = time[length(time) - 1]", "echo run_end = $&run_end", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def ngspice(folder, log_path):
    """One ngspice run on one thread; returns its exit code and the CPU seconds it used."""
    with open(log_path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(env, name, stop, steps, **settings):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    cpu = 0.0
    for step in steps:
        for attempt, node_set in enumerate(NODE_SETS):
            (folder / "deck.sp").write_text(deck(env, stop=stop, node_set=node_set, max_step=step, **settings))
            log_path = folder / f"run_{step}_{attempt}.log"
            code, used = ngspice(folder, log_path)
            cpu += used
            log = log_path.read_text(errors="replace")
            if not OP_FAILED.search(log):
                break
        if "Timestep too small" not in log:
            break
    if code != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
        raise BenchError(f"ngspice failed in {folder}: see {log_path.name}")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < stop * 0.999:
        raise BenchError(f"the run in {folder} stopped before {stop * 1e9:.1f} ns")
    return {"folder": folder, "step": step, "wall": time.monotonic() - started, "cpu": cpu, "stop": stop}


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        return list(pool.map(lambda job: job(), jobs))


# OPEN-LOOP RING
TUNE_SAVES = [RING_P, RING_N]
CONFIRM_SAVES = ["v(ref_pad)", SAMPLE_CLOCK, ISO_P, ISO_N, HELD_P, HELD_N, RING_P, RING_N, "v(div)"]


def open_loop(env, band, vctrl, n, name, confirm=False):
    stop = CONFIRM_STOP if confirm else TUNE_STOP
    result = run(env, name, stop, TRANSISTOR_STEPS, band=band, n=n, pump_on=False,
                 first_edge=FIRST_EDGE, vctrl_forced=vctrl, saves=CONFIRM_SAVES if confirm else TUNE_SAVES)
    table = read_table(result["folder"] / "table.txt")
    t = table.column("time")
    try:
        result["wave"] = ring_waveform(t, table.column(RING_P), table.column(RING_N), FIT_START)
    except MeasureError as error:
        raise BenchError(f"band {band} at {vctrl:.4f} V: {error}") from None
    result["table"] = table
    return result


class Search:
    """Band and vctrl for the target from open-loop transistor runs, as the band search and a
    bisection on the tuning curve would leave them."""

    def __init__(self, env, n):
        self.env = env
        self.n = n
        self.target = n * F_REF
        vdd = float(env["SIGNOFF_VDD"])
        self.low, self.high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
        self.middle = 0.5 * vdd
        self.points = {}
        self.runs = 0

    def measure(self, pairs):
        jobs = []
        for band, vctrl in pairs:
            if (band, round(vctrl, 6)) in self.points:
                continue
            name = f"tune_b{band}_{vctrl * 1e3:.1f}mV"
            jobs.append(lambda band=band, vctrl=vctrl, name=name: (band, vctrl, open_loop(self.env, band, vctrl, self.n, name)))
        self.runs += len(jobs)
        if self.runs > SEARCH_RUNS + 3:
            raise BenchError(f"the preset search passed {SEARCH_RUNS + 3} open-loop runs")
        for band, vctrl, result in parallel(jobs) if jobs else []:
            self.points[(band, round(vctrl, 6))] = result["wave"]["frequency"]

    def band(self):
        # BAND AT THE MIDDLE OF THE WINDOW
        self.measure([(band, self.middle) for band in PROBE_BANDS])
        (b_a, f_a), (b_b, f_b) = [(band, self.points[(band, round(self.middle, 6))]) for band in PROBE_BANDS]
        step = (f_b - f_a) / (b_b - b_a)
        guess = min(31, max(0, round(b_a + (self.target - f_a) / step)))
        for _ in range(4):
            neighbour = min(31, max(0, guess + (1 if self.at(guess, self.middle, measure=True) < self.target else -1)))
            self.measure([(neighbour, self.middle)])
            pair = sorted({guess, neighbour}, key=lambda band: abs(self.points[(band, round(self.middle, 6))] - self.target))
            best = pair[0]
            below = [b for b in (guess, neighbour) if self.points[(b, round(self.middle, 6))] <= self.target]
            above = [b for b in (guess, neighbour) if self.points[(b, round(self.middle, 6))] >= self.target]
            if below and above:
                return best
            guess = neighbour
        raise BenchError(f"no band brackets {self.target / 1e9:.3f} GHz at the middle of the window")

    def at(self, band, vctrl, measure=False):
        if measure:
            self.measure([(band, vctrl)])
        return self.points[(band, round(vctrl, 6))]

    def curve(self, band):
        return sorted((v, f) for (b, v), f in self.points.items() if b == band)

    def vctrl(self, band):
        # CONTROL VOLTAGE BY BISECTION ON THE TUNING CURVE
        f_mid = self.at(band, self.middle)
        first = min(max(self.middle + (self.target - f_mid) / NOMINAL_KVCO, self.low), self.high)
        second = first - KVCO_SPAN if first - KVCO_SPAN >= self.low else first + KVCO_SPAN
        self.measure([(band, first), (band, second)])
        for _ in range(SEARCH_RUNS):
            closest = min(self.curve(band), key=lambda point: abs(point[1] - self.target))
            if abs(closest[1] - self.target) <= PRESET_TOLERANCE:
                return closest[0]
            guess = next_vctrl(self.curve(band), self.target, self.low, self.high)
            if (band, round(guess, 6)) in self.points:
                break
            self.measure([(band, guess)])
        closest = min(self.curve(band), key=lambda point: abs(point[1] - self.target))
        raise BenchError(f"band {band} gets no closer than {(closest[1] - self.target) / 1e6:.2f} MHz "
                         f"to {self.target / 1e9:.3f} GHz in {self.runs} runs")

    def kvco(self, band, vctrl):
        """Local gain from the nearest measured point either side of vctrl."""
        curve = self.curve(band)
        below = [p for p in curve if p[0] < vctrl]
        above = [p for p in curve if p[0] > vctrl]
        if not (below and above):
            raise BenchError(f"no measured point on either side of {vctrl:.4f} V")
        (v_a, f_a), (v_b, f_b) = below[-1], above[0]
        return (f_b - f_a) / (v_b - v_a)


def confirm_point(env, search, band, vctrl, vdd):
    """The preset run: frequency, shape and the delays the fitted models and the start phase need."""
    result = open_loop(env, band, vctrl, search.n, "preset", confirm=True)
    table, wave = result["table"], result["wave"]
    t = table.column("time")
    level = vdd / 2
    ring_zeros = crossings(t, table.column(RING_P) - table.column(RING_N), 0.0, "rising")
    iso_zeros = crossings(t, table.column(ISO_P) - table.column(ISO_N), 0.0, "rising")
    ref_edges = crossings(t, table.column("v(ref_pad)"), level, "rising")
    samples = crossings(t, table.column(SAMPLE_CLOCK), level, "rising")
    div_edges = crossings(t, table.column("v(div)"), level, "rising")
    period = 1 / wave["frequency"]
    late = ring_zeros[ring_zeros > FIT_START]
    if not (ref_edges.size and samples.size and div_edges.size and late.size):
        raise BenchError("the preset run shows no reference edge, sample, divider edge or ring crossing")
    point = {
        "frequency": wave["frequency"],
        "iso_delay": float(np.median(delay_after(iso_zeros[iso_zeros > late[0]], late, period))),
        "sample_delay": float(samples[0] - ref_edges[0]),
        "divider_delay": float(np.median(delay_after(div_edges, late, period))),
        "wave": wave,
    }
    # The sampler holds the isolation output a little before its clock edge (aperture delay and
    # tracking lag). Errors are read from the held value, so the starts allow for that skew.
    point["skew"], _ = sample_skew(t, table.column(SAMPLE_CLOCK), level, table.column(ISO_P) - table.column(ISO_N),
                                   table.column(HELD_P) - table.column(HELD_N))
    before = iso_zeros[iso_zeros < samples[0]]
    if not before.size:
        raise BenchError("the preset run has no ring crossing before its first sample")
    point["first_error"] = float(samples[0] - before[-1])
    point["ring_period"] = period
    return point


# CLOSED-LOOP RUNS
LOOP_SAVES = ["v(ref_pad)", SAMPLE_CLOCK, ISO_P, ISO_N, HELD_P, HELD_N, RING_P, RING_N, "v(ck0)", "v(vctrl)", "v(div)", "i(vpll)"]


def checked_start(env, band, vctrl, n, point, error, vdd, fit=None):
    """First reference edge that puts the first held point `error` after the locking crossing.

    The preset run gives a first guess. Its samples can fall anywhere on the ring, where the skew
    is poorly defined, and a fitted ring adds its own output delay, so a short open-loop run of the
    same core from that guess reads the first sample, and the edge is moved by what is missing.
    Returns the edge and the skew of the clock edge after the held point.
    """
    edge = FIRST_EDGE
    if fit is None:
        edge += (error + point["skew"] - point["first_error"]) % point["ring_period"]
    name = f"start_{'settling' if fit else 'transistor'}_{error * 1e12:.0f}ps"
    result = run(env, name, edge + 0.3e-9, SETTLING_STEPS if fit else TRANSISTOR_STEPS, band=band, n=n, pump_on=False,
                 first_edge=edge, vctrl_forced=vctrl, saves=CONFIRM_SAVES, fit=fit, lanes=fit is None)
    _, held, at_edge = sample_errors(read_table(result["folder"] / "table.txt"), vdd)
    return edge + error - held[0], at_edge[0] - held[0]


def sample_errors(table, vdd):
    """Sample times, errors from the held value and errors from the clock edge, of sampler 0."""
    t, clock = table.column("time"), table.column(SAMPLE_CLOCK)
    iso = table.column(ISO_P) - table.column(ISO_N)
    samples, held = held_phase_error(t, clock, vdd / 2, iso, table.column(HELD_P) - table.column(HELD_N), "rising")
    _, at_edge = sampler_phase_error(t, clock, vdd / 2, iso, "rising")
    return samples, held, at_edge


def settling_fit(search, band, point):
    wave = point["wave"]
    tuning = search.curve(band)
    # The fitted shape's phase counts from a rising zero crossing at stage 0. The ring starts so
    # that the iso output crosses SETTLING_ERROR before the first held point; checked_start
    # then corrects what the fitted ring's own output delay adds.
    first_sample = FIRST_EDGE + point["sample_delay"]
    f_preset = np.interp(point["vctrl"], *zip(*tuning))
    phase0 = (-f_preset * (first_sample - point["skew"] - SETTLING_ERROR - point["iso_delay"])) % 1.0
    extra = point["divider_delay"] - MODEL_DIVIDER_DELAY
    if extra < 1e-12:
        extra += point["ring_period"]
    return {"tuning": tuning, "difference": wave["difference"], "common": wave["common"],
            "phase0": phase0, "divider_extra": extra}


def loop_run_figures(result, n, vdd, kvco, cycles):
    path = result["folder"] / "table.txt"
    options = [str(path), "--n", str(n), "--f-ref", str(F_REF), "--kvco", str(kvco), "--vdd", str(vdd),
               "--ref", "v(ref_pad)", "--clock", "v(ck0)", "--ring-p", ISO_P, "--ring-n", ISO_N, "--vctrl", "v(vctrl)",
               "--supply", "i(vpll)", "--sample-clock", SAMPLE_CLOCK, "--held-p", HELD_P, "--held-n", HELD_N,
               "--cycles", str(cycles)]
    figures = loop_figures(parse_arguments(options))
    table = read_table(path)
    samples, errors, at_edge = sample_errors(table, vdd)
    figures["samples"] = samples
    figures["errors_ps"] = errors * 1e12
    # how far the clock edge trails the held point, over the lock window
    figures["skew_ps"] = float(np.mean(at_edge[-cycles:] - errors[-cycles:]) * 1e12)
    figures["vctrl"] = (table.column("time"), table.column("v(vctrl)"))
    return figures


def cost(result):
    return result["cpu"] / (result["stop"] * 1e9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--n", type=int, default=int(os.environ.get("BOXELDER_N", 16)))
    parser.add_argument("--whole", action="store_true",
                        help="the whole loop on transistors from the preset (make loop) in place of the split pair")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("BOXELDER_CYCLES", 0)),
                        help="reference cycles of the transistor run (whole run: 60 or more for the loop rows)")
    args = parser.parse_args()
    if not 14 <= args.n <= 19:
        raise BenchError(f"N = {args.n} is outside 14 to 19")
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    started = time.monotonic()

    # PRESET
    search = Search(env, args.n)
    band = search.band()
    vctrl = search.vctrl(band)
    point = confirm_point(env, search, band, vctrl, vdd)
    point["vctrl"] = vctrl
    kvco = search.kvco(band, vctrl)
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vctrl:.4f}")
    print(f"preset_offset_mhz = {(point['frequency'] - search.target) / 1e6:.3f}")
    print(f"preset_runs = {search.runs + 1}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"ring_amplitude_v = {point['wave']['amplitude']:.4f}")
    print(f"detector_slope_mv_per_ps = {slope_at_zero(point['wave']['difference'], point['frequency']) * 1e-9:.3f}")
    print(f"divider_delay_ps = {point['divider_delay'] * 1e12:.1f}")
    print(f"sample_delay_ps = {point['sample_delay'] * 1e12:.1f}")

    if args.whole:
        cycles = args.cycles or WHOLE_CYCLES
        first_edge, _ = checked_start(env, band, vctrl, args.n, point, WHOLE_ERROR, vdd)
        stop = first_edge + cycles * T_REF + 0.2e-9
        whole = run(env, "loop", stop, TRANSISTOR_STEPS, band=band, n=args.n, first_edge=first_edge,
                    vctrl_preset=vctrl, saves=LOOP_SAVES)
        figures = loop_run_figures(whole, args.n, vdd, kvco, min(LOCK_CYCLES, cycles - 2))
        print(f"initial_err_ps = {figures['errors_ps'][0]:.2f}")
        print(f"loop_skew_ps = {figures['skew_ps']:.2f}")
        print(f"lock_err_ps = {figures['lock_err_ps']:.3f}")
        print(f"count_err = {figures['count_err']}")
        print(f"spur_dbc = {figures['spur_dbc']:.2f}")
        print(f"edge_spur_dbc = {figures['edge_spur_dbc']:.2f}")
        print(f"power_mw = {figures['power_mw']:.3f}")
        print(f"loop_cycles = {cycles}")
        print(f"loop_max_step_ps = {float(whole['step'].rstrip('p')):g}")
        print(f"loop_rshunt_ohm = {RUN_SHUNT:.0e}")
        print(f"sim_time_ns = {stop * 1e9:.1f}")
        print(f"cpu_s_per_ns = {cost(whole):.2f}")
        print(f"loop_wall_s = {whole['wall']:.0f}")
        print(f"wall_s = {time.monotonic() - started:.0f}")
        print("errors_ps: " + " ".join(f"{e:.2f}" for e in figures["errors_ps"]))
        return

    # SPLIT PAIR
    step_cycles = args.cycles or STEP_CYCLES
    step_edge, point["skew"] = checked_start(env, band, vctrl, args.n, point, STEP_ERROR, vdd)
    fit = settling_fit(search, band, point)
    settling_edge, _ = checked_start(env, band, vctrl, args.n, point, SETTLING_ERROR, vdd, fit=fit)
    settling_stop = settling_edge + SETTLING_CYCLES * T_REF + 0.2e-9
    step_stop = step_edge + step_cycles * T_REF + 0.2e-9
    settling, step = parallel([
        lambda: run(env, "settling", settling_stop, SETTLING_STEPS, band=band, n=args.n, first_edge=settling_edge,
                    vctrl_preset=vctrl, saves=LOOP_SAVES, fit=fit, lanes=False),
        lambda: run(env, "transistor", step_stop, TRANSISTOR_STEPS, band=band, n=args.n, first_edge=step_edge,
                    vctrl_preset=vctrl, saves=LOOP_SAVES),
    ])
    settled = loop_run_figures(settling, args.n, vdd, kvco, LOCK_CYCLES)
    step_lock = LOCK_CYCLES if step_cycles >= 40 else STEP_LOCK_CYCLES
    stepped = loop_run_figures(step, args.n, vdd, kvco, step_lock)

    # A sample late on the ring (positive error) must lower vctrl, and the error must shrink.
    errors = stepped["errors_ps"]
    t, v = stepped["vctrl"]
    moved = np.interp(stepped["samples"][0] + 3 * T_REF, t, v) - vctrl
    right_sign = bool(abs(errors[-1]) < abs(errors[0]) and np.sign(moved) == -np.sign(errors[0]))
    print(f"settling_initial_err_ps = {settled['errors_ps'][0]:.2f}")
    print(f"settling_lock_err_ps = {settled['lock_err_ps']:.3f}")
    print(f"settling_count_err = {settled['count_err']}")
    print(f"transistor_initial_err_ps = {errors[0]:.2f}")
    print(f"transistor_lock_err_ps = {stepped['lock_err_ps']:.3f}")
    print(f"transistor_count_err = {stepped['count_err']}")
    print(f"sample_skew_ps = {point['skew'] * 1e12:.2f}")
    print(f"transistor_skew_ps = {stepped['skew_ps']:.2f}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"lock_err_ps = {max(settled['lock_err_ps'], stepped['lock_err_ps']):.3f}")
    print(f"count_err = {max(settled['count_err'], stepped['count_err'])}")
    print(f"spur_dbc = {stepped['spur_dbc']:.2f}")
    print(f"edge_spur_dbc = {stepped['edge_spur_dbc']:.2f}")
    print(f"power_mw = {stepped['power_mw']:.3f}")
    print(f"settling_cycles = {SETTLING_CYCLES}")
    print(f"transistor_cycles = {step_cycles}")
    print(f"settling_cpu_s_per_ns = {cost(settling):.2f}")
    print(f"transistor_cpu_s_per_ns = {cost(step):.2f}")
    print(f"transistor_max_step_ps = {float(step['step'].rstrip('p')):g}")
    print(f"transient_rshunt_ohm = {RUN_SHUNT:.0e}")
    print(f"settling_wall_s = {settling['wall']:.0f}")
    print(f"transistor_wall_s = {step['wall']:.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print("settling_errors_ps: " + " ".join(f"{e:.2f}" for e in settled["errors_ps"]))
    print("transistor_errors_ps: " + " ".join(f"{e:.2f}" for e in errors))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
