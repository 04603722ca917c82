import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import ring as ring_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

NODES = [f"ph{stage}{side}" for stage in range(4) for side in "pn"]
# A singular-matrix warning that gmin stepping then clears is no failure (the off start device's
# inner node at -40 C); an operating point that stays singular ends in OP_FAILED.
FAILED = re.compile(r"(?im)^(error|.*simulation\(s\) aborted|.*timestep too small)")
OP_FAILED = re.compile(r"operating point could not be simulated|initial timepoint|gmin stepping failed", re.I)


class DeckError(MeasureError):
    pass


# RUNS
def run(folder, text):
    """One ngspice run on one thread in its own folder; the log, or DeckError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log) or OP_FAILED.search(log):
        raise DeckError(f"ngspice failed in {folder}: see run.log")
    if "run_done = 1" not in log:
        raise DeckError(f"the run in {folder} did not reach its end")
    return log


def run_ring(folder, build):
    """A ring deck, repeated with the ring bench's next node set while its operating point fails."""
    for node_set in ring_bench.NODE_SETS:
        try:
            return run(folder, build(node_set))
        except DeckError:
            log = (Path(folder) / "run.log").read_text()
            if not OP_FAILED.search(log):
                raise
    raise DeckError(f"no node set gives the ring's operating point in {folder}")


def figure(log, name):
    match = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
    if not match:
        raise DeckError(f"the run printed no {name}")
    value = float(match[1])
    if not np.isfinite(value):
        raise DeckError(f"{name} is not finite")
    return value


# RING
def ring_circuit(env, band, vctrl, node_set):
    """The ring bench's deck up to its control block: ring, bias, samplers and buffers with loads."""
    text = ring_bench.deck(env, band, vctrl, node_set, "2p")
    head, _, _ = text.partition("\n.control")
    if head == text:
        raise DeckError("the ring bench's deck has no control block to replace")
    return head


def pwl(points):
    return " ".join(f"{t:.12g} {value:.6g}" for t, value in points)


def kick_deck(circuit, main_points, complement_points, stop, max_step):
    """The ring with its kick sources; a side given None points has no source at all."""
    lines = [circuit, "", "* KICKS"]
    for name, node, points in (("main", "ph0p", main_points), ("complement", "ph0n", complement_points)):
        if points is not None:
            lines.append(f"ikick_{name} 0 {node} pwl({pwl(points)})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop:.6g} 0 {max_step}",
             "wrdata ring.txt " + " ".join(f"v({node})" for node in NODES),
             "let run_end = time[length(time) - 1]",
             "echo run_end = $&run_end",
             "echo run_done = 1",
             ".endc", ".end", ""]
    return "\n".join(lines)


NOISE_OUTPUTS = ("main", "complement", "both")
SOLUTION = re.compile(r"(?m)^([\w.]+) = (\S+)\s*$")
# Two solutions of one operating point agree within twice ngspice's own convergence tolerance
# (reltol 1e-3 of the node voltage plus vntol 1 uV). fine_cs4 moved 0.102 mV at 0.549 V at ff.
RELTOL, VNTOL = 1e-3, 1e-6


def same_solution(first, second):
    """The node of first that moves most in second, as a share of twice the convergence tolerance."""
    worst = max(first, key=lambda node: abs(second.get(node, np.inf) - first[node]) / (RELTOL * abs(first[node]) + VNTOL))
    share = abs(second.get(worst, np.inf) - first[worst]) / (2 * (RELTOL * abs(first[worst]) + VNTOL))
    return worst, share


def holding_sources(voltages):
    return [f"vhold_{node} {node} 0 dc {voltages[node]:.6f}" for node in NODES]


