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
    ledger = [("transistor run", 400.0), ("loop tune", 30.5), ("other", 2.0), ("loop tune", 29.5), ("preset run", 25.0)]
    assert list(loop.cpu_by_step(ledger).items()) == [("loop tune", 60.0), ("preset run", 25.0),
                                                      ("transistor run", 400.0), ("other", 2.0)]


@pytest.mark.parametrize("cpu", [-1.0, np.nan, None])
def test_cpu_by_step_garbled_fails(cpu):
    with pytest.raises(loop.BenchError):
        loop.cpu_by_step([("loop tune", 30.0), ("loop tune", cpu)])


@pytest.mark.parametrize("name, step", [("tune_b8_322.1mV", "loop tune"), ("preset", "preset run"), ("preset_1", "preset run"),
                                        ("start_settling_40ps_1", "settling placement"), ("start_20ps", "start run"),
                                        ("settling", "settling run"), ("transistor", "transistor run"),
                                        ("kvco_+25mV", "other")])
def test_step_of_run_names(name, step):
    assert loop.step_of(name) == step


# WARM START
def test_warm_clock_takes_the_wake_on_its_last_tick_before_the_first_edge():
    values = loop.warm_points().split()
    times = [float(value) for value in values[0::2]]
    highs = values[1::2].count("{vdd}")
    assert highs == 2 * (loop.WARM_TICKS + 1)
    assert times == sorted(times)
    burst, wake_tick = times[:-4], times[-4:]
    assert burst[-1] < loop.WAKE < loop.WAKE + 20e-12 < wake_tick[0] < wake_tick[-1] < loop.PRE_EDGE
    assert loop.RESET_RELEASE + 20e-12 < times[1]


def test_wake_tick_inside_the_burst_or_after_the_first_edge_fails(monkeypatch):
    monkeypatch.setattr(loop, "WAKE_TICK", loop.WAKE)
    with pytest.raises(loop.BenchError, match="wake tick"):
        loop.warm_points()
    monkeypatch.setattr(loop, "WAKE_TICK", loop.PRE_EDGE)
    with pytest.raises(loop.BenchError, match="wake tick"):
        loop.warm_points()


def logic_text(logic):
    lines, pins = loop.logic_lines({"library": "lib.so", "jump": None, "shift": 0.0} | logic, 4, 16, 0.7)
    return "\n".join(lines), pins


def test_start_run_copy_clocks_on_the_reference_and_the_warm_ticks():
    text, pins = logic_text({"kind": "copy", "warm": True})
    assert pins == ["ring_en", "pump_en", "iso", "div_rst"]
    assert "Bcopy_clock copy_clock 0 V = max(v(rcv_ref_pad), v(warm_tick))" in text
    assert "alogic_in [copy_clock wake] [d_in0 d_in1]" in text
    assert "vwarm warm_tick 0 PWL(" in text


def test_copy_without_warm_ticks_clocks_on_the_reference_alone():
    # the relock bench's wake run
    text, _ = logic_text({"kind": "copy"})
    assert "vwarm" not in text and "copy_clock" not in text
    assert "alogic_in [rcv_ref_pad wake] [d_in0 d_in1]" in text


def test_ctrl_logic_has_the_warm_ticks_in_its_vector():
    text, _ = logic_text({"kind": "ctrl"})
    assert "vwarm warm_tick 0 PWL(" in text and "copy_clock" not in text


# PRESET ON THE LOOP DECK
CURVE = [(0.25, 3.90e9), (0.30, 3.99e9), (0.35, 4.10e9)]


@pytest.mark.parametrize("vctrl, slope", [(0.26, 1.8e9), (0.31, 2.2e9), (0.30, 2.0e9), (0.20, 1.8e9), (0.40, 2.2e9)])
def test_slope_near_takes_the_points_either_side_or_the_nearest(vctrl, slope):
    assert loop.slope_near(CURVE, vctrl) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("curve", [[(0.3, 4.0e9)], [(0.3, 4.0e9), (0.35, 3.9e9)], []])
def test_slope_near_needs_a_rising_pair(curve):
    with pytest.raises(loop.BenchError):
        loop.slope_near(curve, 0.32)


@pytest.mark.parametrize("vctrl, frequency", [(0.275, 3.945e9), (0.35, 4.10e9), (0.37, 4.144e9), (0.24, 3.882e9)])
def test_tuning_at_interpolates_and_runs_on_past_the_ends(vctrl, frequency):
    assert loop.tuning_at(CURVE, vctrl) == pytest.approx(frequency, rel=1e-12)


def test_settling_fit_moves_the_ring_deck_curve_onto_the_preset_run():
    class Search:
        def curve(self, band):
            return CURVE

    point = {"vctrl": 0.32, "frequency": 4.0e9, "sample_delay": 30e-12, "skew": 8e-12, "iso_delay": 5e-12,
             "divider_delay": 150e-12, "ring_period": 250e-12, "wave": {"difference": [], "common": []}}
    fit = loop.settling_fit(Search(), 4, point, 0.32)
    # the ring deck gives 4.034 GHz at 0.32 V, 34 MHz above the preset run
    assert [f for _, f in fit["tuning"]] == pytest.approx([3.866e9, 3.956e9, 4.066e9], rel=1e-12)
    assert loop.tuning_at(fit["tuning"], 0.32) == pytest.approx(4.0e9, rel=1e-12)
    # the start phase takes the fitted ring's frequency at the loop's own vctrl
    moved = loop.settling_fit(Search(), 4, point, 0.33)
    elapsed = loop.FIRST_EDGE + 30e-12 - 8e-12 - loop.SETTLING_ERROR - 5e-12
    assert moved["phase0"] == pytest.approx((-4.022e9 * elapsed) % 1.0, abs=1e-9)


