from pathlib import Path

import numpy as np

ROOT_FOLDER = Path(__file__).resolve().parents[1]
CASES = ROOT_FOLDER / "tests" / "cases"

VDD = 0.7
F_REF = 250e6
T_REF = 1 / F_REF
N = 16
F0 = N * F_REF
RAMP = 20e-12


def random_grid(stop, mean_step, seed, extra=()):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * mean_step, 1.5 * mean_step, int(1.2 * stop / mean_step) + 10)
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    grid = grid[grid < stop]
    return np.unique(np.concatenate([grid, [stop], np.asarray(extra, dtype=float)]))


def cmos_vertices(rising_edges, high_time, vdd=VDD, ramp=RAMP):
    times, values = [0.0], [0.0]
    for edge in rising_edges:
        fall = edge + high_time
        times += [edge - ramp / 2, edge + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        values += [0.0, vdd, vdd, 0.0]
    return np.array(times), np.array(values)


def zero_crossing_vertices(rising_zeros):
    # Triangle wave through 0 at each rising zero, falling zeros half way between them.
    rising = np.asarray(rising_zeros, dtype=float)
    falling = 0.5 * (rising[:-1] + rising[1:])
    times, values = [], []
    for up, down, next_up in zip(rising[:-1], falling, rising[1:]):
        times += [up, 0.5 * (up + down), down, 0.5 * (down + next_up)]
        values += [0.0, 0.1, 0.0, -0.1]
    times.append(rising[-1])
    values.append(0.0)
    return np.array(times), np.array(values)


def write_table(path, names, columns):
    data = np.column_stack(columns)
    header = " ".join(f"{name:<17}" for name in names)
    np.savetxt(path, data, fmt="% .10e", delimiter="  ", header=header, comments=" ")
    return path


def loop_signals(cycles=24, mean_step=3e-12, seed=5):
    """A locked loop run at N = 16 with known figures.

    The stage 0 zero crossing sits 1.7 ps ahead of the reference edge at the sampling
    instants and moves by 0.3 ps at f_ref. CK0 follows it by 15 ps, and a duty modulation
    moves its rising edges by another 0.3 ps and cancels on its falling edges. vctrl carries
    5 mV at f_ref, and the supply draws 12 mA once the start-up surge has gone.
    """
    first = 1e-9
    stop = first + (cycles - 0.75) * T_REF
    edges = first + T_REF * np.arange(cycles)
    time = random_grid(stop, mean_step, seed, extra=np.concatenate(
        [edges - RAMP / 2, edges + RAMP / 2]))

    def shift(t):
        start_up = 40e-12 * np.exp(-(t - first) / 1.5e-9)
        return -2.0e-12 + 0.3e-12 * np.cos(2 * np.pi * F_REF * (t - first)) + start_up

    ring = 0.25 * np.sin(2 * np.pi * F0 * (time - shift(time)))
    late = time - 15e-12
    duty = 4 * np.pi * F0 * 0.3e-12 * np.cos(2 * np.pi * F_REF * (time - first))
    swing = np.tanh(2 * np.sin(2 * np.pi * F0 * (late - shift(late))) - duty)
    ck0 = VDD / 2 * (1 + swing / np.tanh(2))

    ref = np.interp(time, *cmos_vertices(edges, T_REF / 2))
    sample = np.interp(time, *cmos_vertices(edges + 30e-12, T_REF / 2))
    vctrl = 0.35 + 5e-3 * np.sin(2 * np.pi * F_REF * time + 0.4) + 2e-3 * time / stop
    surge = 18e-3 * 0.5 * (1 - np.tanh((time - 8e-9) / 0.5e-9))
    supply = -12e-3 - 2e-3 * np.cos(4 * np.pi * F_REF * time) - surge

    return {
        "time": time, "v(ref)": ref, "v(xcore.sclk)": sample, "v(ck0)": ck0,
        "v(ph0p)": 0.45 + ring / 2, "v(ph0n)": 0.45 - ring / 2, "v(vctrl)": vctrl,
        "i(vdd)": supply,
    }


def write_loop_table(path, **options):
    signals = loop_signals(**options)
    return write_table(path, list(signals), list(signals.values()))
