#!/usr/bin/env python3
import concurrent.futures
import datetime
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.lock import held_phase_error, sample_skew  # noqa: E402
from measure.relock import (band_guess, calibration_band, local_slope, periodic_transfer, settle_edge,  # noqa: E402
                            start_correction, undisturbed_errors, wake_kick, wake_phases, wake_recovery,
                            window_error, worst)
from measure.ringfit import delay_after, ring_waveform  # noqa: E402
from measure.tuning import next_vctrl  # noqa: E402
from measure.waveform import read_table  # noqa: E402
from model import fit as fitting  # noqa: E402
from model import run as model_run  # noqa: E402
from model.params import FitError, check, save  # noqa: E402

loop_bench = fitting.loop_bench
ring_bench = fitting.ring_bench

N = 16
F_REF = loop_bench.F_REF
T_REF = 1 / F_REF
TARGET = N * F_REF
PULSE_CODE = loop_bench.PULSE_CODE

# TUNING
PROBE_BANDS = (4, 12)
NOMINAL_KVCO = 1.7e9         # Hz/V, only for the first step inside the band
# The wake run reads the ring 4 to 21 MHz below the target at the vctrl found here and takes the
# offset out of its phase, so the search stops within 3 MHz rather than the loop bench's 1 MHz.
TUNE_TOLERANCE = 3.0e6       # Hz
SIDE_STEP = 0.015            # V, the point added where the search left one side of vctrl empty
TUNE_RUNS = 12               # ring runs allowed for band and vctrl together

# WAKE STEPS
# These follow rtl/standby.sv, as its copy benches/cosim/wake_start.sv does in the wake run: the
# edge that takes wake, then ring_en on the next (WAKE_RING), then pump_en PUMP_CYCLES edges later
# (WAKE_PUMP). The sample on the edge that raises pump_en is pumped, because pump_en gates the pulse
# that follows the sample.
RING_EDGE = 1                # edges after the one that takes wake
PUMP_CYCLES = 1              # reference periods from the ring's start edge to the first pumped sample

# WAKE RUN
# The operating point is the forced ring, so the edge that takes wake comes early and the ring's
# start edge only WAKE_GAP after it. The edges after the ring's start keep the reference period up
# to the first pumped sample. The sampler transfer follows on edges two ring periods plus a twelfth
# apart, since at one period the ring's crossings moved by up to 15 ps.
WAKE_AT = 0.1e-9
WAKE_EDGE = 0.25e-9
WAKE_GAP = 0.3e-9
REGULAR_EDGES = RING_EDGE + PUMP_CYCLES + 1
TRANSFER_POINTS = 12
TRANSFER_CYCLES = 2
# The buffer couplings come out of standby charged to the forced state and recover with about
# 1.5 ns, and a coupling off its trip point loads the ring differently. One more reference edge
# therefore follows the transfer, END_CYCLES reference periods after the first pumped sample, and
# the model starts from the phase and frequency there. That edge must carry a real sample, because
# a sample's own switch charge moves the isolation stage's crossings that follow it.
END_CYCLES = 2
RING_SETTLE = 0.8e-9         # s after ring_en rises before crossings are counted
SWITCH_GUARD = 20e-12        # s before a sample from which its own switch charge moves the crossings
# The model interpolates the transfer linearly, and the chord through the null between the points
# either side read 3.5 to 8.0 mV/ps at tt depending on where they fell. The fit keeps a sum of odd
# harmonics through the points instead (doc/notes/relock-transfer-fit.md).
TRANSFER_HARMONICS = 5
TRANSFER_STEPS = 48          # points of the kept table over one period
TRANSFER_RESIDUAL = 10e-3    # V rms about the fit, beyond which the points do not make one smooth curve
# The last sample moves the isolation stage's next crossing by up to 20 ps, and a sample with no
# crossing after it is dropped, so the run goes on for a ring period and a half past the last edge.
RUN_TAIL = 0.4e-9
WAKE_SAVES = ["v(ref_pad)", "v(xsamp0.refd)", "v(xsamp0.isop)", "v(xsamp0.ison)", "v(hold0p)", "v(hold0n)",
              "v(ph0p)", "v(ph0n)", "v(div)", "v(ring_en)", "v(pump_en)", "v(xgm.pulse)", "v(div_rst)", "v(ck0)",
              "v(xvco.start)"]

# KICK AT WAKE
# Two copies of the pump side of pll_core share one run: one closes iso after the specification's
# standby, the other after a standby long enough for the pump node to settle at 125 C (about 40 us
# at ss).
KICK_STANDBYS = (10e-6, 100e-6)
KICK_WINDOW = 2e-9           # s after iso falls, about one R C2
KICK_LEAD = 0.1e-9           # s before iso falls, ahead of its driver's input edge
KICK_TAIL = 5e-9             # s simulated after the last iso edge
KICK_STEP = 50e-9            # s, largest step

# BLOCK DECKS
# Each deck runs at the largest step that held its figures at ss and -40 C, and again at the finer
# steps if it fails there. gm_pump at 6 ps moved gm by +1.3% and the pulse at code 2 by -1.4 ps
# against 2 ps, and took 10.7 CPU s where 2 ps took 34.1. dz_pfd stopped early at 6 ps, so it
# starts at 4 ps (33.3 against 62.3 CPU s, its dead zone within 0.6 ps and centre within 1.6 ps).
# At ff the gm_pump deck fails at 6 ps and runs again at 4 ps.
PUMP_STEPS = ("6p", "4p", "2p")
PFD_STEPS = ("4p", "2p")

# MODEL RUN
PHASES = 16
STANDBY = 10e-6
CYCLES = 100                 # reference edges from wake that each phase runs
# A model that never locks before standby would otherwise run to pll_model's default limit. The
# scenario needs about 2750 reference cycles (10 us of standby is 2500).
CYCLE_LIMIT = 4000
TOLERANCE = 5e-12
WINDOW = (40, 80)
TESTBENCH = ROOT / "model" / "tb" / "relock_tb.sv"
MODEL_WORKERS = 2


class RelockError(Exception):
    pass


def spice_slots():
    """ngspice runs at once, from BOXELDER_SPICE_PROCESSES (model/fit.py's default when unset)."""
    text = os.environ.get("BOXELDER_SPICE_PROCESSES", "")
    if not text:
        return fitting.PROCESSES
    if not text.isdigit() or int(text) < 1:
        raise RelockError(f"BOXELDER_SPICE_PROCESSES={text!r} is not a whole number of 1 or more")
    return int(text)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CPU BY STEP
# model/fit.py books every block deck by its folder's name; the relock bench's own decks are added
# to its list. The ring runs report no CPU time of their own, so they are what the measurement
# leaves after every booked run, the wake run and the logic build.
OWN_STEPS = (("vmid", "vmid"), ("filter_ring_leak", "ring leak"), ("wake_kick", "kick"))
STEP_ORDER = ("ring runs", "wake run", "pump", "pfd", "null", "fll", "leak", "ring leak", "kick", "vmid", "logic",
              "other", "model")


