#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

F_REF = 250e6
T_REF = 1 / F_REF
WINDOW_MHZ = (9.0, 13.0)

# MEASURED GAINS
# Detector slope (mV/ps) from the loop bench's fit of stage 0 at its preset, Kvco (GHz/V, mean over
# the middle 80% of the window at the preset band) from the ring bench, Gm (uS, code 3) and the pulse
# width of every code (ps) from benches/gm_pump.sp, each at the corner with its own r_spread. At a
# signoff corner these take the place of the nominal numbers.
MEASURED = {
    "tt": {"slope": 6.044, "kvco": 1.723, "gm": 87.80,
           "pulse_ps": (66.98, 114.85, 158.54, 214.57, 269.84, 324.61, 377.60, 431.64)},
    "ss": {"slope": 4.926, "kvco": 1.678, "gm": 66.44,
           "pulse_ps": (80.23, 137.56, 185.42, 258.74, 325.31, 395.61, 460.77, 529.79)},
    "ff": {"slope": 6.403, "kvco": 1.686, "gm": 115.27,
           "pulse_ps": (55.49, 92.57, 128.66, 169.79, 213.79, 254.29, 295.27, 335.35)},
}


def loop_numbers(args, r_spread, c_spread, code=None):
    # args.gm is Gm at the corner's own r_spread; the R and C grid moves it from there
    if args.slope is not None:
        slope = args.slope * 1e9
    else:
        slope = args.amplitude * 2 * np.pi * args.n * F_REF      # V/s of sampling error
    return {
        "slope": slope,
        "gm": args.gm * args.r_spread / r_spread if args.gm_tracks else args.gm,
        "pulse": args.pulses[args.code if code is None else code],
        "kvco": args.kvco,
        "r": args.r * r_spread,
        "c1": args.c1 * c_spread,
        "c2": args.c2 * c_spread,
        "f_out": args.n * F_REF,
    }


def open_loop(f, p):
    s = 2j * np.pi * f
    c_series = p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    filter_z = (1 + s * p["r"] * p["c1"]) / (s * (p["c1"] + p["c2"]) * (1 + s * p["r"] * c_series))
    pump = p["gm"] * p["pulse"] / T_REF
    detector = p["slope"] / (2 * np.pi * p["f_out"])              # V per radian of ring phase
    vco = 2 * np.pi * p["kvco"] / s
    return detector * pump * filter_z * vco * np.exp(-s * T_REF / 2)


def margin(p):
    low, high = 1e5, 1e9
    for _ in range(80):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, p)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + np.degrees(np.angle(open_loop(low, p)))


def settling(p, error, cycles=100, tolerance=5e-12, steps=800):
    # sampled loop in time: one held sample per cycle, pump current for the pulse, then the filter relaxes
    dt = T_REF / steps
    v_c1 = v_ctrl = 0.0
    errors = []
    for _ in range(cycles):
        errors.append(error)
        current = -p["gm"] * p["slope"] * error
        for step in range(steps):
            i_r = (v_ctrl - v_c1) / p["r"]
            i_in = current if step * dt < p["pulse"] else 0.0
            v_ctrl += (i_in - i_r) / p["c2"] * dt
            v_c1 += i_r / p["c1"] * dt
            error += p["kvco"] * v_ctrl / p["f_out"] * dt
    outside = [k for k, e in enumerate(errors) if abs(e) >= tolerance]
    return (outside[-1] + 1 if outside else 0), errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--amplitude", type=float, default=0.25, help="peak differential ring amplitude, V")
    parser.add_argument("--slope", type=float, help="detector slope in mV/ps, by default from the amplitude")
    parser.add_argument("--gm", type=float, help="Gm in S at the corner, by default 85 uS scaled by 1/r_spread")
    parser.add_argument("--code", type=int, default=3, choices=range(8))
    parser.add_argument("--kvco", type=float, help="Hz/V, by default the fine range over the control window")
    parser.add_argument("--fine", type=float, default=0.09, help="fine range as a share of the output frequency")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 0.7)))
    parser.add_argument("--r", type=float, default=8.7e3)
    parser.add_argument("--c1", type=float, default=10e-12)
    parser.add_argument("--c2", type=float, default=0.2e-12)
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--r-spread", type=float, default=float(os.environ.get("SIGNOFF_R_SPREAD", 1.0)))
    parser.add_argument("--c-spread", type=float, default=float(os.environ.get("SIGNOFF_C_SPREAD", 1.0)))
    parser.add_argument("--fixed-gm", dest="gm_tracks", action="store_false",
                        help="hold Gm when R moves, as if the pump were not biased from the constant-gm block")
    parser.add_argument("--step-ps", type=float, default=40.0)
    parser.add_argument("--nominal", action="store_true", help="ignore the gains measured at the corner")
    args = parser.parse_args()

    # INPUTS
    corner = os.environ.get("SIGNOFF_CORNER")
    measured = MEASURED.get(corner) if corner and not args.nominal else None
    if measured:
        if None in measured.values():
            sys.exit(f"loop_margin: the gains measured at {corner} are incomplete: {measured}")
        args.slope = measured["slope"] if args.slope is None else args.slope
        args.kvco = measured["kvco"] * 1e9 if args.kvco is None else args.kvco
        args.gm = measured["gm"] * 1e-6 if args.gm is None else args.gm
        args.pulses = [width * 1e-12 for width in measured["pulse_ps"]]
    else:
        args.pulses = [(code + 1) * 50e-12 for code in range(8)]
    if args.kvco is None:
        args.kvco = args.fine * args.n * F_REF / (args.vdd - 0.4)
    if args.gm is None:
        args.gm = 85e-6 / args.r_spread
    print(f"inputs: {'measured at ' + corner if measured else 'nominal'}", file=sys.stderr)

    p = loop_numbers(args, args.r_spread, args.c_spread)
    bandwidth, phase_margin = margin(p)
    print(f"bw_mhz = {bandwidth / 1e6:.2f}")
    print(f"pm_deg = {phase_margin:.1f}")

    # R and C each from 0.8 to 1.2
    grid = [margin(loop_numbers(args, r, c)) for r in (0.8, 1.0, 1.2) for c in (0.8, 1.0, 1.2)]
    print(f"bw_low_mhz = {min(g[0] for g in grid) / 1e6:.2f}")
    print(f"bw_high_mhz = {max(g[0] for g in grid) / 1e6:.2f}")
    print(f"pm_worst_deg = {min(g[1] for g in grid):.1f}")

    cycles, errors = settling(p, args.step_ps * 1e-12)
    print(f"settle_cycles = {cycles}")
    print(f"overshoot_ps = {-min(errors) * 1e12:.2f}")

    # EVERY PULSE-WIDTH CODE
    fitting = []
    for code in range(8):
        bandwidth, phase_margin = margin(loop_numbers(args, args.r_spread, args.c_spread, code))
        print(f"bw_code{code}_mhz = {bandwidth / 1e6:.2f}")
        if WINDOW_MHZ[0] <= bandwidth / 1e6 <= WINDOW_MHZ[1]:
            fitting.append(str(code))
    print(f"codes within {WINDOW_MHZ[0]:g} to {WINDOW_MHZ[1]:g} MHz: {' '.join(fitting) or 'none'}", file=sys.stderr)


if __name__ == "__main__":
    main()
