#!/usr/bin/env python3
import argparse
import concurrent.futures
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
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.lock import held_phase_error, sample_skew, sampler_phase_error, window_offset  # noqa: E402
from measure.loop_figures import loop_figures, parse_arguments  # noqa: E402
from measure.ringfit import delay_after, ring_waveform, settled_frequency, slope_at_zero  # noqa: E402
from measure.step_response import (first_pumped, held_point_errors, normalised, ring_start, start_offset,  # noqa: E402
                                   step_mismatch_pct)
from measure.tuning import next_vctrl  # noqa: E402
from measure.waveform import Table, read_table  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
PULSE_CODE = 2               # the register default
WINDOW_MARGIN = 0.2

# ring_en is high for the operating point, which converges far more readily on the balanced ring,
# and low between these times to set the start state
FORCE = (40e-12, 80e-12)
FIRST_EDGE = 2.0e-9          # nominal first reference edge, before the initial-error shift
FIT_START = 1.2e-9           # the ring has its full swing from here
# The open-loop runs end a fraction of a ps off the 1 ps output grid. The ss preset run ending at
# 7 ns stopped at 2 ps with a 2.5e-24 s step on its last point and was repeated at 1 ps.
GRID_OFFSET = 0.37e-12
TUNE_STOP = 4.0e-9 + GRID_OFFSET
# After the kick the ring still runs fast and settles with a time constant of 0.4 to 0.7 ns (tt: 5.4 MHz
# over 1.2 to 4 ns, 18.5 MHz over 0.9 to 1.9 ns). Every open-loop frequency is therefore the settled
# one that measure.ringfit.settled_frequency extrapolates from the crossings, not the window's average.
CONFIRM_STOP = FIRST_EDGE + T_REF + 1.0e-9 + GRID_OFFSET

# PRESET SEARCH
PROBE_BANDS = (4, 12)
NOMINAL_KVCO = 1.2e9         # Hz/V, only for the first step inside the band
KVCO_SPAN = 0.02             # second point of the first step, V
PRESET_TOLERANCE = 1.0e6     # Hz; the sampling loop pulls in a few MHz at most
SEARCH_RUNS = 7
PRESET_TRIES = 3             # preset runs on the loop deck at most

# LOOP RUNS
# The settling run covers the cycles the fitted loop takes to settle within a tenth of its 40 ps
# step, a few more, and the lock window after them. The filter's zero sits near a sixth of the
# bandwidth, so the step undershoots and its tail decays with about R times C1 (125 ns at ss). At ss
# the run is inside a tenth from cycle 32, and the model from cycle 26. The transistor run covers
# ten reference cycles from its first pumped sample, and its count, spur, power and div figures
# read the last of them.
SETTLING_CYCLES = 56
SETTLING_CHUNKS = range(30, SETTLING_CYCLES, 3)   # cycles at which the settling run may end once settled
SETTLED_SHARE = 0.1
SETTLING_ERROR = 40e-12      # first held point this long after the locking crossing
SETTLING_START_TOLERANCE = 4e-12
PLACEMENT_TOLERANCE = 0.5e-12
PLACEMENT_RUNS = 4           # short runs of the settling core at most, to place its first sample
STEP_CYCLES = 10
STEP_ERROR = 20e-12
STEP_WINDOW = 8              # last cycles of the transistor run that its count, spur, power and div figures read
WHOLE_CYCLES = 60
WHOLE_ERROR = 40e-12
LOCK_CYCLES = 20             # cycles the lock figures take at the end of a run
STEP_LOCK_CYCLES = 5         # the same for a whole run of fewer than 40 cycles

# MODEL
# The model runs on the corner's committed fit, checked against the bench's own runs first.
PROCESSES = int(os.environ.get("BOXELDER_PROCESSES", 2))   # ngspice runs at once over the whole bench
LOOP_PROCESSES = 2                                         # the most the loop's own steps run at once
FIT_LIMITS = {"vctrl": 0.1e-3, "frequency": 0.05e6, "sample_delay": 0.5e-12, "divider_delay": 1.0e-12,
              "amplitude": 0.01}
STEP_TESTBENCH = ROOT / "model" / "tb" / "step_tb.sv"
COMPARED_CYCLES = STEP_CYCLES
MODEL_FIRST_TOLERANCE = 0.1e-12   # the model places its first sample by arithmetic

# Trap stops with "timestep too small" at 3 ps and above on the transistor decks (the kit's
# gate-current model, see doc/notes/kit-gate-current-step.md). A run that still stops at 2 ps is
# repeated at 1 ps. The settling run has no transistor edge at the ring frequency. At ff it stops at
# 5 ps 6.12 ns in, where dz_pfd's up_hold switches, and a 30 ns copy ran at 4 ps for 1.5 CPU s/ns
# against 2.0 at 3 ps. At ff some presets also stop at 5 or 4 ps within 40 ps of the shunt release,
# with KLU or Sparse alike, and others do not, so a settling run whose placement needed a finer
# step skips only the 5 ps try.
TRANSISTOR_STEPS = ("2p", "1p")
SETTLING_STEPS = ("5p", "4p", "3p", "2p")
PLACEMENT_STEPS = ("5p", "3p", "2p")

# LOGIC
# The transistor and whole runs take their codes and enables from pll_ctrl through d_cosim. The
# wrapper writes the codes and starts in standby, and the wake input clears standby, so the ring
# leaves its forced state on a reference edge as after a real standby. The operating point sees
# the written codes (loop_ctrl.sv). The reference edges after that one are moved as one, a phase
# step that puts the first pumped sample where the run needs it. The step is found by a short start
# run in which a copy of the wake steps alone (wake_start.sv) drives the same bridges, pin drivers
# and receivers, with the codes from tie cells.
LOGIC_WRAPPER = ROOT / "benches" / "cosim" / "loop_ctrl.sv"
WAKE_COPY = ROOT / "benches" / "cosim" / "wake_start.sv"
LOGIC_SOURCES = ROOT / "rtl"
# A reference vertex on the 1 ps output grid stopped trap with a 2.5e-24 s step in decks with
# XSPICE bridges, so the logic runs' edges sit a fraction of a ps off it.
PRE_EDGE = 0.50037e-9        # first reference edge of a logic run
RESET_RELEASE = 40e-12
# pll_ctrl's register writes, bias wait and standby entry run on a burst of warm-start clock edges
# (loop_ctrl.sv) that ends before the first reference edge. The wake's register write takes one
# more warm tick after the wake input rises, so both logic runs start the ring on reference edge 0
# and enable the pump on edge 1. Taking the write on edge 0 instead cost a reference cycle of the
# stopped ring in the start and transistor runs (about 35 CPU s each at ss).
WARM_TICKS = 16
WARM_FIRST = 60.37e-12
WARM_PERIOD = 20e-12
WAKE = 0.38e-9
WAKE_TICK = 0.42037e-9
START_WAKE = WAKE
RING_START_EDGES = {"ctrl": 0, "copy": 0}
# The start and loop runs are compared on the ring's own crossing, which moves one for one with the
# reference step. The held reading bends away from the null: at ss a 28.9 ps step moved it 24.4 ps.
FIRST_TOLERANCE = 2e-12      # a whole edge or cycle apart would move it far more
HELD_REACH = 30e-12          # held errors beyond this are read from the clock edge in the start run
START_SPAN = 1               # reference edges after the first that the start run covers
LOGIC_DELAY = 10e-12         # d_cosim output delay
BRIDGE_EDGE = 10e-12         # rise and fall of the output bridges, which drive kit inverters
LOGIC_INPUT_LOAD = 2e-15     # F, wire from the analog block to the logic's cells
NOMINAL_GM = 85e-6           # S, gm_pump at typical; only for the shunt's leak offset

# probe points inside pll_core
SAMPLE_CLOCK = "v(xcore.xsamp0.refd)"
ISO_P = "v(xcore.xsamp0.isop)"
ISO_N = "v(xcore.xsamp0.ison)"
RING_P = "v(xcore.ph0p)"
RING_N = "v(xcore.ph0n)"
HELD_P = "v(xcore.hold0p)"
HELD_N = "v(xcore.hold0n)"
PFD_REF = "v(xcore.xpfd.ref_d)"

