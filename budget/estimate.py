import argparse
import concurrent.futures
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from budget import decks, isf  # noqa: E402
from budget import phase_noise as pn  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.waveform import read_table  # noqa: E402
from model.params import FitError, load  # noqa: E402

PROCESSES = 2

# KICKS
MAIN_KICKS = 16              # on ph0p, evenly over a cycle
COMPLEMENT_KICKS = 4         # on ph0n, to check the differential symmetry
KICK_SPACING = 4             # cycles from one kick to the next
FIRST_KICK = 1.6e-9          # the kicks start at the first crossing of the kick-free run after this
SETTLED = 1.0e-9             # crossings and amplitude are read from here on
# Trap stops with a 2.5e-24 s step when a pulse vertex falls on the 1 ps output grid, so every kick
# centre sits 0.37 ps off it.
GRID = 1e-12
GRID_OFFSET = 0.37e-12
FREE_MARGIN = 1.02           # the kick-free run is long enough for a ring this much slower than nominal
COVERAGE_GAP = 2 / MAIN_KICKS    # widest stretch of the cycle left without a main kick
# The resized ring's node holds 14 to 31 fC (q_max at ss and tt), so 0.05 fC moved a crossing by
# about 0.02 ps, the scatter of a crossing in a 2 ps trap run, and the settling check read that scatter.
KICK_CHARGE = 0.5e-15        # C, a few percent of the node's q_max
LINEAR_KICKS = 6             # the first main kicks repeated at twice the charge
LINEAR_RATIO = 2.0
KICK_WIDTH = 4e-12           # base of the triangular current pulse
MAX_STEP = "2p"
HARMONICS = 6
LINEARITY_LIMIT = 0.1        # share of the largest step
SETTLE_LIMIT = 0.05          # share of the largest step left moving in the last cycle before the next kick
SYMMETRY_LIMIT = 0.2         # rms departure of the complement from the main node half a cycle on

# DEVICE NOISE
BIAS_POINTS = 12             # over one cycle
OFFSETS = np.logspace(5, 8, 4)   # Hz, one a decade, where the held runs read the slow noise
FLICKER_AT = 1e6             # offset at which the flicker coefficient and corner are given
HARMONICS_HELD = 5           # ring harmonics at which the held runs read the noise, below BIAS_POINTS / 2
STAGES = 4
# Devices that repeat in every stage; the rest (bias, band DAC, tail mirror, steering) drive every
# stage at once.
LOCAL = re.compile(r"xstage|tail\d_|fine\d|dummy|nstart|xsamp|xbuf|cline")

# SAMPLER AND PUMP
SPECTRUM = (1e3, 1e12)
PUMP_SPECTRUM = (1e3, 1e9)
FLICKER_TOP = 1e5            # the flicker coefficient is fitted below this frequency

# INTEGRATION
BAND = (1e4, 1e8)
GRID_POINTS = 601

SOURCES = ("ring_white", "ring_flicker", "sampler", "pump")


class BudgetRunError(Exception):
    pass