def cpu_steps(costs, wake_cpu, logic_cpu, measured, model):
    steps = {step: entry["cpu_s"] for step, entry in costs.items()}
    steps["wake run"] = wake_cpu
    steps["logic"] = logic_cpu
    booked = sum(steps.values())
    if measured < booked - 1.0:
        raise RelockError(f"the measurement took {measured:.1f} CPU s, less than the {booked:.1f} s of its booked runs")
    steps["ring runs"] = max(measured - booked, 0.0)
    steps["model"] = model
    unknown = sorted(set(steps) - set(STEP_ORDER))
    if unknown:
        raise RelockError(f"CPU booked under steps with no place in the list: {', '.join(unknown)}")
    return {step: steps[step] for step in STEP_ORDER if step in steps}


def print_cpu(steps):
    for step, cpu in steps.items():
        print(f"cpu_{step.replace(' ', '_')}_s = {cpu:.1f}")


def coarse_first(steps, measure, *arguments):
    """A block measurement at each of `steps` in turn until one runs, and the step it ran at."""
    failure = None
    for step in steps:
        try:
            return measure(*arguments, max_step=step), step
        except fitting.FitRunError as error:
            failure = error
    raise failure


# BIAS
def measure_vmid(env, folder):
    body = "\n".join(["vdd vdd 0 {vdd}",
                      "xbias vdd 0 ib_ring ib_s0 ib_s1 ib_s2 ib_s3 ib_pump ib_fll vmid vbn_buf bias",
                      "Nring ib_ring ib_ring 0 0 nmos_lvt l=40n nfin=8",
                      ".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35",
                      ".options rshunt=1e10",
                      ".control", "set num_threads=1", "op", "echo vmid = $&v(vmid)", "echo run_done = 1", ".endc"])
    figures, where = fitting.run_deck(folder, "vmid", fitting.block_deck(env, "bias: vmid", body))
    return fitting.need(figures, ["vmid"], where)[0]


# LEAKAGE
# The ring's input stays on the filter in standby, so its gates leak into the held vctrl as well.
# model/fit.py's leakage deck leaves the ring out, so the ring is added to a copy of its body.
RING_LEAK_GUESSES = ("", ".nodeset " + " ".join(f"v(ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn"))


def ring_leak_body(env, vctrl, code, band, guess):
    body = fitting.leak_body(env, vctrl, code)
    if body.count(".control") != 1 or "vctrl_f" not in body or "ib_ring" not in body:
        raise RelockError("model/fit.py's leakage deck no longer has the nodes the ring is added to")
    ties = {1: "tie_hi", 0: "tie_lo"}
    ring = [f'.include "{ROOT}/analog/ring_vco.sp"', guess,
            "* ring stopped by ring_en, its input on the held filter",
            f"xvco vdd 0 {' '.join(ties[bit] for bit in loop_bench.bits(band, 5))} vctrl_f tie_lo ib_ring "
            "ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco"]
    return body.replace(".control", "\n".join(ring) + "\n.control", 1)


def measure_ring_leak(env, folder, vctrl, code, band):
    failure = None
    for guess in RING_LEAK_GUESSES:
        text = fitting.block_deck(env, "loop_filter and ring input: held leakage in standby",
                                  ring_leak_body(env, vctrl, code, band, guess))
        try:
            figures, where = fitting.run_deck(folder, "filter_ring_leak", text, stop=fitting.LEAK_TIME)
        except fitting.FitRunError as error:
            failure = error
            continue
        return fitting.need(figures, ["leak", "vmid"], where)
    raise failure


def kick_body(env, vctrl, code):
    """Loop filter, gm_pump, fll_pump, sampler and bias as in pll_core, held in standby from vctrl and
    woken by a kit inverter on iso, once for each of KICK_STANDBYS."""
    vdd = float(env["SIGNOFF_VDD"])
    ties = {1: "tie_hi", 0: "tie_lo"}
    codes = " ".join(ties[(code >> bit) & 1] for bit in (2, 1, 0))
    stop = max(KICK_STANDBYS) + KICK_TAIL
    lines = ["* The standby currents are a few pA, so gmin and abstol are lowered, and the shunt that the",
             "* operating point needs at -40 C is raised out of the way once the transient has started.",
             "* Gear, since trap rang on the pump node as iso closed, at steps far above its time constant.",
             f".options method=gear abstol=1e-15 gmin=1e-15 rshunt={loop_bench.OP_SHUNT:.0e}",
             "vdd vdd 0 {vdd}",
             "xtie_hi 0 vdd tie_hi TIEHIx1_ASAP7_75t_R",
             "xtie_lo 0 vdd tie_lo TIELOx1_ASAP7_75t_R",
             "* samplers hold a ring at its common mode, since the ring is stopped",
             "vring ring 0 0.51"]
    saves = []
    for index, standby in enumerate(KICK_STANDBYS):
        name = f"_{index}"
        lines += ["",
                  f"* STANDBY OF {standby * 1e6:g} US",
                  f".nodeset v(xbias{name}.core_n)=0.33 v(xbias{name}.core_p)=0.35",
                  f"xbias{name} vdd 0 ib_ring{name} ib_samp{name} ib_s1{name} ib_s2{name} ib_s3{name} ib_pump{name} "
                  f"ib_fll{name} vmid{name} vbn_buf{name} bias",
                  f"Nring{name} ib_ring{name} ib_ring{name} 0 0 nmos_lvt l=40n nfin=8",
                  f"xs{name} vdd 0 tie_lo ring ring ib_samp{name} holdp{name} holdn{name} sampler",
                  f"xgm{name} vdd 0 tie_lo holdn{name} holdp{name} {codes} tie_lo ib_pump{name} pump{name} gm_pump",
                  f"xfll{name} vdd 0 tie_lo tie_lo tie_lo ib_fll{name} pump{name} fll_pump",
                  f"Cw_pump{name} pump{name} 0 {{0.15f*wire}}",
                  f"viso{name} iso_in{name} 0 PWL(0 0 {standby:.9g} 0 {standby + 20e-12:.9g} {vdd:.4g})",
                  f"xiso{name} 0 vdd iso_in{name} iso{name} INVxp67_ASAP7_75t_R",
                  f"Cw_iso{name} iso{name} 0 {{0.15f*wire}}",
                  f"xfilt{name} vdd 0 pump{name} vctrl{name} iso{name} tie_lo vmid{name} loop_filter",
                  "* the pump node starts at vctrl, as when iso is set",
                  f".ic v(vctrl{name})={vctrl:.6g} v(xfilt{name}.zero)={vctrl:.6g} v(pump{name})={vctrl:.6g}"]
        saves += [f"v(vctrl{name})", f"v(pump{name})", f"v(iso{name})"]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "stop when time > 20n",
              f"tran 10n {stop:.9g} 0 {KICK_STEP:.3g}",
              f"option rshunt={loop_bench.RUN_SHUNT:.0e}",
              "delete all",
              "resume",
              "wrdata kick.txt " + " ".join(saves),
              "let run_end = time[length(time) - 1]", "echo run_end = $&run_end", "echo run_done = 1",
              ".endc"]
    return "\n".join(lines), stop


