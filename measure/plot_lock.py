import argparse
import sys

import matplotlib
import numpy as np

from measure import MeasureError
from measure.edges import crossings
from measure.lock import held_column, held_phase_error, sampler_phase_error
from measure.waveform import Table, read_table

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.plot_lock",
        description="Plot vctrl and the sampler phase error of a loop run against reference cycles.")
    parser.add_argument("table")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--title", required=True, help="run the table came from")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--time", default="time")
    parser.add_argument("--ref", required=True, help="reference clock column")
    parser.add_argument("--ring-p", required=True, help="stage 0 positive output column")
    parser.add_argument("--ring-n", required=True, help="stage 0 negative output column")
    parser.add_argument("--vctrl", required=True)
    parser.add_argument("--sample-clock", help="sampler clock column, the reference if absent")
    parser.add_argument("--held-p", help="held sample, positive side; the error is then read from the held value")
    parser.add_argument("--held-n", help="held sample, negative side")
    parser.add_argument("--slope", choices=("rising", "falling"), default="rising")
    parser.add_argument("--start", type=float, default=0.0, help="time from which the run is drawn, s")
    return parser.parse_args(argv)


def plot(arguments):
    table = read_table(arguments.table, arguments.time)
    time = table.column(arguments.time)
    table = Table(table.path, table.names, table.data[time >= arguments.start])
    time = table.column(arguments.time)
    reference, vctrl = table.columns(arguments.ref, arguments.vctrl)
    ring = table.column(arguments.ring_p) - table.column(arguments.ring_n)
    sample_clock = reference
    if arguments.sample_clock:
        sample_clock = table.column(arguments.sample_clock)
    if not arguments.vdd > 0:
        raise MeasureError("--vdd must be positive")
    level = arguments.vdd / 2

    # REFERENCE CYCLE AXIS
    edges = crossings(time, reference, level, "rising")
    if edges.size < 2:
        raise MeasureError("reference has no whole period")
    count = np.arange(edges.size)
    span = (time >= edges[0]) & (time <= edges[-1])
    held = held_column(table, arguments.held_p, arguments.held_n)
    if held is None:
        samples, errors = sampler_phase_error(time, sample_clock, level, ring, arguments.slope)
    else:
        samples, errors = held_phase_error(time, sample_clock, level, ring, held, arguments.slope)
    kept = (samples >= edges[0]) & (samples <= edges[-1])

    # FIGURE
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    upper.plot(np.interp(time[span], edges, count), vctrl[span], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(np.interp(samples[kept], edges, count), errors[kept] * 1e12, marker=".",
               linewidth=0.8)
    lower.axhline(0.0, color="black", linewidth=0.5)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("reference cycle")
    lower.grid(True, alpha=0.3)
    upper.set_title(arguments.title)
    figure.tight_layout()
    figure.savefig(arguments.out)
    pyplot.close(figure)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        plot(arguments)
    except (MeasureError, OSError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