def _parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# KICK RUNS
def kick_runs(env, fit, folder):
    """The kick-free run, then the kicked runs with every kick placed at its phase of a measured cycle.

    The resized ring settles to a period up to 0.4% longer than the preset's nominal one, which over a
    hundred cycles moves a kick placed from the nominal period by 0.4 of a cycle, so the main kicks
    would cover only part of the cycle. The kick-free run has no kick source, since its crossings place
    the kicks, and a kicked run takes its pulses' breakpoints where it departs from the free run anyway.
    """
    band, vctrl = fit["ring"]["band_used"], fit["ring"]["vctrl"]
    nominal = 1 / (fit["n"] * fit["f_ref"])
    count = MAIN_KICKS + COMPLEMENT_KICKS
    free_stop = FIRST_KICK + (count * KICK_SPACING + 4) * nominal * FREE_MARGIN

    def one(name, main_points, complement_points, run_stop):
        def build(node_set):
            circuit = decks.ring_circuit(env, band, vctrl, node_set)
            return decks.kick_deck(circuit, main_points, complement_points, run_stop, MAX_STEP)
        log = decks.run_ring(folder / name, build)
        if decks.figure(log, "run_end") < run_stop * 0.999:
            raise BudgetRunError(f"the {name} run stopped early")
        return read_table(folder / name / "ring.txt")

    free = one("kick_free", None, None, free_stop)
    zeros = isf.rising_zeros(free.column("time"), free.column("v(ph0p)") - free.column("v(ph0n)"), SETTLED)
    first = max(2, int(np.searchsorted(zeros, FIRST_KICK)))
    plan = isf.kick_plan(MAIN_KICKS, COMPLEMENT_KICKS, KICK_SPACING, first)
    times = isf.kick_times(plan, zeros, GRID, GRID_OFFSET)
    period = float(np.median(np.diff(zeros)))
    stop = times[-1] + (KICK_SPACING + 2) * period
    linear_stop = times[LINEAR_KICKS] + (KICK_SPACING + 2) * period
    if stop > free_stop:
        raise BudgetRunError(f"the ring's period of {period * 1e12:.1f} ps puts the last kick beyond the kick-free run")

    def points(node, charge, count):
        chosen = [(t, charge) for number, (t, kick) in enumerate(zip(times, plan)) if kick[0] == node and number < count]
        return isf.triangle([t for t, _ in chosen], [q for _, q in chosen], KICK_WIDTH)

    kicked, doubled = _parallel([
        lambda: one("kick_single", points("main", KICK_CHARGE, count), points("complement", KICK_CHARGE, count), stop),
        lambda: one("kick_double", points("main", LINEAR_RATIO * KICK_CHARGE, LINEAR_KICKS),
                    points("complement", LINEAR_RATIO * KICK_CHARGE, LINEAR_KICKS), linear_stop)])
    return plan, times, free, kicked, doubled


def sensitivity(plan, times, free, kicked, doubled):
    """Phase step per charge (rad/C) of every kick, with the checks on settling, linearity and symmetry."""
    t_free = free.column("time")
    x_free = free.column("v(ph0p)") - free.column("v(ph0n)")
    zeros_free = isf.rising_zeros(t_free, x_free, SETTLED)
    zeros_kicked = isf.rising_zeros(kicked.column("time"), kicked.column("v(ph0p)") - kicked.column("v(ph0n)"), SETTLED)
    zeros_doubled = isf.rising_zeros(doubled.column("time"), doubled.column("v(ph0p)") - doubled.column("v(ph0n)"), SETTLED)
    period = float(np.median(np.diff(zeros_free)))

    # each kick's crossing and phase in the kick-free run
    measured = []
    for (node, _, _), t in zip(plan, times):
        index = int(np.searchsorted(zeros_free, t)) - 1
        if index < 1:
            raise isf.KickError("a kick falls before the ring's first settled crossing")
        measured.append((node, index, (t - zeros_free[index]) / (zeros_free[index + 1] - zeros_free[index])))
    steps, residues = isf.phase_shifts(zeros_free, zeros_kicked, measured, period)
    linear_plan = measured[:LINEAR_KICKS + 1]
    steps_doubled, _ = isf.phase_shifts(zeros_free, zeros_doubled, linear_plan, period)

    main = np.array([node == "main" for node, _, _ in measured])
    phases = np.array([phase for _, _, phase in measured])
    gap = isf.largest_gap(phases[main])
    per_charge = steps / KICK_CHARGE
    coefficients = isf.fourier_fit(phases[main], per_charge[main], HARMONICS)
    complement_model = isf.evaluate(coefficients, (phases[~main] + 0.5) % 1.0)
    scale = np.sqrt(np.mean(isf.evaluate(coefficients, np.linspace(0, 1, 64, endpoint=False)) ** 2))

    # Node capacitance from the step each main kick leaves on ph0p. The kicked ring runs ahead of the
    # free one by the earlier kicks' shifts, which alone move ph0p by as much as a kick does, so the
    # free run is read that much later.
    v_free = free.column("v(ph0p)")
    t_kicked, v_kicked = kicked.column("time"), kicked.column("v(ph0p)")
    capacitance = []
    for (node, index, _), t in zip(measured, times):
        if node == "main":
            end = t + KICK_WIDTH / 2
            ahead = zeros_free[index - 1] - zeros_kicked[index - 1]
            jump = np.interp(end, t_kicked, v_kicked) - np.interp(end + ahead, t_free, v_free)
            capacitance.append(KICK_CHARGE / jump)
    settled = t_free > SETTLED
    amplitude = 0.5 * (v_free[settled].max() - v_free[settled].min())
    node_capacitance = float(np.median(capacitance))
    q_max = node_capacitance * amplitude
    return {
        "period": period, "phases": phases, "main": main, "steps": steps, "per_charge": per_charge,
        "coefficients": coefficients,
        "settle": float(np.abs(residues).max() / np.abs(steps).max()), "gap": gap,
        "linearity": isf.linearity(steps[:LINEAR_KICKS], steps_doubled[:LINEAR_KICKS], LINEAR_RATIO),
        "symmetry": float(np.sqrt(np.mean((per_charge[~main] - complement_model) ** 2)) / scale),
        "node_capacitance": node_capacitance, "amplitude": amplitude, "q_max": q_max,
        "gamma_rms": float(scale * q_max),
        "gamma_dc": float(coefficients[0] * q_max),
        "zeros_free": zeros_free, "free": free,
    }