def kick_figures(table, vdd):
    """For each standby: the kick, and the pump node less vctrl and its drift over the last tenth
    before iso falls."""
    t = table.column("time")
    found = []
    for index, standby in enumerate(KICK_STANDBYS):
        vctrl, pump, iso = table.columns(f"v(vctrl_{index})", f"v(pump_{index})", f"v(iso_{index})")
        kick = wake_kick(t, vctrl, iso, vdd / 2, KICK_WINDOW, KICK_LEAD)
        close = crossings(t, iso, vdd / 2, "falling")[0] - KICK_LEAD
        offset = np.interp(close, t, pump - vctrl)
        drift = (np.interp(close, t, pump) - np.interp(close - standby / 10, t, pump)) / (standby / 10)
        found.append({"standby": standby, "kick": kick, "offset": float(offset), "drift": float(drift)})
    return found


def measure_kick(env, folder, vctrl, code):
    body, stop = kick_body(env, vctrl, code)
    text = fitting.block_deck(env, "pump node charge at wake: kick on vctrl as iso closes", body)
    _, where = fitting.run_deck(folder, "wake_kick", text, stop=stop)
    return kick_figures(read_table(where / "kick.txt"), float(env["SIGNOFF_VDD"]))


# TUNING
class Tuning:
    """Band and vctrl that calibration and lock would leave, from ring bench runs at the corner."""

    def __init__(self, env, vmid, low, high):
        self.env = env
        self.vmid = vmid
        self.low, self.high = low, high
        self.points = {}
        self.runs = 0

    def measure(self, pairs):
        jobs = [(band, round(vctrl, 6)) for band, vctrl in pairs if (band, round(vctrl, 6)) not in self.points]
        self.runs += len(jobs)
        if self.runs > TUNE_RUNS:
            raise RelockError(f"band and vctrl took more than {TUNE_RUNS} ring runs")

        def one(band, vctrl):
            tag = f"b{band}_{vctrl * 1e3:.1f}mV"
            figures, _, _ = fitting.GATE.run(fitting.SEARCH, lambda: ring_bench.simulate(self.env, band, vctrl, tag))
            return band, vctrl, figures["f_ghz"] * 1e9

        with concurrent.futures.ThreadPoolExecutor(max(1, len(jobs))) as pool:
            for band, vctrl, frequency in pool.map(lambda job: one(*job), jobs):
                self.points[(band, vctrl)] = frequency

    def at_vmid(self):
        return [(band, f) for (band, v), f in self.points.items() if v == round(self.vmid, 6)]

    def band(self):
        self.measure([(band, self.vmid) for band in PROBE_BANDS])
        while True:
            chosen = calibration_band(self.at_vmid(), TARGET)
            if chosen is not None:
                return chosen
            guess = band_guess(self.at_vmid(), TARGET)
            measured = {band for band, _ in self.at_vmid()}
            # the pair around the target, so the choice between c and c + 1 is made on measured counts
            wanted = [band for band in (guess, guess + 1 if self.frequency(guess) < TARGET else guess - 1)
                      if 0 <= band <= 31 and band not in measured] if guess in measured else [guess]
            if not wanted:
                raise RelockError(f"no band pair brackets {TARGET / 1e9:.3f} GHz at vmid")
            self.measure([(band, self.vmid) for band in wanted])

    def frequency(self, band, vctrl=None):
        return self.points[(band, round(self.vmid if vctrl is None else vctrl, 6))]

    def curve(self, band):
        return sorted((v, f) for (b, v), f in self.points.items() if b == band)

    def vctrl(self, band):
        first = self.vmid + (TARGET - self.frequency(band)) / NOMINAL_KVCO
        self.measure([(band, min(max(first, self.low), self.high))])
        while True:
            closest = min(self.curve(band), key=lambda point: abs(point[1] - TARGET))
            if abs(closest[1] - TARGET) <= TUNE_TOLERANCE:
                break
            guess = next_vctrl(self.curve(band), TARGET, self.low, self.high)
            if (band, round(guess, 6)) in self.points:
                raise RelockError(f"band {band} gets no closer than {(closest[1] - TARGET) / 1e6:.2f} MHz to "
                                  f"{TARGET / 1e9:.3f} GHz inside the window")
            self.measure([(band, guess)])
        vctrl = closest[0]

        # one point either side for the slope
        sides = [v for v, _ in self.curve(band)]
        missing = []
        if not any(vctrl - 2 * SIDE_STEP <= v < vctrl for v in sides):
            missing.append(vctrl - SIDE_STEP)
        if not any(vctrl < v <= vctrl + 2 * SIDE_STEP for v in sides):
            missing.append(vctrl + SIDE_STEP)
        self.measure([(band, v) for v in missing])
        return vctrl


def band_ends(curve, low, high):
    """The measured tuning line extended to both window ends."""
    (v_a, f_a), (v_b, f_b) = curve[0], curve[1]
    (v_c, f_c), (v_d, f_d) = curve[-2], curve[-1]
    bottom = f_a + (low - v_a) * (f_b - f_a) / (v_b - v_a)
    top = f_c + (high - v_c) * (f_d - f_c) / (v_d - v_c)
    return bottom, top


# WAKE RUN
def reference_edges(first_edge, ring_start_gap, regular, transfer_spacing, count, recovery):
    """Edges of the wake run: the edge that takes wake, the ring's start edge `ring_start_gap` later,
    then edges one reference period apart, then the transfer's edges, and last the edge `recovery`
    reference periods after the ring's start edge."""
    edges = [first_edge] + [first_edge + ring_start_gap + index * T_REF for index in range(regular - 1)]
    edges += [edges[-1] + (index + 1) * transfer_spacing for index in range(count)]
    last = first_edge + ring_start_gap + recovery * T_REF
    if not last > edges[-1] + T_REF / 4:
        raise RelockError(f"the recovery edge at {last * 1e9:.3f} ns does not clear the transfer's last edge")
    return edges + [last]


def reference_pwl(edges, rise, vdd):
    """PWL points of a reference with these rising edges, high for half the time to the next edge."""
    points = [(0.0, 0.0)]
    for edge, following in zip(edges, list(edges[1:]) + [edges[-1] + T_REF]):
        if not following > edge + 2 * rise:
            raise RelockError("reference edges closer than two rise times")
        high = min(T_REF, following - edge) / 2
        points += [(edge, 0.0), (edge + rise, vdd), (edge + high, vdd), (edge + high + rise, 0.0)]
    return " ".join(f"{t:.9g} {v:.4g}" for t, v in points)