# CHUNKED RUN
RC_DECK = """* chunked run
v1 a 0 PULSE(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 200n 0 100p
{chunks}
.endc
.end
"""


def chunked_deck(folder, ends):
    # each chunk waits for the watcher, which a run of a few ms would otherwise outpace
    parts = []
    for index, end in enumerate(ends):
        parts += [f"stop when time > {end}", "resume", f"wrdata table_{index}.txt v(b)",
                  f"shell touch chunk_{index}.done", "shell sleep 0.3", "delete all"]
    text = RC_DECK.replace("tran 1p 200n 0 100p", "stop when time > 1n\ntran 1p 200n 0 100p\ndelete all" if ends else
                           "tran 1p 200n 0 100p")
    (folder / "deck.sp").write_text(text.replace("{chunks}", "\n".join(parts + ["resume", "wrdata table.txt v(b)"])))


def test_watched_run_ends_at_the_first_accepted_chunk(tmp_path):
    chunked_deck(tmp_path, ["20n", "40n", "60n"])
    seen = []

    def enough(path):
        table = loop.read_table(path)
        seen.append(table.column("time")[-1])
        return len(seen) == 2

    code, cpu, ended = loop.watched(tmp_path, tmp_path / "run.log", 3, enough, poll=0.01)
    assert ended == 1 and code != 0 and cpu >= 0
    assert seen == [pytest.approx(20e-9, abs=0.2e-9), pytest.approx(40e-9, abs=0.2e-9)]
    assert not (tmp_path / "table.txt").exists()


def test_watched_run_that_no_chunk_satisfies_runs_to_its_end(tmp_path):
    chunked_deck(tmp_path, ["20n", "40n"])
    code, _, ended = loop.watched(tmp_path, tmp_path / "run.log", 2, lambda path: False, poll=0.01)
    assert ended is None and code == 0
    assert loop.read_table(tmp_path / "table.txt").column("time")[-1] == pytest.approx(200e-9, rel=1e-6)


def test_watched_run_stops_ngspice_when_the_check_fails(tmp_path):
    chunked_deck(tmp_path, ["20n"])

    def broken(path):
        raise RuntimeError("garbled table")

    with pytest.raises(RuntimeError, match="garbled"):
        loop.watched(tmp_path, tmp_path / "run.log", 1, broken, poll=0.01)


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


# PRESET ON THE LOOP DECK, STUBBED RUNS
class RingDeck:
    target = 4.0e9
    n = 16
    low, high = 0.2, 0.5

    def curve(self, band):
        return [(0.30, 3.96e9), (0.35, 4.06e9)]


def stub_loop_deck(monkeypatch, offset, slope=2.0e9):
    """A loop deck `offset` Hz off the ring deck, with its own slope; records every preset run's vctrl."""
    tried = []

    def frequency(vctrl):
        return 3.96e9 + slope * (vctrl - 0.30) + offset

    monkeypatch.setattr(loop, "open_loop", lambda env, band, vctrl, n, name: {"settled": {"frequency": frequency(vctrl)}})

    def confirm(env, search, band, vctrl, vdd, name):
        tried.append((name, vctrl))
        return {"frequency": frequency(vctrl)}

    monkeypatch.setattr(loop, "confirm_point", confirm)
    return tried


def test_loop_preset_moves_the_ring_decks_vctrl_by_the_offset(monkeypatch):
    tried = stub_loop_deck(monkeypatch, -16e6)
    vctrl, point, tune = loop.loop_preset({}, RingDeck(), 7, 0.32, 0.7)
    assert vctrl == pytest.approx(0.328, abs=1e-9)
    assert point["frequency"] == pytest.approx(4.0e9, abs=1.0)
    assert tune["frequency"] == pytest.approx(3.984e9, rel=1e-12)
    assert tried == [("preset", pytest.approx(0.328, abs=1e-9))]


def test_loop_preset_on_a_faster_loop_deck_moves_down(monkeypatch):
    stub_loop_deck(monkeypatch, +10e6)
    vctrl, _, _ = loop.loop_preset({}, RingDeck(), 7, 0.32, 0.7)
    assert vctrl == pytest.approx(0.315, abs=1e-9)


def test_loop_preset_repeats_the_preset_run_off_its_tolerance(monkeypatch):
    # the loop deck's slope is 20% below the ring deck's: the first preset run ends 3.2 MHz low
    tried = stub_loop_deck(monkeypatch, -16e6, slope=1.6e9)
    vctrl, point, _ = loop.loop_preset({}, RingDeck(), 7, 0.32, 0.7)
    assert [name for name, _ in tried] == ["preset", "preset_1"]
    assert abs(point["frequency"] - 4.0e9) <= loop.PRESET_TOLERANCE


def test_loop_preset_that_never_meets_its_tolerance_fails(monkeypatch):
    stub_loop_deck(monkeypatch, -16e6, slope=0.2e9)
    with pytest.raises(loop.BenchError, match="preset runs at band 7"):
        loop.loop_preset({}, RingDeck(), 7, 0.32, 0.7)


def test_loop_preset_outside_the_window_fails(monkeypatch):
    stub_loop_deck(monkeypatch, -400e6)
    with pytest.raises(loop.BenchError, match="outside the control window"):
        loop.loop_preset({}, RingDeck(), 7, 0.32, 0.7)