# DEVICE NOISE ALONG THE CYCLE
def bias_points(free, zeros, period):
    """Node voltages at BIAS_POINTS phases of the kick-free run's last whole cycle.

    The ring's period still moves by 0.3% at the first kick, so the cycle is taken at the end.
    """
    t = free.column("time")
    if zeros.size < 3:
        raise BudgetRunError("the kick-free run holds no whole cycle to take the bias points from")
    start = zeros[-3]
    points = []
    for index in range(BIAS_POINTS):
        at = start + index * period / BIAS_POINTS
        points.append({node: float(np.interp(at, t, free.column(f"v({node})"))) for node in decks.NODES})
    return points


def held_runs(env, fit, folder, points, ring_frequency):
    """Per-device densities of every bias point, [point][output] = (offset rows, harmonic rows), each
    row {device: (total, flicker)}."""
    band, vctrl = fit["ring"]["band_used"], fit["ring"]["vctrl"]

    def one(index, voltages):
        where = folder / f"held_{index:02d}"
        log = decks.run_ring(where / "op", lambda node_set: decks.held_op_deck(decks.ring_circuit(env, band, vctrl, node_set), voltages))
        start = decks.solution(log)
        log = decks.run(where, decks.held_noise_deck(decks.ring_circuit(env, band, vctrl, ""), voltages, OFFSETS, ring_frequency,
                                                     HARMONICS_HELD, start))
        node, share = decks.same_solution(start, decks.solution(log))
        if share > 1:
            raise BudgetRunError(f"the noise deck of held point {index} found another operating point "
                                 f"({node} moved {share:.3g} times the convergence tolerance)")
        found = {}
        for output in decks.NOISE_OUTPUTS:
            slow = [decks.read_noise(where / f"noise_{output}_low.txt", offset)[0] for offset in OFFSETS]
            fast = [decks.read_noise(where / f"noise_{output}_high.txt", order * ring_frequency)[0]
                    for order in range(1, HARMONICS_HELD + 1)]
            found[output] = (slow, fast)
        return found

    return _parallel([lambda index=index, voltages=voltages: one(index, voltages) for index, voltages in enumerate(points)])


