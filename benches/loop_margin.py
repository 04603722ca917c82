#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop_gain  # noqa: E402
from model.params import FitError, load  # noqa: E402

WINDOW_MHZ = (9.0, 13.0)


def main():
    parser = argparse.ArgumentParser(description="the sampled loop's bandwidth and phase margin at every "
                                                 "pulse-width code, from a fit (model/params.py)")
    parser.add_argument("fit", nargs="?", type=Path,
                        help="a fit, by default model/fits/CORNER.json for the signoff corner")
    args = parser.parse_args()

    if args.fit is None:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            parser.error("give a fit, or run through signoff sim so that the corner's saved fit is read")
        args.fit = ROOT / "model" / "fits" / f"{corner}.json"
    fit = load(args.fit)
    print(f"figures from the model on {args.fit} ({fit['generated_by']})", file=sys.stderr)

    bandwidth, margin = loop_gain.discrete_margin(loop_gain.numbers(fit))
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    inside = []
    for code, (bandwidth, margin) in enumerate(loop_gain.code_margins(fit)):
        print(f"bw_code{code}_mhz = {bandwidth / 1e6:.3f}")
        print(f"pm_code{code}_deg = {margin:.2f}")
        if WINDOW_MHZ[0] <= bandwidth / 1e6 <= WINDOW_MHZ[1]:
            inside.append(str(code))
    print(f"codes within {WINDOW_MHZ[0]:g} to {WINDOW_MHZ[1]:g} MHz: {' '.join(inside) or 'none'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, FitError, ValueError) as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        sys.exit(1)
