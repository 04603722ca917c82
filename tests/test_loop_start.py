import sys

import numpy as np
import pytest

from signals import ROOT_FOLDER

sys.path.insert(0, str(ROOT_FOLDER / "benches"))
import loop  # noqa: E402

QUARTER = 62.5e-12
SKEW = 7.4e-12


# SETTLING PLACEMENT
@pytest.mark.parametrize("held, expected", [(46.3e-12, 2.0e-9 - 6.3e-12), (31.0e-12, 2.0e-9 + 9.0e-12)])
def test_next_edge_moves_by_its_own_error_either_way(held, expected):
    tries = [(2.0e-9, held, held + SKEW)]
    assert loop.next_edge(tries, 40e-12, SKEW, QUARTER) == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("held, at_edge, expected", [(QUARTER, 55.61e-12, 2.0e-9 - 8.21e-12),
                                                     (-QUARTER, -80.0e-12, 2.0e-9 + 127.4e-12)])
def test_next_edge_at_the_end_of_the_slope_takes_the_clock_edge(held, at_edge, expected):
    # the fast corner's first try: held at the quarter period, 55.61 ps at the clock edge
    tries = [(2.0e-9, held, at_edge)]
    assert loop.next_edge(tries, 40e-12, SKEW, QUARTER) == pytest.approx(expected, abs=1e-18)


def test_next_edge_secant_on_a_bent_slope():
    # held error = 0.6 * (edge offset) + 30 ps: the secant lands on 40 ps, a plain step falls 1.6 ps short
    def held(edge):
        return 0.6 * (edge - 2.0e-9) + 30e-12

    first, second = 2.0e-9, 2.0e-9 + 10e-12
    tries = [(first, held(first), 0.0), (second, held(second), 0.0)]
    edge = loop.next_edge(tries, 40e-12, SKEW, QUARTER)
    assert held(edge) == pytest.approx(40e-12, abs=1e-18)
    plain = loop.next_edge(tries[1:], 40e-12, SKEW, QUARTER)
    assert abs(held(plain) - 40e-12) > 1e-12


@pytest.mark.parametrize("tries, skew, quarter", [([], SKEW, QUARTER), ([(2.0e-9, np.nan, 0.0)], SKEW, QUARTER),
                                                  ([(2.0e-9, 40e-12, 0.0)], SKEW, 0.0),
                                                  ([(2.0e-9, "40", 0.0)], SKEW, QUARTER),
                                                  ([(2.0e-9, 40e-12, 0.0)], None, QUARTER)])
def test_next_edge_garbled_tries_fail(tries, skew, quarter):
    with pytest.raises(loop.BenchError):
        loop.next_edge(tries, 40e-12, skew, quarter)


# SETTLING
def test_settled_cycle_known_answer():
    errors = [40.0, 30.0, 12.0, 5.0, -4.5, 3.0, -2.0, 1.0]
    assert loop.settled_cycle(errors) == 5
    assert loop.settled_cycle([-40.0, 3.0, 2.0]) == 1
    assert loop.settled_cycle([-40.0, -3.9, 4.1]) == 3


@pytest.mark.parametrize("errors", [[40.0], [], [40.0, np.nan], [[40.0, 1.0]]])
def test_settled_cycle_garbled_fails(errors):
    with pytest.raises(loop.BenchError):
        loop.settled_cycle(errors)


# COST
def test_cpu_by_step_sums_in_step_order():
    ledger = [("transistor run", 400.0), ("search", 30.5), ("other", 2.0), ("search", 29.5), ("preset run", 25.0)]
    assert list(loop.cpu_by_step(ledger).items()) == [("search", 60.0), ("preset run", 25.0),
                                                      ("transistor run", 400.0), ("other", 2.0)]


@pytest.mark.parametrize("cpu", [-1.0, np.nan, None])
def test_cpu_by_step_garbled_fails(cpu):
    with pytest.raises(loop.BenchError):
        loop.cpu_by_step([("search", 30.0), ("search", cpu)])


@pytest.mark.parametrize("name, step", [("tune_b8_322.1mV", "search"), ("preset", "preset run"),
                                        ("start_settling_40ps_1", "settling placement"), ("start_20ps", "start run"),
                                        ("settling", "settling run"), ("transistor", "transistor run"),
                                        ("kvco_+25mV", "other")])
def test_step_of_run_names(name, step):
    assert loop.step_of(name) == step


# WARM START
def test_warm_clock_ends_before_the_wake_and_the_first_edge():
    values = loop.warm_points().split()
    times = [float(value) for value in values[0::2]]
    highs = values[1::2].count("{vdd}")
    assert highs == 2 * loop.WARM_TICKS
    assert times == sorted(times)
    assert times[-1] < loop.WAKE < loop.PRE_EDGE
    assert loop.RESET_RELEASE + 20e-12 < times[1]


# FIRST PUMPED SAMPLE
def ring_table(first_zero, period=250e-12, stop=2e-9):
    t = np.arange(0.0, stop, 0.5e-12)
    difference = np.sin(2 * np.pi * (t - first_zero) / period)
    data = np.column_stack([t, 0.5 * difference, -0.5 * difference])
    return loop.Table("ring.txt", ["time", loop.RING_P, loop.RING_N], data)


def test_ring_lead_reads_the_nearest_crossing_with_its_sign():
    table = ring_table(first_zero=100e-12)
    assert loop.ring_lead(table, 1.0e-9 + 130e-12) == pytest.approx(-30e-12, abs=0.05e-12)
    assert loop.ring_lead(table, 1.0e-9 + 80e-12) == pytest.approx(20e-12, abs=0.05e-12)


def test_first_sample_is_judged_on_the_ring_crossing():
    table = ring_table(first_zero=100e-12)
    figures = {"samples": np.array([1.0e-9 + 130e-12])}
    assert loop.check_first(table, figures, {"ring_lead": -31e-12}, {"folder": "run"}) == pytest.approx(1e-12, abs=0.05e-12)
    with pytest.raises(loop.BenchError, match=r"\+6\.0 ps"):
        loop.check_first(table, figures, {"ring_lead": -36e-12}, {"folder": "run"})
    with pytest.raises(loop.BenchError, match=r"-4\.0 ps"):
        loop.check_first(table, figures, {"ring_lead": -26e-12}, {"folder": "run"})


def test_ring_lead_needs_a_crossing():
    flat = loop.Table("flat.txt", ["time", loop.RING_P, loop.RING_N], np.column_stack([np.arange(3.0), np.ones(3), np.zeros(3)]))
    with pytest.raises(loop.BenchError, match="never crosses"):
        loop.ring_lead(flat, 1.0)