def ring_noise(held, coefficients):
    """The free-running ring's phase noise terms and the devices that set them.

    Noise near the ring's harmonics gives a white term. Slow noise, white and flicker apart, is read
    at every offset, since the bias's noise reaches the tails through mirrors that roll off inside
    the integration band.
    """
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    main = isf.evaluate(coefficients, phases)
    complement = isf.evaluate(coefficients, (phases + 0.5) % 1.0)
    devices = sorted(set().union(*(set(point[output][0][0]) for point in held for output in decks.NOISE_OUTPUTS)))
    if not devices:
        raise pn.BudgetError("the held runs name no device")
    shared = [not LOCAL.search(device) for device in devices]

    def rates(device, which, row, part):
        densities = []
        for output in decks.NOISE_OUTPUTS:
            values = []
            for point in held:
                total, flicker = point[output][which][row].get(device, (0.0, 0.0))
                values.append(flicker if part == "flicker" else max(total - flicker, 0.0))
            densities.append(values)
        return pn.generator_rates(main, complement, *densities)

    fast = [[np.zeros(BIAS_POINTS)] + [rates(device, 1, order, "white") for order in range(HARMONICS_HELD)]
            for device in devices]
    harmonic, _ = pn.ring_coefficients(fast, np.zeros((len(devices), BIAS_POINTS)), shared, STAGES)
    white, flicker = [], []
    reference = int(np.argmin(np.abs(np.log(OFFSETS / FLICKER_AT))))
    for row in range(len(OFFSETS)):
        slow = [[rates(device, 0, row, "white")] for device in devices]
        slow_flicker = [rates(device, 0, row, "flicker") for device in devices]
        white_row, flicker_row = pn.ring_coefficients(slow, slow_flicker, shared, STAGES)
        white.append(white_row.sum())
        flicker.append(flicker_row.sum())
        if row == reference:
            per_device = harmonic + white_row + flicker_row
    order = np.argsort(-per_device)
    shared = np.array(shared)
    return {"offsets": OFFSETS, "white": np.array(white), "flicker": np.array(flicker), "harmonic": float(harmonic.sum()),
            "top": [(devices[index], float(100 * per_device[index] / per_device.sum()), bool(shared[index])) for index in order[:8]],
            "shared_pct": float(100 * per_device[shared].sum() / per_device.sum())}


# SAMPLER AND PUMP
def flicker_fit(f, density, top):
    """(white, flicker coefficient) of density = white + flicker / f over the points below top."""
    low = f <= top
    if low.sum() < 3:
        raise pn.BudgetError("fewer than three noise points below the flicker fit's top")
    matrix = np.stack([np.ones(low.sum()), 1 / f[low]], axis=1) / density[low, None]
    solution, *_ = np.linalg.lstsq(matrix, np.ones(low.sum()), rcond=None)
    white, flicker = (max(float(value), 0.0) for value in solution)
    return white, flicker


def detector_runs(env, fit, folder, common):
    log = decks.run(folder / "sampler_noise", decks.sampler_deck(env, common, *SPECTRUM))
    held_common = decks.figure(log, "held_common")
    f, density = decks.read_spectrum(folder / "sampler_noise" / "sampler_noise.txt")
    _, held_flicker = flicker_fit(f, density, FLICKER_TOP)
    white = np.clip(density - held_flicker / f, 0.0, None)
    held_variance = float(np.trapezoid(white * f, np.log(f)))

    log = decks.run(folder / "pump_noise", decks.pump_deck(env, held_common, fit["ring"]["vctrl"], fit["pump"]["code"], *PUMP_SPECTRUM))
    vdd = float(env["SIGNOFF_VDD"])
    if not decks.figure(log, "pulse_level") > 0.9 * vdd:
        raise BudgetRunError("the pump's pulse is not on in its noise deck")
    f_pump, current = decks.read_spectrum(folder / "pump_noise" / "pump_noise.txt")
    current_white, _ = flicker_fit(f_pump, current, PUMP_SPECTRUM[1])
    _, current_flicker = flicker_fit(f_pump, current, FLICKER_TOP)
    return {"held_variance": held_variance, "held_flicker": held_flicker, "held_common": held_common,
            "current_white": current_white, "current_flicker": current_flicker}