def wake_deck(env, band, vctrl, library, node_set, shunt, max_step, stop, reference):
    vdd = float(env["SIGNOFF_VDD"])
    logic = {"kind": "copy", "library": library, "jump": None, "shift": 0.0}
    logic_part, _ = loop_bench.logic_lines(logic, band, N, vdd)
    text = "\n".join(logic_part)
    text, count = re.subn(r"(?m)^vwake wake 0 PWL\(.*\)$",
                          f"vwake wake 0 PWL(0 0 {WAKE_AT:.6g} 0 {WAKE_AT + 20e-12:.6g} {{vdd}})", text)
    if count != 1:
        raise RelockError("the loop bench's logic lines have no single wake source to move")
    ties = {1: "tie_hi", 0: "tie_lo"}
    band_pins = " ".join(ties[bit] for bit in loop_bench.bits(band, 5))
    divn_pins = " ".join(ties[bit] for bit in loop_bench.bits(N, 5))
    pulse_pins = " ".join(ties[bit] for bit in loop_bench.bits(PULSE_CODE, 3))
    lines = [f"* relock wake at {env['SIGNOFF_CORNER']}, band {band}, vctrl {vctrl:.4f} V",
             f'.include "{env["SIGNOFF_HEADER"]}"',
             f'.include "{env["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/analog/ring_vco.sp"',
             f".options method=trap klu rshunt={shunt:.0e}",
             node_set,
             "",
             "* SUPPLIES",
             "vpll vdd 0 {vdd}",
             "vdrv vdd_drv 0 {vdd}",
             "xtie_hi 0 vdd_drv tie_hi TIEHIx1_ASAP7_75t_R",
             "xtie_lo 0 vdd_drv tie_lo TIELOx1_ASAP7_75t_R",
             "",
             "* REFERENCE, AS INTO PLL_CORE",
             f"vref ref_src 0 PWL({reference})",
             "rref ref_src ref_pad 200",
             "xref1 0 vdd ref_pad refb INVx2_ASAP7_75t_R",
             "xref2 0 vdd refb ref INVx4_ASAP7_75t_R",
             "Cw_refb refb 0 {0.15f*wire}",
             "Cw_ref ref 0 {0.15f*wire}",
             "xcmp1 0 vdd ref cmp1 INVx1_ASAP7_75t_R",
             "xcmp2 0 vdd cmp1 cmp2 INVx1_ASAP7_75t_R",
             "xcmp3 0 vdd cmp2 cmp3 INVx1_ASAP7_75t_R",
             "xcmp4 0 vdd cmp3 cmp_clk INVx1_ASAP7_75t_R",
             "Cw_cmp1 cmp1 0 {0.15f*wire}",
             "Cw_cmp2 cmp2 0 {0.15f*wire}",
             "Cw_cmp3 cmp3 0 {0.15f*wire}",
             "Cw_cmpclk cmp_clk 0 {0.15f*wire}",
             "",
             "* BIAS",
             "xbias vdd 0 ib_ring ib_samp0 ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias",
             "Nfll ib_fll ib_fll 0 0 nmos_slvt l=20n nfin=2",
             "",
             "* RING, HELD AT THE LOCK VOLTAGE",
             f"vctrl vctrl 0 {vctrl:.6f}",
             f"xvco vdd 0 {band_pins} vctrl ring_en ib_ring ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco",
             "",
             "* SAMPLERS, NULL COMPARATOR AND PUMP",
             *[f"xsamp{stage} vdd 0 ref ph{stage}p ph{stage}n ib_samp{stage} hold{stage}p hold{stage}n sampler"
               for stage in range(4)],
             "Cw_hold1p hold1p 0 {0.15f*wire}",
             "Cw_hold1n hold1n 0 {0.15f*wire}",
             "Cw_hold3p hold3p 0 {0.15f*wire}",
             "Cw_hold3n hold3n 0 {0.15f*wire}",
             "xnull vdd 0 cmp_clk hold2n hold2p null_q null_comparator",
             "xnull_load 0 vdd null_q null_b INVx1_ASAP7_75t_R",
             "* the pump's output is held at vctrl, as the filter would hold it",
             f"xgm vdd 0 ref hold0n hold0p {pulse_pins} pump_en ib_pump pump gm_pump",
             f"vpump pump 0 {vctrl:.6f}",
             "",
             "* CLOCK BUFFERS AND DIVIDER, AS IN PLL_CORE WITHOUT THE LANE INPUTS",
             "xbuf0 vdd 0 ph0p ph0n ck0 vbn_buf d2c_buffer",
             "xbuf180 vdd 0 ph0n ph0p ck180 vbn_buf d2c_buffer",
             "xbuf90 vdd 0 ph2p ph2n ck90 vbn_buf d2c_buffer",
             "xbuf270 vdd 0 ph2n ph2p ck270 vbn_buf d2c_buffer",
             "xdmy1a vdd 0 ph1p ph1n d2c_dummy",
             "xdmy1b vdd 0 ph1n ph1p d2c_dummy",
             "xdmy3a vdd 0 ph3p ph3n d2c_dummy",
             "xdmy3b vdd 0 ph3n ph3p d2c_dummy",
             *[f"Cl_{name} {name} 0 {{2f*wire}}" for name in ("ck0", "ck90", "ck180", "ck270")],
             *[f"xdcp{name} 0 vdd {name} dcp{name} INVx2_ASAP7_75t_R" for name in ("ck90", "ck180", "ck270")],
             f"xdiv vdd 0 ck0 {divn_pins} div_rst div divider",
             "Cw_div div 0 {0.15f*wire}",
             "",
             text,
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"stop when time > {loop_bench.SHUNT_RELEASE:.3g}",
             f"tran 1p {stop:.6g} 0 {max_step}",
             f"option rshunt={loop_bench.RUN_SHUNT:.0e}",
             "delete all",
             "resume",
             "wrdata table.txt " + " ".join(WAKE_SAVES),
             "let run_end = time[length(time) - 1]",
             "echo run_end = $&run_end",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


# The forced ring's operating point fails with the loop deck's guesses at -40 C, so a run that fails
# there is repeated with the next guess and shunt, as the ring bench does.
BIAS_GUESS = "v(xbias.core_n)=0.33 v(xbias.core_p)=0.35"
RING_GUESS = " ".join(f"v(ph{stage}{side})={{0.74*vdd}}" for stage in range(4) for side in "pn")
OPERATING_POINTS = ((f".nodeset {BIAS_GUESS} {RING_GUESS}", 1e10), (f".nodeset {BIAS_GUESS}", 1e10),
                    (f".nodeset {BIAS_GUESS} {RING_GUESS}", 1e9), ("", 1e9), (f".nodeset {RING_GUESS}", 1e9))


def run_wake_deck(env, text, stop):
    """The wake deck tried with each operating-point guess and then each maximum step in turn."""
    folder = Path(env["SIGNOFF_DIR"]) / "wake"
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    for step in loop_bench.TRANSISTOR_STEPS:
        for attempt, (node_set, shunt) in enumerate(OPERATING_POINTS):
            (folder / "deck.sp").write_text(text(node_set, shunt, step))
            log_path = folder / f"run_{step}_{attempt}.log"
            code, used = fitting.GATE.run(fitting.SEARCH, lambda: loop_bench.ngspice(folder, log_path))
            cpu += used
            log = log_path.read_text(errors="replace")
            if not loop_bench.OP_FAILED.search(log):
                break
        if "Timestep too small" not in log:
            break
    if code != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
        raise RelockError(f"ngspice failed in {folder}: see {log_path.name}")
    end = re.search(r"run_end = (\S+)", log)
    if not end or float(end[1]) < stop * 0.999:
        raise RelockError(f"the run in {folder} stopped before {stop * 1e9:.2f} ns")
    return {"folder": folder, "step": step, "cpu": cpu, "attempts": attempt + 1}


def measure_wake(env, band, vctrl, library):
    """First pumped sample after the ring leaves its forced state, then the sampler transfer, on transistors."""
    vdd = float(env["SIGNOFF_VDD"])
    f_guess = TARGET
    period = 1 / f_guess
    first_edge = WAKE_EDGE
    spacing = TRANSFER_CYCLES * period + period / TRANSFER_POINTS
    edges = reference_edges(first_edge, WAKE_GAP, REGULAR_EDGES, spacing, TRANSFER_POINTS, PUMP_CYCLES + END_CYCLES)
    reference = reference_pwl(edges, 25e-12, vdd)
    stop = edges[-1] + RUN_TAIL

    def text(node_set, shunt, max_step):
        return wake_deck(env, band, vctrl, library, node_set, shunt, max_step, stop, reference)

    result = run_wake_deck(env, text, stop)
    figures = wake_figures(read_table(result["folder"] / "table.txt"), vdd, result["folder"])
    return figures | {"cpu": result["cpu"], "stop": stop, "step": result["step"], "attempts": result["attempts"]}


def wake_figures(table, vdd, where):
    t = table.column("time")
    level = vdd / 2
    ring_on = crossings(t, table.column("v(ring_en)"), level, "rising")
    pump_on = crossings(t, table.column("v(pump_en)"), level, "rising")
    ref_edges = crossings(t, table.column("v(ref_pad)"), level, "rising")
    clock = table.column("v(xsamp0.refd)")
    iso = table.column("v(xsamp0.isop)") - table.column("v(xsamp0.ison)")
    held = table.column("v(hold0p)") - table.column("v(hold0n)")
    if not (ring_on.size and pump_on.size) or ref_edges.size < REGULAR_EDGES:
        raise RelockError(f"the wake run did not start the ring and enable the pump (see {where})")
    if not ref_edges[RING_EDGE] < ring_on[0] < ref_edges[RING_EDGE + 1]:
        raise RelockError(f"the wake run started its ring after edge {np.searchsorted(ref_edges, ring_on[0]) - 1}, "
                          f"not edge {RING_EDGE}")

    # RING AFTER ITS START
    running = ring_on[0] + RING_SETTLE
    regular_end = ref_edges[REGULAR_EDGES - 1]
    wave = ring_waveform(t, table.column("v(ph0p)"), table.column("v(ph0n)"), running)
    frequency = wave["frequency"]
    period = 1 / frequency

    # FIRST PUMPED SAMPLE
    samples, held_errors = held_phase_error(t, clock, level, iso, held, "rising")
    # pump_en rises a little after the sampling edge that follows the ring's start, and gates the
    # pump pulse, which starts later still. The first pumped sample is the first whose pulse lasts
    # half of a full pulse (the first transfer edge's) or more.
    pulse = table.column("v(xgm.pulse)")

    def pulse_width(index):
        end = min(samples[index] + 1e-9, samples[index + 1] if index + 1 < samples.size else t[-1])
        inside = (t >= samples[index]) & (t <= end)
        return float(np.sum(np.diff(t[inside]) * (pulse[inside][1:] > level)))

    candidates = np.flatnonzero((samples > ring_on[0]) & (samples < regular_end + 0.2e-9))
    if not candidates.size or candidates[-1] + 1 >= samples.size:
        raise RelockError(f"no sample on a regular edge after the ring's start, or none after it (see {where})")
    widths = [pulse_width(index) for index in candidates]
    full = pulse_width(candidates[-1] + 1)
    if not full > 10e-12:
        raise RelockError(f"the pump gave no pulse on the first transfer edge of the wake run (see {where})")
    pumped = [index for index, width in zip(candidates, widths) if width >= 0.5 * full]
    if not pumped:
        raise RelockError(f"no sample on a regular edge after the ring's start was pumped (see {where})")
    first = pumped[0]
    first_pulse = widths[list(candidates).index(first)]

    # ERRORS
    # A sample's switch charge moves the isolation stage's crossings that follow it closely, by up to
    # about 20 ps next to the crossing, while the held value was taken before. Every error from the
    # first pumped sample on is therefore read against the crossings before the sample.
    iso_zeros = crossings(t, iso, 0.0, "rising")
    iso_zeros = iso_zeros[iso_zeros > ring_on[0] + 0.5e-9]
    try:
        sample_error = undisturbed_errors(samples[first:], iso_zeros, SWITCH_GUARD)
    except MeasureError as error:
        raise RelockError(f"the wake run's sample errors (see {where}): {error}") from None

    # The search leaves the ring up to TUNE_TOLERANCE off, which moves the first sample by that share
    # of the time since the ring started. The error is taken back to the target frequency.
    ring_zeros = crossings(t, table.column("v(ph0p)") - table.column("v(ph0n)"), 0.0, "rising")
    early = ring_zeros[(ring_zeros > running) & (ring_zeros < samples[first])]
    if early.size < 8:
        raise RelockError(f"{early.size} ring crossings before the first pumped sample, 8 needed")
    start_frequency = (early.size - 1) / (early[-1] - early[0])
    correction = start_correction(samples[first] - ring_on[0], start_frequency, TARGET)
    first_edge_index = int(np.argmin(np.abs(ref_edges - samples[first])))
    if ref_edges[first_edge_index] > samples[first]:
        first_edge_index -= 1

    # RECOVERY
    # The ring's frequency in every reference cycle from its start to the last edge, which carries
    # the last sample. The end frequency stands for the held vctrl's own settled frequency, which
    # the search left up to TUNE_TOLERANCE and the ring bench's short window off the target. The
    # model's ring runs at the target at the lock voltage, so the end phase is taken back over the
    # whole time since the start.
    grid = [float(samples[first] + index * T_REF) for index in range(END_CYCLES + 1)]
    last = int(np.argmin(np.abs(samples - grid[-1])))
    if abs(samples[last] - grid[-1]) > 20e-12:
        raise RelockError(f"no sample {END_CYCLES} reference periods after the first pumped one (see {where})")
    grid[-1] = float(samples[last])
    try:
        recovery = wake_recovery(ring_zeros, ring_on[0], RING_SETTLE, grid, sample_error[last - first], TARGET)
    except MeasureError as error:
        raise RelockError(f"the wake run's recovery (see {where}): {error}") from None

    # SAMPLER TRANSFER
    held_at = np.interp(samples[first:] + fitting.HELD_SETTLE, t, held)
    try:
        transfer, residual = periodic_transfer(list(zip(sample_error, held_at)), period, TRANSFER_HARMONICS,
                                               TRANSFER_STEPS)
    except MeasureError as error:
        raise RelockError(f"the wake run's sampler transfer (see {where}): {error}") from None
    if residual > TRANSFER_RESIDUAL:
        raise RelockError(f"the wake run's transfer points lie {residual * 1e3:.1f} mV rms about their fit, "
                          f"over {TRANSFER_RESIDUAL * 1e3:g} mV (see {where})")
    null, slope = fitting.null_and_slope(transfer, period)

    # DELAYS
    delay = float(samples[first] - ref_edges[first_edge_index])
    ring_zeros = ring_zeros[ring_zeros > running]
    release = divider_release(t, table.column("v(ref_pad)"), table.column("v(div_rst)"), table.column("v(ck0)"),
                              table.column("v(div)"), level, ring_on[0])
    # The first div edge follows the divider's own reset release, not a counted ck0 edge.
    div_edges = crossings(t, table.column("v(div)"), level, "rising")
    div_edges = div_edges[div_edges > release["at"]][1:]
    if not div_edges.size:
        raise RelockError(f"the divider gave no counted edge after its release (see {where})")
    divider_delay = float(np.median(delay_after(div_edges, ring_zeros, period)))
    release["release_grid"] = float(div_edges[0] - release["at"] + release["release"] - T_REF)
    skew, _ = sample_skew(t, clock, level, iso, held)
    sample_errors = [(float(at), error) for at, error in zip(samples[first:], sample_error)]
    return release | {"first_edge_error": sample_error[0] + float(correction), "first_held_error": float(held_errors[first] + correction),
            "correction": float(correction), "start_frequency": float(start_frequency),
            "model_error": recovery["start_error"], "end_correction": recovery["correction"],
            "end_frequency": recovery["end_frequency"], "grid": grid, "cycle_frequency": recovery["frequencies"],
            "ring_on": float(ring_on[0]), "sample_errors": sample_errors,
            "first_edge": first_edge_index - RING_EDGE, "pump_late": float(pump_on[0] - samples[first]),
            "first_pulse": first_pulse, "full_pulse": full,
            "frequency": frequency, "amplitude": wave["amplitude"], "transfer": transfer, "null": null,
            "slope": slope, "transfer_residual": residual, "delay": delay, "divider_delay": divider_delay,
            "skew": float(skew)}


def divider_release(t, reference, div_rst, ck0, div, level, after):
    """Where div_rst falls after `after`, from the reference edge before it, and the first ck0 and div
    rising edges after it."""
    falls = crossings(t, div_rst, level, "falling")
    falls = falls[falls > after]
    if falls.size != 1:
        raise RelockError(f"div_rst fell {falls.size} times after the ring started, once expected")
    release = falls[0]
    edges = crossings(t, reference, level, "rising")
    edges = edges[edges < release]
    clocks = crossings(t, ck0, level, "rising")
    clocks = clocks[clocks > release]
    divs = crossings(t, div, level, "rising")
    divs = divs[divs > release]
    if not (edges.size and clocks.size and divs.size):
        raise RelockError("no reference edge before div_rst's release, or no ck0 or div edge after it")
    return {"at": float(release), "release": float(release - edges[-1]), "release_ck0": float(clocks[0] - release),
            "release_div": float(divs[0] - edges[-1])}


# FIT
def measure(env, folder):
    folder = Path(folder)
    env = dict(env, SIGNOFF_DIR=str(folder))
    fitting._gate_loop_runs()
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    low, high = loop_bench.WINDOW_MARGIN, vdd - loop_bench.WINDOW_MARGIN
    r_spread, c_spread = float(env["SIGNOFF_R_SPREAD"]), float(env["SIGNOFF_C_SPREAD"])
    passives = fitting.filter_values(fitting.subcircuit(Path(env["SIGNOFF_NETLIST"]).read_text(), "loop_filter"),
                                     r_spread, c_spread)

    # The logic build runs alone, so its CPU time can be told apart from the ring runs'.
    before = cpu_seconds()
    library = loop_bench.verilate(env, "wake_start", "wake_start", [loop_bench.WAKE_COPY])
    logic_cpu = cpu_seconds() - before

    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        blocks = pool.submit(lambda: (coarse_first(PUMP_STEPS, fitting.measure_pump, env, folder, PULSE_CODE),
                                      coarse_first(PFD_STEPS, fitting.measure_pfd, env, folder),
                                      fitting.measure_null(env, folder)))
        vmid = measure_vmid(env, folder)
        tuning = Tuning(env, vmid, low, high)
        band = tuning.band()
        vctrl = tuning.vctrl(band)
        leak = pool.submit(measure_ring_leak, env, folder, vctrl, PULSE_CODE, band)
        filter_leak = pool.submit(fitting.measure_leak, env, folder, vctrl, PULSE_CODE)
        kick = pool.submit(measure_kick, env, folder, vctrl, PULSE_CODE)
        fll = pool.submit(fitting.measure_fll, env, folder, vctrl)
        wake = measure_wake(env, band, vctrl, library)
        leak_current, standby_vmid = leak.result()
        filter_leak_current, _ = filter_leak.result()
        (pump, pump_step), (pfd, pfd_step), comparator = blocks.result()
        fll = fll.result()
        kick = kick.result()

    curve = tuning.curve(band)
    slope = local_slope(curve, vctrl)
    reach = max(vctrl - curve[0][0], curve[-1][0] - vctrl)
    steepest = max((f_b - f_a) / (v_b - v_a) for (v_a, f_a), (v_b, f_b) in zip(curve, curve[1:]))
    bottom, top = band_ends(curve, low, high)
    fit = {
        "generated_by": "",
        "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "temp": temp, "r_spread": r_spread, "c_spread": c_spread,
        "wire": float(env["SIGNOFF_WIRE"]), "f_ref": F_REF, "n": N,
        # Only band_used is measured: every band repeats its line, and the relock testbench fails a run that
        # leaves band_used. The run is at the fit's own temperature, so no drift is measured.
        "ring": {"v_low": low, "v_high": high, "bands": [[bottom, top]] * 32, "bands_measured": [band],
                 "band_used": band, "vctrl": vctrl, "tuning": [[v, f] for v, f in curve], "kvco": slope,
                 "kvco_max": steepest, "kvco_reach": reach,
                 "amplitude": wake["amplitude"], "temp_coefficient": 0.0},
        "sampler": {"delay": wake["delay"], "slope": wake["slope"], "null": wake["null"], "transfer": wake["transfer"]},
        "pump": pump,
        "filter": {**passives, "leak": leak_current, "vmid": standby_vmid},
        "divider": {"delay": wake["divider_delay"]},
        "pfd": pfd,
        "fll": fll,
        "null": comparator,
        "cost": {"wall_s": 0.0, "cpu_s": 0.0},
    }
    fit["generated_by"] = (f"benches/relock.py through signoff sim at {fit['corner']}, {temp:g} C, "
                           f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; "
                           "band_used only, no temperature drift")
    return check(fit), {"vmid": vmid, "tuning": tuning, "wake": wake, "filter_leak": filter_leak_current, "kick": kick,
                        "logic_cpu": logic_cpu, "steps": {"pump": pump_step, "pfd": pfd_step}}


# MODEL
def lock_point(fit):
    """Error at which one pump pulse carries no charge, near the sampler's null."""
    transfer = np.array(fit["sampler"]["transfer"])
    pump = np.array(fit["pump"]["transfer"])
    null = fit["sampler"]["null"]
    errors = np.linspace(null - 30e-12, null + 30e-12, 6001)
    charge = np.interp(np.interp(errors, transfer[:, 0], transfer[:, 1]), pump[:, 0], pump[:, 1])
    turns = np.flatnonzero(np.diff(np.sign(charge)) != 0)
    if not turns.size:
        raise RelockError("the pump's charge does not change sign within 30 ps of the sampler's null")
    index = turns[np.argmin(np.abs(errors[turns] - null))]
    return float(errors[index] - charge[index] * (errors[index + 1] - errors[index]) / (charge[index + 1] - charge[index]))


def phase_figures(result, limit):
    """Settle edge and window error of one wake phase from its model output, errors from the lock point."""
    setting = result["setting"]
    for key in ("lock_point", "standby_time", "entry_vctrl", "wake_vctrl"):
        if key not in setting:
            raise RelockError(f"the model run printed no {key}")
    if setting["standby_time"] < STANDBY:
        raise RelockError(f"the model's standby lasted {setting['standby_time'] * 1e6:.3f} us, under {STANDBY * 1e6:g} us")
    records = result["cycle"]
    if not records:
        raise RelockError("the model run printed no cycle after wake")
    if any(key not in record for record in records for key in ("outside", "outside_wide")):
        raise RelockError("a cycle line of the model run has no dz_pfd flags")
    edges = [record["edge"] for record in records]
    errors = [record["error"] - setting["lock_point"] for record in records]
    if edges[-1] < limit:
        raise RelockError(f"the model run ended on edge {edges[-1]}, before {limit}")
    failed = len(result["assertion"]) > 0
    settled = limit if failed else settle_edge(edges, errors, TOLERANCE, limit)
    locked = [record["edge"] for record in records if record["locked"] == 1]
    return {"cycles": settled, "err": window_error(edges, errors, *WINDOW), "first": errors[0],
            "assertions": [record["name"] for record in result["assertion"]],
            "lock_edge": locked[0] if locked else limit,
            "outside": sum(record["outside"] for record in records),
            "outside_wide": sum(record["outside_wide"] for record in records),
            "droop": setting["entry_vctrl"] - setting["wake_vctrl"], "lock_point": setting["lock_point"]}


def run_model(fit, folder, wake_error, kick):
    period = 1 / TARGET
    phases = wake_phases(wake_error, period, PHASES)
    start = lock_point(fit)

    def one(index_phase):
        index, phase = index_phase
        result = model_run.run(fit, TESTBENCH, Path(folder) / f"phase_{index:02d}",
                               {"wake": phase, "lock_error": start, "standby": STANDBY, "cycles": CYCLES,
                                "temperature": fit["temp"], "cycle_limit": CYCLE_LIMIT, "kick": kick})
        return phase, phase_figures(result, CYCLES)

    with concurrent.futures.ThreadPoolExecutor(MODEL_WORKERS) as pool:
        results = list(pool.map(one, enumerate(phases)))
    return start, results


def print_release(wake):
    print(f"div_release_ps = {wake['release'] * 1e12:.1f}")
    print(f"div_release_to_ck0_ps = {wake['release_ck0'] * 1e12:.1f}")
    print(f"div_first_edge_ps = {wake['release_div'] * 1e12:.1f}")
    print(f"div_first_edge_periods = {wake['release_div'] * TARGET:.3f}")
    print(f"div_grid_ps = {wake['release_grid'] * 1e12:.1f}")
    print(f"div_grid_periods = {wake['release_grid'] * TARGET:.3f}")


def print_recovery(wake, start):
    """One line a reference cycle after the ring's start, then one for every sample from the first
    pumped one on, errors from `start`."""
    for index, (at, frequency) in enumerate(zip(wake["grid"], wake["cycle_frequency"])):
        print(f"wake cycle {index + 1}: ring {frequency / 1e9:.5f} GHz, {(frequency - wake['end_frequency']) / wake['end_frequency'] * 1e6:+.0f} ppm "
              f"from the last cycle, to {(at - wake['ring_on']) * 1e9:.3f} ns after ring_en")
    for at, error in wake["sample_errors"]:
        print(f"wake sample at {(at - wake['ring_on']) * 1e9:.3f} ns after ring_en, error {(error - start) * 1e12:+.2f} ps")


def print_kick(kicks):
    settled = kicks[-1]
    print(f"wake_kick_mv = {settled['kick'] * 1e3:.4f}")
    print(f"wake_kick_standby_us = {settled['standby'] * 1e6:g}")
    for entry in kicks:
        tag = f"{entry['standby'] * 1e6:g}us"
        print(f"wake_kick_{tag}_mv = {entry['kick'] * 1e3:.4f}")
        print(f"pump_node_{tag}_mv = {entry['offset'] * 1e3:.3f}")
        print(f"pump_drift_{tag}_mv_per_us = {entry['drift'] * 1e-3:.4f}")


def kick_only(env, folder, started, cpu_start):
    """The filter leak and the kick at vmid alone, where no band reaches the target."""
    env = dict(env, SIGNOFF_DIR=str(folder))
    vmid = measure_vmid(env, folder)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        leak = pool.submit(fitting.measure_leak, env, folder, vmid, PULSE_CODE)
        kick = pool.submit(measure_kick, env, folder, vmid, PULSE_CODE)
        filter_leak, _ = leak.result()
        kicks = kick.result()
    print(f"kick and filter leak alone, on the schematic at {env['SIGNOFF_CORNER']}, {float(env['SIGNOFF_TEMP']):g} C, "
          f"vctrl at vmid; no relock figures")
    print(f"vmid_v = {vmid:.4f}")
    print(f"filter_leak_pa = {filter_leak * 1e12:.2f}")
    print_kick(kicks)
    print(f"cpu_s = {cpu_seconds() - cpu_start:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


def wake_only(env, folder, started, cpu_start):
    """Band, vctrl and the wake run alone, for the divider's release."""
    env = dict(env, SIGNOFF_DIR=str(folder))
    vdd = float(env["SIGNOFF_VDD"])
    library = loop_bench.verilate(env, "wake_start", "wake_start", [loop_bench.WAKE_COPY])
    vmid = measure_vmid(env, folder)
    tuning = Tuning(env, vmid, loop_bench.WINDOW_MARGIN, vdd - loop_bench.WINDOW_MARGIN)
    band = tuning.band()
    vctrl = tuning.vctrl(band)
    wake = measure_wake(env, band, vctrl, library)
    print(f"wake run alone, on the schematic at {env['SIGNOFF_CORNER']}, {float(env['SIGNOFF_TEMP']):g} C; no relock figures")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"wake_edge_error_ps = {wake['first_edge_error'] * 1e12:.2f}")
    print(f"wake_end_error_ps = {wake['model_error'] * 1e12:.2f}")
    print(f"wake_end_mhz_off = {(wake['end_frequency'] - TARGET) / 1e6:.3f}")
    print_recovery(wake, 0.0)
    print_release(wake)
    print(f"wake_run_cpu_s = {wake['cpu']:.1f}")
    print(f"cpu_s = {cpu_seconds() - cpu_start:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


def main():
    started = time.monotonic()
    cpu_start = cpu_seconds()
    env = fitting.environment()
    folder = Path(env["SIGNOFF_DIR"])
    fitting.GATE = fitting.Gate(spice_slots())
    if os.environ.get("BOXELDER_RELOCK_PART", "") == "kick":
        kick_only(env, folder, started, cpu_start)
        return
    if os.environ.get("BOXELDER_RELOCK_PART", "") == "wake":
        wake_only(env, folder, started, cpu_start)
        return
    if os.environ.get("BOXELDER_RELOCK_PART", ""):
        raise RelockError(f"BOXELDER_RELOCK_PART={os.environ['BOXELDER_RELOCK_PART']!r}: only kick and wake are known")
    fitting.STEPS = fitting.STEPS + OWN_STEPS
    fit, found = measure(env, folder)
    save(fit, folder / "fit.json")
    cpu_measured = cpu_seconds() - cpu_start
    wake = found["wake"]

    # the model wakes with the larger of the two kicks, at the phase the wake run ended on
    kick = max((entry["kick"] for entry in found["kick"]), key=abs)
    start, results = run_model(fit, folder / "model", wake["model_error"], kick)
    cpu_model = cpu_seconds() - cpu_start - cpu_measured
    steps = cpu_steps(fitting.COSTS, wake["cpu"], found["logic_cpu"], cpu_measured, cpu_model)
    cycles, cycles_at = worst([figures["cycles"] for _, figures in results])
    error, error_at = worst([figures["err"] for _, figures in results])
    lock_edge, _ = worst([figures["lock_edge"] for _, figures in results])
    droops = [figures["droop"] for _, figures in results]
    failed = [index for index, (_, figures) in enumerate(results) if figures["assertions"]]
    leak = fit["filter"]["leak"]
    capacitance = fit["filter"]["c1"] + fit["filter"]["c2"]

    print(f"figures from the model with leakage, tuning and wake phase measured on the schematic at "
          f"{fit['corner']}, {fit['temp']:g} C")
    print(f"cycles = {int(cycles)}")
    print(f"err_ps = {error * 1e12:.3f}")
    print(f"cycles_wake_ps = {(results[cycles_at][0] - start) * 1e12:.2f}")
    print(f"err_wake_ps = {(results[error_at][0] - start) * 1e12:.2f}")
    print(f"leak_pa = {leak * 1e12:.2f}")
    print(f"filter_leak_pa = {found['filter_leak'] * 1e12:.2f}")
    print(f"droop_mv = {leak * STANDBY / capacitance * 1e3:.4f}")
    print_kick(found["kick"])
    print(f"model_kick_mv = {kick * 1e3:.4f}")
    print(f"model_droop_mv = {max(droops, key=abs) * 1e3:.4f}")
    print(f"wake_err_ps = {(wake['model_error'] - start) * 1e12:.2f}")
    print(f"wake_first_err_ps = {(wake['first_edge_error'] - start) * 1e12:.2f}")
    print(f"wake_held_err_ps = {wake['first_held_error'] * 1e12:.2f}")
    print(f"wake_end_mhz_off = {(wake['end_frequency'] - TARGET) / 1e6:.3f}")
    print(f"wake_end_correction_ps = {wake['end_correction'] * 1e12:.2f}")
    print_recovery(wake, start)
    print(f"wake_edge = {wake['first_edge']}")
    print(f"wake_pump_late_ps = {wake['pump_late'] * 1e12:.1f}")
    print(f"wake_first_pulse_ps = {wake['first_pulse'] * 1e12:.1f}")
    print(f"wake_full_pulse_ps = {wake['full_pulse'] * 1e12:.1f}")
    print(f"lock_point_ps = {start * 1e12:.2f}")
    print(f"sampler_null_ps = {fit['sampler']['null'] * 1e12:.2f}")
    print(f"sampler_slope_mv_per_ps = {fit['sampler']['slope'] * 1e-9:.3f}")
    print(f"sampler_fit_rms_mv = {wake['transfer_residual'] * 1e3:.2f}")
    print(f"sample_skew_ps = {wake['skew'] * 1e12:.2f}")
    print(f"sample_delay_ps = {fit['sampler']['delay'] * 1e12:.1f}")
    print(f"band = {fit['ring']['band_used']}")
    print(f"vmid_v = {found['vmid']:.4f}")
    print(f"vctrl_v = {fit['ring']['vctrl']:.4f}")
    print(f"kvco_ghz_per_v = {fit['ring']['kvco'] / 1e9:.4f}")
    print(f"wake_run_mhz_off = {(wake['start_frequency'] - TARGET) / 1e6:.3f}")
    print(f"wake_correction_ps = {wake['correction'] * 1e12:.2f}")
    print(f"ring_runs = {found['tuning'].runs}")
    print(f"gm_us = {fit['pump']['gm'] * 1e6:.2f}")
    print(f"pump_step_ps = {found['steps']['pump'][:-1]}")
    print(f"pfd_step_ps = {found['steps']['pfd'][:-1]}")
    print(f"divider_delay_ps = {fit['divider']['delay'] * 1e12:.1f}")
    print_release(wake)
    print(f"null_threshold_mv = {fit['null']['threshold'] * 1e3:.3f}")
    print(f"pfd_offset_ps = {fit['pfd']['offset'] * 1e12:.2f}")
    print(f"pfd_window_ps = {fit['pfd']['window'] * 1e12:.1f}")
    print(f"pfd_window_wide_ps = {fit['pfd']['window_wide'] * 1e12:.1f}")
    print(f"pfd_outside_samples = {max(figures['outside'] for _, figures in results)}")
    print(f"pfd_outside_wide_samples = {max(figures['outside_wide'] for _, figures in results)}")
    print(f"lock_flag_edge_max = {int(lock_edge)}")
    print(f"failed_phases = {len(failed)}")
    print(f"wake_run_cpu_s = {wake['cpu']:.1f}")
    print(f"wake_run_attempts = {wake['attempts']}")
    print(f"wake_run_ns = {wake['stop'] * 1e9:.2f}")
    print(f"measure_cpu_s = {cpu_measured:.1f}")
    print(f"model_cpu_s = {cpu_model:.1f}")
    print_cpu(steps)
    print(f"cpu_s = {cpu_seconds() - cpu_start:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    for index, (phase, figures) in enumerate(results):
        print(f"phase {index:2d}: wake {(phase - start) * 1e12:7.2f} ps, first {figures['first'] * 1e12:7.2f} ps, "
              f"settled on edge {figures['cycles']:3d}, err {figures['err'] * 1e12:6.3f} ps, locked on edge "
              f"{figures['lock_edge']:3d}{', assertions ' + ' '.join(figures['assertions']) if figures['assertions'] else ''}",
              file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RelockError, FitError, MeasureError, model_run.ModelError, fitting.FitRunError, loop_bench.BenchError,
            ring_bench.BenchError) as error:
        print(f"relock bench: {error}", file=sys.stderr)
        sys.exit(1)