# OPERATING POINT
# Nets that reach only gates and off devices leave the operating point singular, and only rshunt 1e10
# cures it (doc/notes/loop-operating-point.md). Its leak off the filter would cost about 3 ps of static
# phase offset, so the shunt is raised out of the way a few ps into the transient, where every such net
# has its capacitance. A run whose operating point fails is repeated with the next guess.
RING_GUESS = " ".join(f"v(xcore.ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn")
BIAS_GUESS = "v(xcore.xbias.core_n)=0.33 v(xcore.xbias.core_p)=0.35"
NODE_SETS = (f".nodeset {BIAS_GUESS} {RING_GUESS}", f".nodeset {BIAS_GUESS}")
# The logic runs try the bias guess alone first. It converged at tt and ss, and at ff either guess
# has failed on some presets and not on others (about 20 CPU s lost in the transistor run).
LOGIC_NODE_SETS = NODE_SETS[::-1]
OP_SHUNT = 1e10
RUN_SHUNT = 1e20
SHUNT_RELEASE = 2e-12
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|Transient op failed")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_R_SPREAD", "SIGNOFF_C_SPREAD", "SIGNOFF_WIRE")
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
FITTED = {"ring_vco": "fit_ring_vco", "d2c_buffer": "fit_d2c_buffer", "d2c_dummy": "fit_d2c_dummy",
          "divider": "fit_divider"}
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
              "* the dummies on stages 1 and 3 load the fitted ring as the fitted buffers do",
              ".subckt fit_d2c_dummy vdd vss inp inn",
              "Cinp inp vss 1f",
              "Cinn inn vss 1f",
              ".ends fit_d2c_dummy", "",
              "* FITTED DIVIDER",
              ".subckt fit_divider vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst div",
              "xcount vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst early bhv_divider",
              "aearly [early] [dearly] bhv_adc",
              "alate dearly dlate fit_divider_delay",
              "adiv [dlate] [div] bhv_dac",
              ".ends fit_divider",
              f".model fit_divider_delay d_buffer(rise_delay={fit['divider_extra']:.4g} fall_delay={fit['divider_extra']:.4g})"]
    return "\n".join(lines)


# LOGIC
# pll_ctrl's inputs and outputs in the order of the wrapper's vectors, least significant bit first
LOGIC_INPUTS = ["ref_pad", "div", "outside", "outside_wide", "null_q", "rst_n", "wake", "warm_tick"]
LOGIC_CODES = [("band", 5), ("divn", 5), ("pulse", 3)]
LOGIC_ENABLES = ["ring_en", "pump_en", "fll_en", "iso", "preset", "div_rst"]
LOGIC_INVERTED = {"iso", "div_rst"}    # leave the wrapper active low
LOGIC_FLAGS = ["lock_flag", "cal_fail"]


def verilate(env, name, top, sources):
    """A Verilator library for d_cosim, built by ngspice's vlnggen in the run folder."""
    folder = Path(env["SIGNOFF_DIR"]) / f"{name}_build"
    folder.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", top, *map(str, sources)]
    with open(folder / "build.log", "w") as log:
        code = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    # vlnggen names the library after the first .v file; with .sv sources it is left as .so
    built = folder / ".so"
    if code != 0 or not built.exists():
        raise BenchError(f"{top} did not build: see {folder / 'build.log'}")
    library = folder / f"{name}.so"
    built.replace(library)
    return library


def build_logic(env):
    """pll_ctrl in its wrapper, and the start run's copy of the wake steps."""
    sources = sorted(LOGIC_SOURCES.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {LOGIC_SOURCES}")
    return {"ctrl": verilate(env, "loop_ctrl", "loop_ctrl", [LOGIC_WRAPPER, *sources]),
            "copy": verilate(env, "wake_start", "wake_start", [WAKE_COPY])}


def reference_points(first_edge, stop, vdd, rise, jump=None, shift=0.0):
    """PWL points of the reference: edges from first_edge, those after `jump` moved by `shift`."""
    points = [(0.0, 0.0)]
    edge = first_edge
    while edge < stop:
        at = edge + (shift if jump is not None and edge > jump else 0.0)
        points += [(at, 0.0), (at + rise, vdd), (at + T_REF / 2, vdd), (at + T_REF / 2 + rise, 0.0)]
        edge += T_REF
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def warm_points():
    """PWL points of the warm-start clock: WARM_TICKS pulses of 5 ps edges before the wake, then the wake's own tick."""
    points = [(0.0, 0.0)]
    ticks = [WARM_FIRST + tick * WARM_PERIOD for tick in range(WARM_TICKS)] + [WAKE_TICK]
    for at in ticks:
        points += [(at, 0.0), (at + 5e-12, "{vdd}"), (at + WARM_PERIOD / 2, "{vdd}"), (at + WARM_PERIOD / 2 + 5e-12, 0.0)]
    if points[-5][0] >= WAKE:
        raise BenchError("the warm-start clock runs into the wake")
    if not (WAKE + 20e-12 < WAKE_TICK and points[-1][0] < PRE_EDGE):
        raise BenchError("the wake tick must follow the wake and end before the first reference edge")
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def logic_lines(logic, band, n, vdd):
    """pll_ctrl, or the start run's copy of its wake steps, with bridges, pin drivers and receivers."""
    codes = {"band": band, "divn": n, "pulse": PULSE_CODE}
    # The analog outputs reach the logic through two kit inverters, as they would reach its cells, so
    # a slow edge (the null comparator's latch resolving) gives the bridge one clean crossing.
    if logic["kind"] == "ctrl":
        config = [("vdd_drv" if (codes[name] >> bit) & 1 else "0") for name, width in LOGIC_CODES for bit in range(width)]
        received = [name for name in LOGIC_INPUTS if name not in ("rst_n", "wake", "warm_tick")]
        inputs = [f"rcv_{name}" if name in received else name for name in LOGIC_INPUTS] + config
        pins = [f"{name}{bit}" for name, width in LOGIC_CODES for bit in range(width)] + LOGIC_ENABLES
        flags = LOGIC_FLAGS
        # the wrapper sends each code as its difference from the written one
        inverted = LOGIC_INVERTED | {f"{name}{bit}" for name, width in LOGIC_CODES for bit in range(width)
                                     if (codes[name] >> bit) & 1}
    else:
        received = ["ref_pad"]
        inputs = ["copy_clock" if logic.get("warm") else "rcv_ref_pad", "wake"]
        pins = ["ring_en", "pump_en", "iso", "div_rst"]
        flags = []
        inverted = LOGIC_INVERTED
    digital_in = [f"d_in{index}" for index in range(len(inputs))]
    warm = logic["kind"] == "ctrl" or logic.get("warm")
    digital_out = [f"d_{pin}" for pin in pins] + [f"d_{flag}" for flag in flags]
    wake = WAKE if logic["kind"] == "ctrl" else START_WAKE
    lines = ["* LOGIC",
             "* d_cosim vectors list their most significant bit first",
             f".model logic_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p)",
             f".model logic_ctrl d_cosim(simulation=\"{logic['library']}\" delay={LOGIC_DELAY:.3g})",
             "* levels inverted for the kit inverters that drive the pins, except where the logic inverts or a code bit is set",
             f".model logic_drive dac_bridge(out_low={vdd:.4g} out_high=0 out_undef={vdd / 2:.4g} "
             f"t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g})",
             f".model logic_level dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
             f"t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g})",
             "* the fall at 10 ps is the edge on which Verilator applies the asynchronous reset",
             f"vreset rst_n 0 PWL(0 {{vdd}} 5p {{vdd}} 10p 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {{vdd}})",
             f"vwake wake 0 PWL(0 0 {wake:.6g} 0 {wake + 20e-12:.6g} {{vdd}})",
             *([f"vwarm warm_tick 0 PWL({warm_points()})"] if warm else []),
             # wake_start.sv has no warm-tick input, so its clock is the larger of the received reference
             # and the warm ticks. A digital or gate put its edges on the next time point, 1 ps late.
             *(["Bcopy_clock copy_clock 0 V = max(v(rcv_ref_pad), v(warm_tick))"] if "copy_clock" in inputs else []),
             f"alogic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
             f"alogic [{' '.join(reversed(digital_in))}] [{' '.join(reversed(digital_out))}] logic_ctrl",
             *[f"alogic_{pin} [d_{pin}] [lvl_{pin}] {'logic_level' if pin in inverted else 'logic_drive'}" for pin in pins]]
    if flags:
        lines.append(f"alogic_flag [{' '.join(digital_out[len(pins):])}] [{' '.join(flags)}] logic_level")
    lines += [f"xdrv_{pin} 0 vdd_drv lvl_{pin} {pin} INVxp67_ASAP7_75t_R" for pin in pins]
    # Bare receiver nodes stop trap at a 2 ps step (the kit's gate current on fast, light nodes), so
    # each carries its wire and the logic's input net.
    for name in received:
        lines += [f"xrcv_{name}_1 0 vdd_drv {name} rcv_{name}_b INVx1_ASAP7_75t_R",
                  f"xrcv_{name}_2 0 vdd_drv rcv_{name}_b rcv_{name} INVx1_ASAP7_75t_R",
                  f"Cw_rcv_{name}_b rcv_{name}_b 0 {{0.15f*wire}}",
                  f"Cl_rcv_{name} rcv_{name} 0 {{{LOGIC_INPUT_LOAD * 1e15:g}f*wire}}"]
    return lines, pins


# DECK
def deck(env, *, band, n, stop, first_edge=FIRST_EDGE, pump_on=True, vctrl_preset=None, vctrl_forced=None, saves=(),
         node_set=NODE_SETS[0], max_step="2p", fit=None, lanes=True, logic=None, chunks=()):
    """One loop deck. With `logic` (kind, library, jump, shift) pll_ctrl, or the start run's copy of its
    wake steps, drives its pins and the reference carries the phase step; kit tie cells set the rest."""
    vdd = float(env["SIGNOFF_VDD"])
    rise = 25e-12
    levels = {f"band{i}": b for i, b in zip(range(4, -1, -1), bits(band, 5))}
    levels |= {f"divn{i}": b for i, b in zip(range(4, -1, -1), bits(n, 5))}
    levels |= {f"pulse{i}": b for i, b in zip(range(2, -1, -1), bits(PULSE_CODE, 3))}
    levels |= {"pump_en": int(pump_on and vctrl_forced is None), "fll_en": 0, "iso": int(vctrl_forced is not None), "preset": 0}

    driven = {"ring_en", "div_rst"}
    logic_part = []
    if logic is not None:
        logic_part, pins = logic_lines(logic, band, n, vdd)
        driven = set(pins)

    def pin(name):
        if name in driven:
            return name
        return "tie_hi" if levels[name] else "tie_lo"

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
              "* REFERENCE"]
    if logic is None:
        lines.append(f"vref ref_src 0 PULSE(0 {{vdd}} {first_edge:.6g} {rise:.3g} {rise:.3g} {T_REF / 2 - rise:.6g} {T_REF:.6g})")
    else:
        lines.append(f"vref ref_src 0 PWL({reference_points(PRE_EDGE, stop, vdd, rise, logic['jump'], logic['shift'])})")
    lines += ["rref ref_src ref_pad 200", ""]
    if len(driven) < len(CODE_PINS) + len(ENABLE_PINS) + 2:
        lines += ["* STATIC CODES AND ENABLES",
                  "xtie_hi 0 vdd_drv tie_hi TIEHIx1_ASAP7_75t_R",
                  "xtie_lo 0 vdd_drv tie_lo TIELOx1_ASAP7_75t_R"]
    if logic is None:
        lines += ["* the two that change, from kit inverters",
                  *edge_driver("ring_en", [(0, 1), (FORCE[0], 1), (FORCE[0] + 20e-12, 0), (FORCE[1], 0), (FORCE[1] + 20e-12, 1)], vdd),
                  *edge_driver("div_rst", [(0, 1), (first_edge + 0.5e-9, 1), (first_edge + 0.5e-9 + 20e-12, 0)], vdd)]
    lines += logic_part
    lines += ["",
              "* PLL",
              "xcore vdd_pll 0 ref_pad " + " ".join(pin(name) for name in CODE_PINS[:10]),
              "+ " + " ".join(pin(name) for name in CODE_PINS[10:]) + " ring_en " + " ".join(pin(name) for name in ENABLE_PINS) + " div_rst",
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
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"stop when time > {SHUNT_RELEASE:.3g}",
              f"tran 1p {stop:.6g} 0 {max_step}",
              f"option rshunt={RUN_SHUNT:.0e}",
              "delete all"]
    # A chunked run writes its table so far at each chunk's end and marks it done, so the bench can
    # end the run there (run_chunked).
    for index, end in enumerate(chunks):
        lines += [f"stop when time > {end:.6g}", "resume", f"wrdata table_{index}.txt " + " ".join(saves),
                  f"shell touch chunk_{index}.done", "delete all"]
    lines.append("resume")
    if saves:
        lines.append("wrdata table.txt " + " ".join(saves))
    lines += ["let run_end = time[length(time) - 1]", "echo run_end = $&run_end", ".endc", ".end", ""]
    return "\n".join(lines)