# BUDGET
def combine(fit, ring, detector):
    f = np.geomspace(*BAND, GRID_POINTS)
    f_out = fit["n"] * fit["f_ref"]
    pulse = fit["pump"]["pulse"][fit["pump"]["code"]]
    white, flicker = pn.ring_phase_noise(f, ring["offsets"], ring["white"], ring["flicker"], ring["harmonic"])
    free = {"ring_white": white, "ring_flicker": flicker}
    referred = {"sampler": pn.sampler_phase_noise(f, detector["held_variance"], detector["held_flicker"], fit["sampler"]["slope"], f_out, fit["f_ref"]),
                "pump": pn.pump_phase_noise(f, detector["current_white"], detector["current_flicker"], fit["pump"]["gm"], pulse,
                                            1 / fit["f_ref"], fit["sampler"]["slope"], f_out)}
    ring_shaped = {}
    for name, values in free.items():
        ring_shaped[name], detector_shaped = pn.shaped(f, fit, values, referred)
    shaped = {**ring_shaped, **detector_shaped}
    total = sum(shaped.values())
    jitters = {name: pn.rms_jitter(f, values, f_out) for name, values in shaped.items()}
    percent, dominant = pn.shares(jitters)
    table = {"f_hz": f, "ring_free": white + flicker, **{f"{name}_shaped": shaped[name] for name in SOURCES}, "total": total}

    # free-running figures at 1 MHz and the flicker corner
    probe = np.geomspace(1e3, 1e9, 601)
    probe_white, probe_flicker = pn.ring_phase_noise(probe, ring["offsets"], ring["white"], ring["flicker"], ring["harmonic"])
    at_1mhz = sum(pn.ring_phase_noise(1e6, ring["offsets"], ring["white"], ring["flicker"], ring["harmonic"]))
    above = np.flatnonzero(probe_flicker < probe_white)
    corner = probe[above[0]] if above.size else probe[-1]
    return {"rj": pn.rms_jitter(f, total, f_out), "jitters": jitters, "percent": percent, "dominant": dominant, "table": table,
            "ring_1mhz": float(at_1mhz), "flicker_corner": float(corner), "f_out": f_out}