def held_op_deck(circuit, voltages):
    """Every ring node held at one bias point of the cycle; the operating point of every node."""
    lines = [circuit, "", "* HELD RING NODES", *holding_sources(voltages),
             ".control", "set num_threads=1", "op", "print all", "echo run_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def solution(log):
    """{node: voltage} of a printed operating point; device-internal nodes and branches are left out."""
    values = {}
    for name, value in SOLUTION.findall(log):
        if name == "run_done":
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise DeckError(f"the operating point gives {name} = {value}, not a number") from None
        if not np.isfinite(values[name]):
            raise DeckError(f"the operating point gives {name} = {value}")
    if not set(NODES) <= set(values):
        raise DeckError("the operating point does not name every ring node")
    return values


def held_noise_deck(circuit, voltages, offsets, ring_frequency, harmonics, start=None):
    """Every ring node held at one bias point of the cycle; the noise current into ph0p, ph0n and both.

    The holding sources' currents reach the outputs through unit current-controlled sources, so each
    output reads the current density into the held node (A^2/Hz as V^2/Hz), at the offsets (evenly
    spaced in decades) and at every harmonic of the ring frequency.

    Every noise analysis solves its operating point again, and from the ring bench's node sets each
    takes about 600 iterations of gmin stepping. Given start (the held operating point of every node,
    from held_op_deck) as the only node set, each converges directly, and the deck prints its own
    operating point for the check against it.
    """
    per_decade = (len(offsets) - 1) / np.log10(offsets[-1] / offsets[0])
    if start is not None:
        kept = [line for line in circuit.splitlines() if not line.lower().startswith(".nodeset")]
        circuit = "\n".join(kept + [".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in start.items())])
    lines = [circuit, "", "* HELD RING NODES", *holding_sources(voltages)]
    lines += ["hmain out_main 0 vhold_ph0p 1",
              "hcomplement out_complement 0 vhold_ph0n 1",
              "hboth_main both_a 0 vhold_ph0p 1",
              "hboth out_both both_a vhold_ph0n 1",
              "vnoise_in noise_in 0 dc 0 ac 1",
              ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              "op"]
    if start is not None:
        lines.append("print all")
    for output in NOISE_OUTPUTS:
        lines += [f"noise v(out_{output}) vnoise_in dec {per_decade:.6g} {offsets[0]:.6g} {offsets[-1]:.6g} 1",
                  "setplot previous",
                  f"wrdata noise_{output}_low.txt all",
                  "destroy all",
                  f"noise v(out_{output}) vnoise_in lin {harmonics} {ring_frequency:.9g} {harmonics * ring_frequency:.9g} 1",
                  "setplot previous",
                  f"wrdata noise_{output}_high.txt all",
                  "destroy all"]
    lines += ["echo run_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(path, frequency):
    """Per-device densities at one frequency from a wrdata of a noise plot: {device: (total, flicker)}.

    ngspice names a device's total onoise_DEVICE and its flicker part onoise_DEVICE_1overf; the
    generators of a device can repeat a name, so columns are taken by position.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DeckError(f"{path} holds no noise data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array(lines[1:], dtype=float)
    except ValueError:
        raise DeckError(f"{path} holds a field that is not a number") from None
    if rows.shape[1] != len(names) or not np.isfinite(rows).all():
        raise DeckError(f"{path}: rows do not match the header or hold a value that is not finite")
    frequencies = rows[:, 0]
    matches = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if matches.size != 1:
        raise DeckError(f"{path} has no single row at {frequency:g} Hz")
    row = rows[matches[0]]
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, index)
    devices = {}
    for name in names:
        if name.startswith("onoise_") and name.endswith("_1overf"):
            device = name[len("onoise_"):-len("_1overf")]
            if f"onoise_{device}" not in column:
                raise DeckError(f"{path} gives the flicker of {device} without its total")
            total, flicker = row[column[f"onoise_{device}"]], row[column[name]]
            if total < 0 or flicker < 0 or flicker > total * (1 + 1e-6):
                raise DeckError(f"{path}: the densities of {device} are inconsistent")
            devices[device] = (float(total), float(flicker))
    if not devices:
        raise DeckError(f"{path} names no device's noise")
    if "onoise_spectrum" not in column:
        raise DeckError(f"{path} has no onoise_spectrum")
    return devices, float(row[column["onoise_spectrum"]])


# SAMPLER AND PUMP
def block_header(env, title):
    return [title,
            f'.include "{env["SIGNOFF_HEADER"]}"',
            f'.include "{env["SIGNOFF_NETLIST"]}"',
            "* The shunt (1 Gohm on every node) lets the operating point converge at -40 C.",
            ".options method=trap rshunt=1e9",
            ".nodeset v(xbias.core_n)=0.33 v(xbias.core_p)=0.35",
            "vdd vdd 0 {vdd}",
            "xbias vdd 0 ib_ring ib_samp ib_samp1 ib_samp2 ib_samp3 ib_pump ib_fll vmid vbn_buf bias",
            "Nring ib_ring ib_ring 0 0 nmos_lvt l=40n nfin=8",
            "Nfll ib_fll ib_fll 0 0 nmos_slvt l=20n nfin=2",
            "xtie_hi 0 vdd tie_hi TIEHIx1_ASAP7_75t_R",
            "xtie_lo 0 vdd tie_lo TIELOx1_ASAP7_75t_R"]


def sampler_deck(env, common, start, stop):
    """The sampler tracking a balanced ring node pair; the held differential noise over frequency."""
    lines = block_header(env, "sampler: held noise while tracking")
    lines += ["Nsamp1 ib_samp1 ib_samp1 0 0 nmos_slvt l=20n nfin=2",
              "Nsamp2 ib_samp2 ib_samp2 0 0 nmos_slvt l=20n nfin=2",
              "Nsamp3 ib_samp3 ib_samp3 0 0 nmos_slvt l=20n nfin=2",
              "Npump ib_pump ib_pump 0 0 nmos_slvt l=20n nfin=2",
              "* ring pair at its crossing, where the loop samples it",
              f"vring ring 0 dc {common:.6f}",
              "xs vdd 0 tie_lo ring ring ib_samp holdp holdn sampler",
              "cload_p holdp 0 0.2f",
              "cload_n holdn 0 0.2f",
              "vnoise_in noise_in 0 dc 0 ac 1",
              ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              "op",
              "let held_common = (v(holdp) + v(holdn)) / 2",
              "echo held_common = $&held_common",
              f"noise v(holdp, holdn) vnoise_in dec 10 {start:.6g} {stop:.6g}",
              "setplot previous",
              "wrdata sampler_noise.txt onoise_spectrum",
              "echo run_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_deck(env, held_common, vctrl, code, start, stop):
    """The gm pump steered onto its output with the held inputs balanced; its output current noise.

    The pulse cannot be on at DC, since it ends when the width ramp charges, so the ramp is held at
    50 mV while the reference is high. The output is held at the preset vctrl.
    """
    bits = [(code >> bit) & 1 for bit in range(3)]
    ties = {1: "tie_hi", 0: "tie_lo"}
    lines = block_header(env, "gm_pump: output current noise during the pulse")
    lines += ["Nsamp0 ib_samp ib_samp 0 0 nmos_slvt l=20n nfin=2",
              "Nsamp1 ib_samp1 ib_samp1 0 0 nmos_slvt l=20n nfin=2",
              "Nsamp2 ib_samp2 ib_samp2 0 0 nmos_slvt l=20n nfin=2",
              "Nsamp3 ib_samp3 ib_samp3 0 0 nmos_slvt l=20n nfin=2",
              f"vheld held 0 dc {held_common:.6f}",
              f"xgm vdd 0 tie_hi held held {ties[bits[2]]} {ties[bits[1]]} {ties[bits[0]]} tie_hi ib_pump iout gm_pump",
              "vramp xgm.ramp 0 dc 0.05",
              f"vout iout 0 dc {vctrl:.6f}",
              "hout out 0 vout 1",
              "vnoise_in noise_in 0 dc 0 ac 1",
              ".control", "set num_threads=1", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
              "op",
              "let pulse_level = v(xgm.pulse)",
              "echo pulse_level = $&pulse_level",
              f"noise v(out) vnoise_in dec 10 {start:.6g} {stop:.6g}",
              "setplot previous",
              "wrdata pump_noise.txt onoise_spectrum",
              "echo run_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """(f, density) of a one-column noise wrdata; densities are squared (V^2/Hz or A^2/Hz)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or [name.lower() for name in lines[0]][-1] != "onoise_spectrum":
        raise DeckError(f"{path} is not a noise spectrum")
    try:
        rows = np.array(lines[1:], dtype=float)
    except ValueError:
        raise DeckError(f"{path} holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(lines[0]) or not np.isfinite(rows).all():
        raise DeckError(f"{path}: rows do not match the header or hold a value that is not finite")
    f, density = rows[:, 0], rows[:, -1]
    if (np.diff(f) <= 0).any() or (density <= 0).any():
        raise DeckError(f"{path}: the frequency must rise and every density be positive")
    return f, density
