import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402

CURVES = (("ring_free", "ring, free running", "0.6", "--"),
          ("ring_shaped", "ring, through 1/(1+G)", "tab:blue", "-"),
          ("sampler_shaped", "sampler, through G/(1+G)", "tab:orange", "-"),
          ("pump_shaped", "gm pump, through G/(1+G)", "tab:green", "-"),
          ("total", "total", "black", "-"))
COLUMNS = ("f_hz", "ring_free", "ring_white_shaped", "ring_flicker_shaped", "sampler_shaped", "pump_shaped", "total")


def read(path):
    """Columns of a phase noise table written by budget.estimate."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no table")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.isfinite(rows).all() or (rows <= 0).any():
        raise MeasureError(f"{path}: a row does not match the header or holds a value that is not positive")
    table = {name: rows[:, index] for index, name in enumerate(names)}
    table["ring_shaped"] = table["ring_white_shaped"] + table["ring_flicker_shaped"]
    return table


def draw(table, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for name, label, colour, style in CURVES:
        axes.semilogx(table["f_hz"], 10 * np.log10(table[name]), color=colour, linestyle=style, label=label)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "Estimate from .noise and impulse sensitivity of schematic block runs and the fitted model; "
                "the reference's own noise is not included.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args()
    draw(read(args.table), args.out, args.title)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