def write_table(path, table):
    names = list(table)
    rows = np.stack([table[name] for name in names], axis=1)
    lines = ["# phase noise estimate (L, 1/Hz) at the N = 16 output from schematic block runs and the model; "
             "the reference's own noise is not in it",
             " ".join(names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def estimate(env, fit, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if fit["corner"] != env["SIGNOFF_CORNER"]:
        raise BudgetRunError(f"the fit is from {fit['corner']}, the run at {env['SIGNOFF_CORNER']}")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The stages run one after another, so the children's CPU between them is each stage's own.
    steps = {}
    mark = [started, _children_cpu()]

    def stage(name):
        now, cpu = time.monotonic(), _children_cpu()
        steps[name] = {"cpu_s": cpu - mark[1], "wall_s": now - mark[0]}
        mark[:] = [now, cpu]

    plan, times, free, kicked, doubled = kick_runs(env, fit, folder / "budget")
    stage("kicks")
    ring = sensitivity(plan, times, free, kicked, doubled)
    if ring["settle"] > SETTLE_LIMIT:
        raise BudgetRunError(f"a kick's phase still moves {100 * ring['settle']:.1f}% of the largest step a cycle before the next kick")
    if ring["gap"] > COVERAGE_GAP:
        raise BudgetRunError(f"the main kicks leave {ring['gap']:.3f} of a cycle without a kick")
    if ring["linearity"] > LINEARITY_LIMIT:
        raise BudgetRunError(f"twice the kick charge departs {100 * ring['linearity']:.1f}% from twice the phase step")
    if ring["symmetry"] > SYMMETRY_LIMIT:
        raise BudgetRunError(f"the complement node's steps depart {100 * ring['symmetry']:.1f}% from the main node's half a cycle on")

    points = bias_points(ring["free"], ring["zeros_free"], ring["period"])
    common = 0.5 * (points[0]["ph0p"] + points[0]["ph0n"])
    held = held_runs(env, fit, folder / "budget", points, 1 / ring["period"])
    stage("held")
    detector = detector_runs(env, fit, folder / "budget", common)
    stage("detector")
    noise = ring_noise(held, ring["coefficients"])
    result = combine(fit, noise, detector)
    write_table(folder / "phase_noise.txt", result["table"])

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.update(ring=ring, noise=noise, detector=detector,
                  cpu_s=(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
                  wall_s=time.monotonic() - started, corner=fit["corner"], steps=steps)
    return result


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lines(result):
    ring, noise, detector = result["ring"], result["noise"], result["detector"]
    out = [f"jitter estimate at {result['corner']} from .noise and impulse sensitivity of schematic block runs, "
           "shaped by the model's loop; the reference's own noise is not in it",
           f"rj_ps = {result['rj'] * 1e12:.3f}"]
    out += [f"rj_{name}_ps = {result['jitters'][name] * 1e12:.3f}" for name in SOURCES]
    out += [f"share_{name}_pct = {result['percent'][name]:.1f}" for name in SOURCES]
    out += [f"ring_l_1mhz_dbc = {10 * np.log10(result['ring_1mhz']):.1f}",
            f"ring_flicker_corner_mhz = {result['flicker_corner'] / 1e6:.3g}",
            f"ring_shared_pct = {noise['shared_pct']:.1f}",
            f"isf_gamma_rms = {ring['gamma_rms']:.3f}",
            f"isf_gamma_dc = {ring['gamma_dc']:.4f}",
            f"isf_q_max_fc = {ring['q_max'] * 1e15:.3f}",
            f"isf_node_ff = {ring['node_capacitance'] * 1e15:.2f}",
            f"isf_kick_fc = {KICK_CHARGE * 1e15:.3f}",
            f"isf_linearity_pct = {100 * ring['linearity']:.2f}",
            f"isf_settle_pct = {100 * ring['settle']:.2f}",
            f"isf_phase_gap = {ring['gap']:.3f}",
            f"isf_symmetry_pct = {100 * ring['symmetry']:.1f}",
            f"sampler_held_rms_mv = {np.sqrt(detector['held_variance']) * 1e3:.3f}",
            f"sampler_flicker_uv2 = {detector['held_flicker'] * 1e12:.4g}",
            f"pump_white_pa_rthz = {np.sqrt(detector['current_white']) * 1e12:.3f}",
            f"pump_flicker_pa2 = {detector['current_flicker'] * 1e24:.4g}",
            f"budget_cpu_s = {result['cpu_s']:.0f}",
            f"budget_wall_s = {result['wall_s']:.0f}"]
    return out


def notes(result):
    """Lines for stderr: the largest source and the devices that set the ring's noise at 1 MHz."""
    out = [f"budget: largest source {result['dominant']} ({result['percent'][result['dominant']]:.1f}% of the jitter power)"]
    out += [f"budget: ring noise at 1 MHz, {share:5.1f}% {device} ({'shared' if shared else 'every stage'})"
            for device, share, shared in result["noise"]["top"]]
    return out


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BudgetRunError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit", type=Path,
                        help="fit to take the preset and loop from (BOXELDER_FIT, or model/fits/CORNER.json if neither is given)")
    args = parser.parse_args()
    env = environment()
    fit = load(args.fit or os.environ.get("BOXELDER_FIT") or ROOT / "model" / "fits" / f"{env['SIGNOFF_CORNER']}.json")
    result = estimate(env, fit, Path(env["SIGNOFF_DIR"]))
    print(f"saved fit {fit['generated_by']}")
    for line in lines(result):
        print(line)
    for line in notes(result):
        print(line, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BudgetRunError, FitError, MeasureError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