# COST
# CPU seconds of every ngspice run of the bench by its folder name, and the wall time of each step
LEDGER = []
LEDGER_LOCK = threading.Lock()
STEPS = (("tune_", "loop tune"), ("preset", "preset run"), ("start_settling_", "settling placement"),
         ("start_", "start run"), ("settling", "settling run"), ("transistor", "transistor run"), ("loop", "whole run"))


def step_of(name):
    """The step a run belongs to; runs of other scripts through run() (the fit's) count as other."""
    for prefix, step in STEPS:
        if name.startswith(prefix):
            return step
    return "other"


def account(name, cpu):
    with LEDGER_LOCK:
        LEDGER.append((step_of(name), cpu))


def cpu_by_step(ledger):
    """CPU seconds of the ledger's runs summed by step, in the order of STEPS."""
    totals = {}
    for step, cpu in ledger:
        if not (isinstance(cpu, (int, float)) and np.isfinite(cpu) and cpu >= 0):
            raise BenchError(f"the {step} ledger holds a CPU time of {cpu!r}")
        totals[step] = totals.get(step, 0.0) + cpu
    order = [step for _, step in STEPS] + ["other"]
    return {step: totals[step] for step in sorted(totals, key=order.index)}


def process_cpu():
    """CPU seconds of the bench and of every child it has waited for, its ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# RUN
def ngspice(folder, log_path):
    """One ngspice run on one thread; returns its exit code and the CPU seconds it used."""
    with open(log_path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(env, name, stop, steps, text=None, node_sets=NODE_SETS, **settings):
    """One deck in its own folder, tried with each node set and then each maximum step in turn.

    `text(node_set, max_step)` gives the deck where it is not the loop deck of `settings`.
    """
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    cpu = 0.0
    for step in steps:
        for attempt, node_set in enumerate(node_sets):
            if text is None:
                (folder / "deck.sp").write_text(deck(env, stop=stop, node_set=node_set, max_step=step, **settings))
            else:
                (folder / "deck.sp").write_text(text(node_set, step))
            log_path = folder / f"run_{step}_{attempt}.log"
            code, used = ngspice(folder, log_path)
            cpu += used
            account(name, used)
            log = log_path.read_text(errors="replace")
            if not OP_FAILED.search(log):
                break
        if "Timestep too small" not in log:
            break
    if code != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
        raise BenchError(f"ngspice failed in {folder}: see {log_path.name}")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < stop * 0.999:
        raise BenchError(f"the run in {folder} stopped before {stop * 1e9:.2f} ns")
    return {"folder": folder, "step": step, "wall": time.monotonic() - started, "cpu": cpu, "stop": stop, "log": log}


def run_chunked(env, name, stop, steps, chunks, enough, **settings):
    """A loop deck that ends at the first of its chunk ends whose table `enough(path)` accepts.

    ngspice writes the table at each chunk end (deck's chunks), and the run is stopped there once
    the bench has read it. A run that no chunk satisfies goes on to `stop`. Node sets and maximum
    steps are tried as in run(). The record's stop is where the run ended.
    """
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    cpu = 0.0
    ended = None
    for step in steps:
        for attempt, node_set in enumerate(NODE_SETS):
            for old in [*folder.glob("chunk_*.done"), *folder.glob("table_*.txt")]:
                old.unlink()
            (folder / "deck.sp").write_text(deck(env, stop=stop, node_set=node_set, max_step=step, chunks=chunks, **settings))
            log_path = folder / f"run_{step}_{attempt}.log"
            code, used, ended = watched(folder, log_path, len(chunks), enough)
            cpu += used
            account(name, used)
            log = log_path.read_text(errors="replace")
            if ended is not None or not OP_FAILED.search(log):
                break
        if ended is not None or "Timestep too small" not in log:
            break
    if ended is not None:
        (folder / f"table_{ended}.txt").replace(folder / "table.txt")
        return {"folder": folder, "step": step, "wall": time.monotonic() - started, "cpu": cpu, "stop": chunks[ended],
                "log": log, "chunk": ended}
    if code != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
        raise BenchError(f"ngspice failed in {folder}: see {log_path.name}")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < stop * 0.999:
        raise BenchError(f"the run in {folder} stopped before {stop * 1e9:.2f} ns")
    return {"folder": folder, "step": step, "wall": time.monotonic() - started, "cpu": cpu, "stop": stop, "log": log,
            "chunk": None}


def watched(folder, log_path, chunks, enough, poll=0.5):
    """ngspice on one thread, stopped at the first chunk that `enough` accepts.

    Returns the exit code, the CPU seconds and the accepted chunk (None if the run ended by itself).
    wait4 with WNOHANG keeps the child unreaped until its CPU time is read.
    """
    with open(log_path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    index, ended = 0, None
    try:
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if index < chunks and (folder / f"chunk_{index}.done").exists():
                if enough(folder / f"table_{index}.txt"):
                    ended = index
                    process.kill()
                    _, status, usage = os.wait4(process.pid, 0)
                    break
                index += 1
                continue
            time.sleep(poll)
    except BaseException:
        process.kill()
        os.wait4(process.pid, 0)
        process.returncode = -9
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, ended


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max(1, min(len(jobs), PROCESSES))) as pool:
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
        result["settled"] = settled_frequency(t, table.column(RING_P) - table.column(RING_N), FIT_START)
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
        self.settling = {}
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
            self.points[(band, round(vctrl, 6))] = result["settled"]["frequency"]
            self.settling[(band, round(vctrl, 6))] = result["settled"]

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


class RingDeckSearch(Search):
    """The same search on the ring bench's deck (ring, bias, samplers and buffers), as model/fit.py runs
    it. A run there costs about a sixth of a loop deck run, and the deck runs 7 to 20 MHz faster than
    the loaded pll_core at the same vctrl, so loop_preset() moves the result onto the loop deck."""

    def measure(self, pairs):
        import ring as ring_bench
        jobs = [(band, vctrl) for band, vctrl in pairs if (band, round(vctrl, 6)) not in self.points]
        self.runs += len(jobs)
        if self.runs > SEARCH_RUNS + 3:
            raise BenchError(f"the preset search passed {SEARCH_RUNS + 3} runs")

        def job(band, vctrl):
            try:
                figures, _, _ = ring_bench.simulate(self.env, band, vctrl, f"search_b{band}_{vctrl * 1e3:.1f}mV")
            except ring_bench.BenchError as error:
                raise BenchError(f"ring deck at band {band}, {vctrl:.4f} V: {error}") from None
            return figures["f_ghz"] * 1e9

        found = parallel([lambda band=band, vctrl=vctrl: job(band, vctrl) for band, vctrl in jobs])
        for (band, vctrl), frequency in zip(jobs, found):
            self.points[(band, round(vctrl, 6))] = frequency


def slope_near(curve, vctrl):
    """Tuning slope from the nearest measured points either side of vctrl, or the two nearest."""
    below = [p for p in curve if p[0] < vctrl]
    above = [p for p in curve if p[0] > vctrl]
    if below and above:
        (v_a, f_a), (v_b, f_b) = below[-1], above[0]
    else:
        nearest = sorted(curve, key=lambda p: abs(p[0] - vctrl))[:2]
        if len(nearest) < 2:
            raise BenchError("the tuning curve needs two points for its slope")
        (v_a, f_a), (v_b, f_b) = sorted(nearest)
    slope = (f_b - f_a) / (v_b - v_a)
    if not np.isfinite(slope) or slope <= 0:
        raise BenchError(f"the tuning curve does not rise near {vctrl:.4f} V")
    return slope


def loop_preset(env, search, band, start, vdd):
    """The ring deck's preset moved onto the loop deck: one tuning run there at the ring deck's vctrl
    gives the offset between the decks, and preset runs follow until one is within PRESET_TOLERANCE.

    Returns vctrl, the preset run's figures and the tuning run's settled figures.
    """
    tune = open_loop(env, band, start, search.n, f"tune_b{band}_{start * 1e3:.1f}mV")
    curve = search.curve(band)
    vctrl = start - (tune["settled"]["frequency"] - search.target) / slope_near(curve, start)
    for attempt in range(PRESET_TRIES):
        if not search.low <= vctrl <= search.high:
            raise BenchError(f"the loop deck needs {vctrl:.4f} V at band {band}, outside the control window")
        point = confirm_point(env, search, band, vctrl, vdd, "preset" if attempt == 0 else f"preset_{attempt}")
        error = point["frequency"] - search.target
        if abs(error) <= PRESET_TOLERANCE:
            return vctrl, point, tune["settled"]
        vctrl -= error / slope_near(curve, vctrl)
    raise BenchError(f"{PRESET_TRIES} preset runs at band {band} end {error / 1e6:.2f} MHz from {search.target / 1e9:.3f} GHz")


def confirm_point(env, search, band, vctrl, vdd, name="preset"):
    """The preset run: frequency, shape and the delays the fitted models and the start phase need."""
    result = open_loop(env, band, vctrl, search.n, name, confirm=True)
    table, wave = result["table"], result["wave"]
    t = table.column("time")
    level = vdd / 2
    ring_zeros = crossings(t, table.column(RING_P) - table.column(RING_N), 0.0, "rising")
    iso_zeros = crossings(t, table.column(ISO_P) - table.column(ISO_N), 0.0, "rising")
    ref_edges = crossings(t, table.column("v(ref_pad)"), level, "rising")
    samples = crossings(t, table.column(SAMPLE_CLOCK), level, "rising")
    div_edges = crossings(t, table.column("v(div)"), level, "rising")
    settled = result["settled"]
    period = 1 / settled["frequency"]
    late = ring_zeros[ring_zeros > FIT_START]
    if not (ref_edges.size and samples.size and div_edges.size and late.size):
        raise BenchError("the preset run shows no reference edge, sample, divider edge or ring crossing")
    point = {
        "frequency": settled["frequency"],
        "settling": settled,
        "iso_delay": float(np.median(delay_after(iso_zeros[iso_zeros > late[0]], late, period))),
        "sample_delay": float(samples[0] - ref_edges[0]),
        "divider_delay": float(np.median(delay_after(div_edges, late, period))),
        "wave": wave,
    }
    # The sampler holds the isolation output a little before its clock edge (aperture delay and
    # tracking lag). Errors are read from the held value, so the starts allow for that skew.
    point["skew"], _ = sample_skew(t, table.column(SAMPLE_CLOCK), level, table.column(ISO_P) - table.column(ISO_N),
                                   table.column(HELD_P) - table.column(HELD_N))
    point["ring_period"] = period
    return point


# CLOSED-LOOP RUNS
LOOP_SAVES = ["v(ref_pad)", SAMPLE_CLOCK, ISO_P, ISO_N, HELD_P, HELD_N, RING_P, RING_N, "v(ck0)", "v(vctrl)", "v(div)", "i(vpll)",
              PFD_REF]
LOGIC_SAVES = LOOP_SAVES + ["v(lock_flag)", "v(ring_en)", "v(pump_en)"]


def settling_start(env, band, vctrl, n, error, vdd, fit, skew):
    """First reference edge that puts the settling run's first held point `error` after the locking crossing.

    The fitted ring starts from the phase that settling_fit gives, and its own output delay comes on
    top, so short open-loop runs of the settling core read the first sample until it lands within
    PLACEMENT_TOLERANCE. Returns the edge, every try as (edge, held error, clock-edge error) and
    the maximum step the last try ran at.
    """
    edge = FIRST_EDGE
    tries = []
    for attempt in range(PLACEMENT_RUNS):
        result = run(env, f"start_settling_{error * 1e12:.0f}ps_{attempt}", edge + 0.3e-9, PLACEMENT_STEPS, band=band,
                     n=n, pump_on=False, first_edge=edge, vctrl_forced=vctrl, saves=CONFIRM_SAVES, fit=fit, lanes=False)
        table = read_table(result["folder"] / "table.txt")
        _, held, at_edge = sample_errors(table, vdd)
        if not held.size:
            raise BenchError(f"the settling core took no sample in {result['folder']}")
        tries.append((edge, float(held[0]), float(at_edge[0])))
        if abs(held[0] - error) <= PLACEMENT_TOLERANCE:
            return edge, tries, result["step"]
        edge = next_edge(tries, error, skew, quarter_period(table))
    raise BenchError(f"{PLACEMENT_RUNS} runs of the settling core put its first held point "
                     + ", ".join(f"{held * 1e12:.2f}" for _, held, _ in tries)
                     + f" ps after the crossing, not within {PLACEMENT_TOLERANCE * 1e12:.1f} ps of {error * 1e12:.0f} ps")


def quarter_period(table):
    t = table.column("time")
    zeros = crossings(t, table.column(ISO_P) - table.column(ISO_N), 0.0, "rising")
    if zeros.size < 2:
        raise BenchError(f"the isolation output in {table.path} has no whole period")
    return float(np.median(np.diff(zeros))) / 4


def next_edge(tries, error, skew, quarter):
    """The next first reference edge of the settling placement, from its tries (edge, held, at_edge).

    The held error reads a point of the slope and stops at a quarter period either side of the
    crossing, where the slope ends, and it bends toward that end. A try held at an end is therefore
    moved by its clock-edge error less the sampler's skew, which follows the edge one for one. Two
    tries inside the slope give a secant, and a single one a step of its own error.
    """
    values = [value for row in tries for value in row] + [error, skew, quarter]
    if not tries or not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values) or quarter <= 0:
        raise BenchError(f"the settling placement cannot go on from {tries!r}")
    edge, held, at_edge = tries[-1]
    if abs(held) >= quarter * (1 - 1e-6):
        return edge + error + skew - at_edge
    inside = [row for row in tries[:-1] if abs(row[1]) < quarter * (1 - 1e-6) and row[0] != edge]
    if inside:
        slope = (held - inside[-1][1]) / (edge - inside[-1][0])
        if 0.3 < slope < 3:
            return edge + (error - held) / slope
    return edge + error - held


def after(table, start):
    """The rows of a table from `start` on."""
    return Table(table.path, table.names, table.data[table.column("time") >= start])


LOGIC_START_SAVES = CONFIRM_SAVES + ["v(ring_en)", "v(pump_en)"]


def logic_start(env, band, vctrl, n, error, vdd, libraries, skew=None):
    """Reference phase step that puts the first pumped held point `error` after the locking crossing.

    In the start run the copy of the wake steps starts the ring on a reference edge through the same
    bridges, drivers and receivers as pll_ctrl, with an even reference. It gives the sample on the
    edge that enables the pump, the first that the pump acts on, and its held error. The loop run starts its ring the same way on its own edge,
    and every edge after that one moves by the difference. Returns the logic settings of the loop run,
    the time of its first pumped sample and the skew of the clock edge after the held point.
    """
    stop = PRE_EDGE + START_SPAN * T_REF + 0.4e-9      # clear of the falling vertex
    name = f"start_{error * 1e12:.0f}ps"
    result = run(env, name, stop, TRANSISTOR_STEPS, node_sets=LOGIC_NODE_SETS, band=band, n=n, vctrl_preset=vctrl,
                 saves=LOGIC_START_SAVES,
                 logic={"kind": "copy", "library": libraries["copy"], "jump": None, "shift": 0.0, "warm": True})
    table = read_table(result["folder"] / "table.txt")
    t = table.column("time")
    ring_on = crossings(t, table.column("v(ring_en)"), vdd / 2, "rising")
    pump_on = crossings(t, table.column("v(pump_en)"), vdd / 2, "rising")
    edges = crossings(t, table.column("v(ref_pad)"), vdd / 2, "rising")
    if not (ring_on.size and pump_on.size) or edges.size < START_SPAN + 1:
        raise BenchError(f"the start run did not start the ring and enable the pump (see {result['folder']})")
    ring_edge = RING_START_EDGES["copy"]
    if not edges[ring_edge] < ring_on[0] < edges[ring_edge + 1]:
        raise BenchError(f"the start run started its ring after edge {np.searchsorted(edges, ring_on[0]) - 1}, "
                         f"not edge {ring_edge}")
    pumped = after(table, pump_on[0] - 1e-9)
    samples, held, at_edge = sample_errors(pumped, vdd)
    enabling = edges[edges < pump_on[0]][-1]
    first = np.flatnonzero((samples > enabling) & (samples < enabling + T_REF))
    if not first.size:
        raise BenchError("no sample on the edge that enables the pump in the start run")
    first = first[0]
    reading = held[first]
    if skew is not None and abs(reading) > HELD_REACH:
        # The held value bends toward the end of the slope (-37 ps held for -59 ps at the clock edge
        # at ss), so a sample that far out is placed from its clock edge and the preset's skew.
        reading = at_edge[first] - skew
    shift = error - reading

    # the same edge in the loop run
    moved = (RING_START_EDGES["ctrl"] - ring_edge) * T_REF
    settings = {"kind": "ctrl", "library": libraries["ctrl"], "jump": PRE_EDGE + RING_START_EDGES["ctrl"] * T_REF + T_REF / 4,
                "shift": shift, "ring_lead": ring_lead(pumped, samples[first]) - shift}
    return settings, samples[first] + moved + shift, at_edge[first] - held[first]


def ring_lead(table, sample):
    """Time from a sample to the nearest rising zero crossing of stage 0, negative when the crossing comes first."""
    t = table.column("time")
    zeros = crossings(t, table.column(RING_P) - table.column(RING_N), 0.0, "rising")
    if not zeros.size:
        raise BenchError(f"stage 0 never crosses zero in {table.path}")
    return float(zeros[np.argmin(np.abs(zeros - sample))] - sample)


def sample_errors(table, vdd):
    """Sample times, errors from the held value and errors from the clock edge, of sampler 0."""
    t, clock = table.column("time"), table.column(SAMPLE_CLOCK)
    iso = table.column(ISO_P) - table.column(ISO_N)
    samples, held = held_phase_error(t, clock, vdd / 2, iso, table.column(HELD_P) - table.column(HELD_N), "rising")
    _, at_edge = sampler_phase_error(t, clock, vdd / 2, iso, "rising")
    return samples, held, at_edge


def tuning_at(curve, vctrl):
    """Frequency on a measured tuning curve, straight on past its ends."""
    volts, frequencies = zip(*curve)
    if volts[0] <= vctrl <= volts[-1]:
        return float(np.interp(vctrl, volts, frequencies))
    end = volts[0] if vctrl < volts[0] else volts[-1]
    return frequencies[volts.index(end)] + slope_near(curve, vctrl) * (vctrl - end)


def settling_fit(search, band, point, vctrl):
    wave = point["wave"]
    # the ring deck's curve, moved onto the preset run's frequency at its vctrl
    ring_curve = search.curve(band)
    shift = point["frequency"] - tuning_at(ring_curve, point["vctrl"])
    tuning = [(v, f + shift) for v, f in ring_curve]
    # The fitted shape's phase counts from a rising zero crossing at stage 0. The ring starts so
    # that the iso output crosses SETTLING_ERROR before the first held point; settling_start
    # then corrects what the fitted ring's own output delay adds.
    first_sample = FIRST_EDGE + point["sample_delay"]
    f_preset = tuning_at(tuning, vctrl)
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
    # A logic run's errors count from its first pumped sample.
    table = after(read_table(path), result.get("start", 0.0))
    samples, errors, at_edge = sample_errors(table, vdd)
    figures["samples"] = samples
    figures["errors_ps"] = errors * 1e12
    # how far the clock edge trails the held point, over the lock window
    figures["skew_ps"] = float(np.mean(at_edge[-cycles:] - errors[-cycles:]) * 1e12)
    figures["vctrl"] = (table.column("time"), table.column("v(vctrl)"))
    t = table.column("time")
    if "v(lock_flag)" in [name.lower() for name in table.names]:
        raised = crossings(t, table.column("v(lock_flag)"), vdd / 2, "rising")
        figures["lock_flag"] = int(table.column("v(lock_flag)")[-1] > vdd / 2)
        figures["lock_flag_cycle"] = int(np.searchsorted(samples, raised[0])) if raised.size else None
    figures["div_offset_ps"] = window_offset(t, table.column("v(div)"), table.column(PFD_REF), vdd / 2, cycles) * 1e12
    return figures


def shunt_offset(vctrl, slope):
    """Static phase offset that the transient rshunt's leak off both filter nodes costs, s.

    In lock the pump must replace the leak each cycle: Gm times the held voltage (slope times the
    offset) for the pulse width equals the leak over a reference period.
    """
    leak = 2 * vctrl / RUN_SHUNT
    return leak * T_REF / (NOMINAL_GM * (PULSE_CODE + 1) * 50e-12 * slope)


def check_first(table, figures, logic, result):
    """The first pumped sample of a logic run must land where its start run put it; returns the offset."""
    offset = ring_lead(table, figures["samples"][0]) - logic["ring_lead"]
    if abs(offset) > FIRST_TOLERANCE:
        raise BenchError(f"the first pumped sample in {result['folder']} lands {offset * 1e12:+.1f} ps from where the start "
                         f"run put it: pll_ctrl's wake no longer matches wake_start.sv")
    return offset


def cost(result):
    return result["cpu"] / (result["stop"] * 1e9)


# MODEL ON THE SAME STEP
def committed_fit(env, n, band, ring_vctrl, curve, point, path=None):
    """The corner's committed fit (model/fits, from make model), checked against this bench's own runs.

    The fit's search runs on the same ring deck and repeats this bench's search run for run, so a fit
    of the present design holds the same band, vctrl and tuning points, within rounding. Its delays
    and amplitude come from its transfer run at the ring deck's vctrl, 4 to 9 mV from the loop
    preset. Bench preset runs on 7cc1555 and cc10047 agreed with the fits of d477368 within 0.04 ps
    (sampler), 0.29 ps (divider) and 0.2% (amplitude) at every corner, so FIT_LIMITS passes a fresh
    fit and fails one made before a change that moves them. The filter must match the netlist.
    """
    from model.fit import filter_values, subcircuit
    from model.params import FitError, load
    path = Path(path or ROOT / "model" / "fits" / f"{env['SIGNOFF_CORNER']}.json")
    try:
        fit = load(path)
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        passives = filter_values(subcircuit(netlist, "loop_filter"), float(env["SIGNOFF_R_SPREAD"]),
                                 float(env["SIGNOFF_C_SPREAD"]))
    except (OSError, ValueError, FitError) as error:
        raise BenchError(f"the committed fit {path} does not load: {error}") from None
    problems = []
    if fit["corner"] != env["SIGNOFF_CORNER"]:
        problems.append(f"corner {fit['corner']}")
    for key, name in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP"), ("r_spread", "SIGNOFF_R_SPREAD"),
                      ("c_spread", "SIGNOFF_C_SPREAD"), ("wire", "SIGNOFF_WIRE")):
        if not np.isclose(fit[key], float(env[name]), rtol=1e-9, atol=1e-12):
            problems.append(f"{key} {fit[key]:g}, the corner's {float(env[name]):g}")
    if fit["n"] != n or fit["pump"]["code"] != PULSE_CODE:
        problems.append(f"N {fit['n']} and pulse code {fit['pump']['code']}, the bench's {n} and {PULSE_CODE}")
    for key in ("r", "c1", "c2"):
        if not np.isclose(fit["filter"][key], passives[key], rtol=1e-6, atol=0.0):
            problems.append(f"filter {key} {fit['filter'][key]:.6g}, the netlist's {passives[key]:.6g}")
    ring = fit["ring"]
    if ring["band_used"] != band:
        problems.append(f"band {ring['band_used']}, the search's {band}")
    if abs(ring["vctrl"] - ring_vctrl) > FIT_LIMITS["vctrl"]:
        problems.append(f"vctrl {ring['vctrl']:.6f} V, the search's {ring_vctrl:.6f} V")
    for vctrl, frequency in curve:
        same = [f for v, f in ring["tuning"] if abs(v - vctrl) < 1e-6]
        if not same or abs(same[0] - frequency) > FIT_LIMITS["frequency"]:
            found = f"{same[0] / 1e9:.6f} GHz" if same else "no point"
            problems.append(f"{found} at {vctrl:.6f} V, the search's {frequency / 1e9:.6f} GHz")
    for name, fitted, measured, limit in (
            ("sampler delay", fit["sampler"]["delay"], point["sample_delay"], FIT_LIMITS["sample_delay"]),
            ("divider delay", fit["divider"]["delay"], point["divider_delay"], FIT_LIMITS["divider_delay"])):
        if abs(fitted - measured) > limit:
            problems.append(f"{name} {fitted * 1e12:.2f} ps, the preset run's {measured * 1e12:.2f} ps")
    amplitude = point["wave"]["amplitude"]
    if abs(ring["amplitude"] / amplitude - 1) > FIT_LIMITS["amplitude"]:
        problems.append(f"ring amplitude {ring['amplitude'] * 1e3:.1f} mV, the preset run's {amplitude * 1e3:.1f} mV")
    if problems:
        raise BenchError(f"the committed fit {path} does not match this design at {env['SIGNOFF_CORNER']} "
                         f"({'; '.join(problems)}): make model writes it anew")
    return fit


def step_ring_start(table, vdd):
    """The transistor run's ring start, from the edge that starts the ring to its locking crossing at full swing."""
    t = table.column("time")
    return ring_start(t, table.column("v(ref_pad)"), table.column("v(ring_en)"),
                      table.column(ISO_P) - table.column(ISO_N), vdd / 2)


def pumped_errors(table, first_sample, vdd, pulse_start):
    """Held-point errors of the transistor run from the first sample that the pump acts on.

    pump_en reaches gm_pump's gate between the sample and the start of its pulse, so the sample
    on the edge that raises pump_en is pumped in full. It is the run's first pumped sample (at
    first_sample), where the start run put the step. The model's pump_en rises on the edge itself,
    so its first pumped sample is that same sample.
    """
    table = after(table, first_sample - 1e-9 - T_REF)
    samples, held, _ = sample_errors(table, vdd)
    index = first_pumped(samples, table.column("time"), table.column("v(pump_en)"), vdd / 2, pulse_start)
    if abs(samples[index] - first_sample) > 1e-9:
        raise BenchError(f"the first sample that the pump acts on ({samples[index] * 1e9:.3f} ns) is not the run's "
                         f"first pumped sample ({first_sample * 1e9:.3f} ns)")
    return samples[index:], held[index:]


def model_step(fit, errors_ps, started, folder):
    """The model on the transistor run's step: the same first pumped error, ring start and cycle count.

    Both runs' errors are held-point errors here (measure.step_response.held_point_errors), so the
    model's first sample is placed at the transistor run's first error plus the sampler null.
    """
    from model.params import FitError
    from model.run import ModelError, run as run_model
    errors = np.asarray(errors_ps, dtype=float) * 1e-12
    null = fit["sampler"]["null"]
    plusargs = {"step": float(errors[0] + null), "ring_start": float(started), "cycles": int(errors.size)}
    try:
        result = run_model(fit, STEP_TESTBENCH, folder, plusargs)
    except (ModelError, FitError) as error:
        raise BenchError(f"the model's step run failed in {folder}: {error}") from None
    if result["summary"]["failures"]:
        raise BenchError(f"the model's step run in {folder} failed {result['summary']['failures']} assertions")
    model = held_point_errors([cycle["error"] for cycle in result["cycle"]], null)
    if model.size != errors.size:
        raise BenchError(f"the model ran {model.size} cycles, the transistor run {errors.size}")
    if abs(model[0] - errors[0]) > MODEL_FIRST_TOLERANCE:
        raise BenchError(f"the model's first sample is {model[0] * 1e12:.2f} ps from the crossing, "
                         f"the transistor run's {errors[0] * 1e12:.2f} ps")
    return {"errors_ps": model * 1e12, "shift": result["setting"]["shift"], "cpu": result["cpu_s"],
            "folder": folder}


def comparison_rows(transistor_ps, model_ps, cycles):
    """Per-cycle lines: both errors in ps and each as a share of its own step."""
    shares = normalised(np.asarray(transistor_ps[:cycles]) * 1e-12), normalised(np.asarray(model_ps[:cycles]) * 1e-12)
    lines = ["cycle transistor_ps model_ps transistor_share model_share"]
    for index in range(cycles):
        lines.append(f"{index} {transistor_ps[index]:.2f} {model_ps[index]:.2f} "
                     f"{shares[0][index]:.3f} {shares[1][index]:.3f}")
    return lines


def check_ring_edge(table, vdd, edge, where):
    """The logic must start the ring between reference edges `edge` and `edge` + 1."""
    t = table.column("time")
    ring_on = crossings(t, table.column("v(ring_en)"), vdd / 2, "rising")
    edges = crossings(t, table.column("v(ref_pad)"), vdd / 2, "rising")
    if not ring_on.size or edges.size < edge + 2:
        raise BenchError(f"the ring never started in {where}")
    if not edges[edge] < ring_on[0] < edges[edge + 1]:
        raise BenchError(f"the ring in {where} started after edge {np.searchsorted(edges, ring_on[0]) - 1}, not edge {edge}")


def settled_cycle(errors_ps, share=0.1):
    """First cycle from which every error stays within `share` of the first."""
    errors = np.abs(np.asarray(errors_ps, dtype=float))
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise BenchError("a settling response needs two or more finite errors")
    outside = np.flatnonzero(errors > share * errors[0])
    return int(outside[-1] + 1) if outside.size else 0


class Clock:
    """Wall time of each step of the bench; steps that run side by side each keep their own."""

    def __init__(self):
        self.walls = {}
        self.lock = threading.Lock()

    def time(self, step, job):
        started = time.monotonic()
        try:
            return job()
        finally:
            with self.lock:
                self.walls[step] = self.walls.get(step, 0.0) + time.monotonic() - started


def print_costs(clock, extra_cpu, started, cpu_before):
    """CPU and wall seconds of every step, then of the whole bench."""
    steps = cpu_by_step(LEDGER) | extra_cpu
    for step, cpu in steps.items():
        name = step.replace(" ", "_")
        print(f"{name}_cpu_s = {cpu:.0f}")
        if step in clock.walls:
            print(f"{name}_wall_s = {clock.walls[step]:.0f}")
    print(f"bench_cpu_s = {process_cpu() - cpu_before:.0f}")
    print(f"bench_cpu_min = {(process_cpu() - cpu_before) / 60:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}", flush=True)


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
    cpu_before = process_cpu()
    clock = Clock()

    # PRESET
    search = RingDeckSearch(env, args.n)
    before = process_cpu()
    band, ring_vctrl = clock.time("ring search", lambda: (lambda b: (b, search.vctrl(b)))(search.band()))
    ring_cpu = process_cpu() - before
    measured, point, tune = clock.time("preset run", lambda: loop_preset(env, search, band, ring_vctrl, vdd))
    point["vctrl"] = measured
    kvco = slope_near(search.curve(band), measured)
    # One more secant step from the preset run itself. What is left of the preset's offset sets
    # the undershoot, and with it how long the settling run takes: at ff 0.94 MHz left it settling
    # until cycle 23, against cycle 9 at 0.02 MHz.
    vctrl = measured - (point["frequency"] - search.target) / kvco
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vctrl:.4f}")
    print(f"preset_run_vctrl = {measured:.4f}")
    print(f"ring_deck_vctrl = {ring_vctrl:.4f}")
    print(f"preset_offset_mhz = {(point['frequency'] - search.target) / 1e6:.3f}")
    print(f"loop_tune_offset_mhz = {(tune['frequency'] - search.target) / 1e6:.3f}")
    settling = point["settling"]
    print(f"preset_average_offset_mhz = {(settling['average'] - search.target) / 1e6:.3f}")
    print(f"preset_settle_tau_ns = {settling['tau'] * 1e9:.3f}")
    print(f"preset_settle_excess_mhz = {settling['excess'] / 1e6:.2f}")
    print(f"ring_search_runs = {search.runs}")
    print(f"preset_runs = {sum(1 for step, _ in LEDGER if step == 'preset run')}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"ring_amplitude_v = {point['wave']['amplitude']:.4f}")
    slope = slope_at_zero(point['wave']['difference'], point['frequency'])
    print(f"detector_slope_mv_per_ps = {slope * 1e-9:.3f}")
    print(f"divider_delay_ps = {point['divider_delay'] * 1e12:.1f}")
    print(f"sample_delay_ps = {point['sample_delay'] * 1e12:.1f}")
    print(f"rshunt_offset_ps = {shunt_offset(vctrl, slope) * 1e12:.3g}", flush=True)
    before = process_cpu()
    libraries = clock.time("logic build", lambda: build_logic(env))
    extra_cpu = {"ring search": ring_cpu, "logic build": process_cpu() - before}

    if args.whole:
        cycles = args.cycles or WHOLE_CYCLES
        logic, first_sample, _ = clock.time("start run", lambda: logic_start(env, band, vctrl, args.n, WHOLE_ERROR, vdd,
                                                                             libraries, point["skew"]))
        stop = first_sample + cycles * T_REF + 0.2e-9
        whole = clock.time("whole run", lambda: run(env, "loop", stop, TRANSISTOR_STEPS, node_sets=LOGIC_NODE_SETS,
                                                    band=band, n=args.n,
                                                    vctrl_preset=vctrl, saves=LOGIC_SAVES, logic=logic))
        whole["start"] = first_sample - 1e-9
        table = read_table(whole["folder"] / "table.txt")
        check_ring_edge(table, vdd, RING_START_EDGES["ctrl"], whole["folder"])
        figures = loop_run_figures(whole, args.n, vdd, kvco, min(LOCK_CYCLES, cycles - 2))
        offset = check_first(table, figures, logic, whole)
        print(f"first_sample_offset_ps = {offset * 1e12:.2f}")
        print(f"initial_err_ps = {figures['errors_ps'][0]:.2f}")
        print(f"loop_skew_ps = {figures['skew_ps']:.2f}")
        print(f"lock_err_ps = {figures['lock_err_ps']:.3f}")
        print(f"count_err = {figures['count_err']}")
        print(f"spur_dbc = {figures['spur_dbc']:.2f}")
        print(f"edge_spur_dbc = {figures['edge_spur_dbc']:.2f}")
        print(f"power_mw = {figures['power_mw']:.3f}")
        print(f"lock_flag = {figures['lock_flag']}")
        if figures["lock_flag_cycle"] is not None:
            print(f"lock_flag_cycle = {figures['lock_flag_cycle']}")
        print(f"div_offset_ps = {figures['div_offset_ps']:.1f}")
        print(f"reference_step_ps = {logic['shift'] * 1e12:.1f}")
        print(f"loop_cycles = {cycles}")
        print(f"loop_max_step_ps = {float(whole['step'].rstrip('p')):g}")
        print(f"loop_rshunt_ohm = {RUN_SHUNT:.0e}")
        print(f"sim_time_ns = {stop * 1e9:.1f}")
        print(f"cpu_s_per_ns = {cost(whole):.2f}")
        print(f"loop_wall_s = {whole['wall']:.0f}")
        print("errors_ps: " + " ".join(f"{e:.2f}" for e in figures["errors_ps"]))
        print_costs(clock, extra_cpu, started, cpu_before)
        return

    # SPLIT PAIR
    step_cycles = args.cycles or STEP_CYCLES
    # A committed fit that does not match stops only the model comparison, after every other figure.
    problems = []
    try:
        model_fit = committed_fit(env, args.n, band, ring_vctrl, search.curve(band), point)
    except BenchError as error:
        model_fit = None
        problems.append(str(error))
    try:
        # STARTS
        # The settling core's first guess takes the preset run's sampler skew.
        fit = settling_fit(search, band, point, vctrl)
        (logic, step_sample, step_skew), (settling_edge, tries, placed_step) = parallel([
            lambda: clock.time("start run", lambda: logic_start(env, band, vctrl, args.n, STEP_ERROR, vdd, libraries,
                                                                          point["skew"])),
            lambda: clock.time("settling placement", lambda: settling_start(env, band, vctrl, args.n, SETTLING_ERROR, vdd,
                                                                            fit, point["skew"])),
        ])

        # LOOP RUNS
        # The settling run ends at the first chunk end where it has settled and has its lock window
        # after that.
        chunks = [settling_edge + cycles * T_REF + 0.2e-9 for cycles in SETTLING_CHUNKS]
        settling_stop = settling_edge + SETTLING_CYCLES * T_REF + 0.2e-9
        step_stop = step_sample + step_cycles * T_REF + 0.2e-9

        def settled_enough(path):
            try:
                _, errors, _ = sample_errors(read_table(path), vdd)
                return errors.size > LOCK_CYCLES and settled_cycle(errors * 1e12, SETTLED_SHARE) <= errors.size - LOCK_CYCLES
            except (BenchError, MeasureError):
                return False

        settling, step = parallel([
            lambda: clock.time("settling run", lambda: run_chunked(
                env, "settling", settling_stop, SETTLING_STEPS[0 if placed_step == SETTLING_STEPS[0] else 1:], chunks,
                settled_enough, band=band, n=args.n, first_edge=settling_edge, vctrl_preset=vctrl, saves=LOOP_SAVES,
                fit=fit, lanes=False)),
            lambda: clock.time("transistor run", lambda: run(env, "transistor", step_stop, TRANSISTOR_STEPS,
                                                             node_sets=LOGIC_NODE_SETS, band=band,
                                                             n=args.n, vctrl_preset=vctrl, saves=LOGIC_SAVES, logic=logic)),
        ])

        # SETTLING RUN
        settled = loop_run_figures(settling, args.n, vdd, kvco, LOCK_CYCLES)
        settling_cycles = settled["errors_ps"].size
        start_error = settled["errors_ps"][0] - SETTLING_ERROR * 1e12
        print("settling_placement_ps: " + " ".join(f"{held * 1e12:.2f}" for _, held, _ in tries))
        print(f"settling_placement_runs = {len(tries)}")
        print(f"settling_initial_err_ps = {settled['errors_ps'][0]:.2f}")
        print(f"settling_start_err_ps = {start_error:.2f}", flush=True)
        # Every figure is printed before a failed check stops the bench.
        try:
            start_offset(settled["errors_ps"] * 1e-12, SETTLING_ERROR, SETTLING_START_TOLERANCE, "settling run")
        except MeasureError as error:
            problems.append(str(error))

        # TRANSISTOR RUN
        step["start"] = step_sample - 1e-9
        table = read_table(step["folder"] / "table.txt")
        check_ring_edge(table, vdd, RING_START_EDGES["ctrl"], step["folder"])
        stepped = loop_run_figures(step, args.n, vdd, kvco, min(STEP_WINDOW, step_cycles))
        offset = check_first(table, stepped, logic, step)

        # A sample late on the ring (positive error) must lower vctrl, and the error must shrink.
        errors = stepped["errors_ps"]
        t, v = stepped["vctrl"]
        moved = np.interp(stepped["samples"][0] + 3 * T_REF, t, v) - vctrl
        right_sign = bool(abs(errors[-1]) < abs(errors[0]) and np.sign(moved) == -np.sign(errors[0]))
        print(f"settling_lock_err_ps = {settled['lock_err_ps']:.3f}")
        print(f"settling_count_err = {settled['count_err']}")
        settled_at = settled_cycle(settled["errors_ps"], SETTLED_SHARE)
        print(f"settling_settled_cycle = {settled_at}")
        # A lock window that opens before the run has settled would judge the settling, not the lock.
        if settled_at > settling_cycles - LOCK_CYCLES:
            problems.append(f"the settling run stays outside a tenth of its step until cycle {settled_at}, after its "
                            f"lock window opened at cycle {settling_cycles - LOCK_CYCLES}")
        print(f"transistor_initial_err_ps = {errors[0]:.2f}")
        print(f"first_sample_offset_ps = {offset * 1e12:.2f}")
        print(f"transistor_last_err_ps = {stepped['lock_err_ps']:.3f}")
        print(f"transistor_count_err = {stepped['count_err']}")
        print(f"sample_skew_ps = {step_skew * 1e12:.2f}")
        print(f"preset_sample_skew_ps = {point['skew'] * 1e12:.2f}")
        print(f"transistor_skew_ps = {stepped['skew_ps']:.2f}")
        print(f"transistor_right_sign = {int(right_sign)}")
        # The transistor run is still settling from its step in its last cycles, so the lock figure is
        # the settling run's; the transistor run gives the count, the sign and its last error beside it.
        print(f"lock_err_ps = {settled['lock_err_ps']:.3f}")
        print(f"count_err = {max(settled['count_err'], stepped['count_err'])}")
        print(f"spur_dbc = {stepped['spur_dbc']:.2f}")
        print(f"edge_spur_dbc = {stepped['edge_spur_dbc']:.2f}")
        print(f"power_mw = {stepped['power_mw']:.3f}")
        print(f"transistor_lock_flag = {stepped['lock_flag']}")
        if stepped["lock_flag_cycle"] is not None:
            print(f"transistor_lock_flag_cycle = {stepped['lock_flag_cycle']}")
        print(f"transistor_div_offset_ps = {stepped['div_offset_ps']:.1f}")
        print(f"transistor_reference_step_ps = {logic['shift'] * 1e12:.1f}")
        print(f"settling_cycles = {settling_cycles}")
        print(f"settling_lock_cycles = {LOCK_CYCLES}")
        print(f"transistor_cycles = {step_cycles}")
        print(f"transistor_window_cycles = {min(STEP_WINDOW, step_cycles)}")
        print(f"settling_sim_ns = {settling['stop'] * 1e9:.1f}")
        print(f"transistor_sim_ns = {step_stop * 1e9:.1f}")
        print(f"settling_cpu_s_per_ns = {cost(settling):.2f}")
        print(f"transistor_cpu_s_per_ns = {cost(step):.2f}")
        print(f"settling_max_step_ps = {float(settling['step'].rstrip('p')):g}")
        print(f"transistor_max_step_ps = {float(step['step'].rstrip('p')):g}")
        print(f"transient_rshunt_ohm = {RUN_SHUNT:.0e}")
        print("settling_errors_ps: " + " ".join(f"{e:.2f}" for e in settled["errors_ps"]))
        print("transistor_errors_ps: " + " ".join(f"{e:.2f}" for e in errors), flush=True)

        # MODEL ON THE SAME STEP
        model_cpu = 0.0
        if model_fit is not None:
            started_ring = step_ring_start(table, vdd)
            pumped_samples, pumped = pumped_errors(table, stepped["samples"][0], vdd, model_fit["pump"]["start"])
            pumped = pumped * 1e12
            compared = min(COMPARED_CYCLES, step_cycles)
            if pumped.size < compared:
                raise BenchError(f"the transistor run has {pumped.size} pumped cycles, the model comparison takes {compared}")
            pumped = pumped[:compared]
            model = model_step(model_fit, pumped, started_ring, Path(env["SIGNOFF_DIR"]) / "model_step")
            model_cpu = model["cpu"]
            mismatch = step_mismatch_pct(pumped * 1e-12, model["errors_ps"] * 1e-12, compared)
            print(f"step_mismatch_pct = {mismatch:.2f}")
            print(f"step_mismatch_cycles = {compared}")
            print(f"transistor_pumped_initial_err_ps = {pumped[0]:.2f}")
            print(f"transistor_pumped_before_first = {int(pumped_samples[0] < stepped['samples'][0] - 1e-9)}")
            print(f"model_initial_err_ps = {model['errors_ps'][0]:.2f}")
            print(f"model_sampler_null_ps = {model_fit['sampler']['null'] * 1e12:.2f}")
            print(f"model_ring_start_ps = {started_ring * 1e12:.2f}")
            print(f"model_reference_shift_ps = {model['shift'] * 1e12:.2f}")
            print(f"model_cycles = {model['errors_ps'].size}")
            print(f"model_fit = {model_fit['generated_by']}")
            print("model_errors_ps: " + " ".join(f"{e:.2f}" for e in model["errors_ps"]))
            print("step response over the compared cycles (ps after the locking crossing, share of each run's own step):")
            for line in comparison_rows(pumped, model["errors_ps"], compared):
                print(line)
    except (BenchError, MeasureError):
        # A failed bench still prints what its runs cost up to the failure.
        print_costs(clock, extra_cpu, started, cpu_before)
        raise
    print_costs(clock, extra_cpu | {"model": model_cpu}, started, cpu_before)
    if problems:
        raise BenchError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
