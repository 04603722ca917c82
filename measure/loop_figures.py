import argparse
import sys

import numpy as np

from measure import MeasureError
from measure.edges import crossings
from measure.lock import held_column, lock_figures
from measure.power import average_power_mw
from measure.spur import control_spur_dbc, edge_spur_dbc
from measure.waveform import read_table


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop_figures",
        description="Lock, spur and power figures of a locked loop run (ngspice wrdata table).")
    parser.add_argument("table")
    parser.add_argument("--n", type=int, required=True, help="division ratio")
    parser.add_argument("--f-ref", type=float, required=True, help="reference frequency, Hz")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--time", default="time")
    parser.add_argument("--ref", required=True, help="reference clock column")
    parser.add_argument("--clock", required=True, help="CK0 column")
    parser.add_argument("--ring-p", required=True, help="stage 0 positive output column")
    parser.add_argument("--ring-n", required=True, help="stage 0 negative output column")
    parser.add_argument("--vctrl", required=True)
    parser.add_argument("--supply", required=True, help="supply source current column")
    parser.add_argument("--sample-clock", help="sampler clock column, the reference if absent")
    parser.add_argument("--held-p", help="held sample, positive side; the error is then read from the held value")
    parser.add_argument("--held-n", help="held sample, negative side")
    parser.add_argument("--slope", choices=("rising", "falling"), default="rising",
                        help="slope of the ring zero crossing that the loop locks to")
    parser.add_argument("--cycles", type=int, default=20)
    return parser.parse_args(argv)


def loop_figures(arguments):
    table = read_table(arguments.table, arguments.time)
    time = table.column(arguments.time)
    reference, clock, vctrl, supply = table.columns(
        arguments.ref, arguments.clock, arguments.vctrl, arguments.supply)
    ring_p, ring_n = table.columns(arguments.ring_p, arguments.ring_n)
    sample_clock = None
    if arguments.sample_clock:
        sample_clock = table.column(arguments.sample_clock)
    held = held_column(table, arguments.held_p, arguments.held_n)
    if not (arguments.vdd > 0 and arguments.f_ref > 0 and arguments.kvco > 0):
        raise MeasureError("--vdd, --f-ref and --kvco must be positive")
    cmos_level = arguments.vdd / 2

    # LOCK
    figures = lock_figures(time, reference, cmos_level, clock, cmos_level, ring_p, ring_n,
                           arguments.n, slope=arguments.slope, cycles=arguments.cycles,
                           sample_clock=sample_clock, sample_level=cmos_level, held=held)

    # Spurs and power share the window of the last whole reference cycles.
    edges = crossings(time, reference, cmos_level, "rising")
    start, stop = edges[-arguments.cycles - 1], edges[-1]
    until = time <= stop
    window_time = np.append(time[until], stop)
    window_vctrl = np.append(vctrl[until], np.interp(stop, time, vctrl))
    if window_time[-2] == stop:
        window_time, window_vctrl = window_time[:-1], window_vctrl[:-1]

    # SPURS
    figures["spur_dbc"] = control_spur_dbc(window_time, window_vctrl, arguments.f_ref,
                                           arguments.kvco, arguments.cycles)
    ticks = crossings(time, clock, cmos_level, "rising")
    figures["edge_spur_dbc"] = edge_spur_dbc(ticks[ticks <= stop], arguments.f_ref,
                                             arguments.cycles)

    # POWER
    figures["power_mw"] = average_power_mw(time, supply, arguments.vdd, start, stop)
    return figures


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = loop_figures(arguments)
    except MeasureError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    print(f"lock_err_ps = {figures['lock_err_ps']:.3f}")
    print(f"count_err = {figures['count_err']}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"edge_spur_dbc = {figures['edge_spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
