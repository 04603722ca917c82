import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import relock  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.relock import (band_guess, calibration_band, cycle_frequencies, local_slope,  # noqa: E402
                            periodic_transfer, settle_edge, start_correction, undisturbed_errors, wake_kick,
                            wake_phases, wake_recovery, window_error, worst)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


# SETTLE EDGE
def decaying(start_edge=2, last_edge=100, first=40 * PS, cycles=6.0):
    edges = np.arange(start_edge, last_edge + 1)
    return edges, first * np.exp(-(edges - start_edge) / cycles)


def test_settle_edge_known_answer():
    # 40 ps decaying by e every 6 cycles falls under 5 ps after 6 ln 8 = 12.5 cycles: edge 15
    edges, errors = decaying()
    assert settle_edge(edges, errors, 5 * PS, 100) == 15


def test_settle_edge_sign_does_not_matter():
    edges, errors = decaying()
    assert settle_edge(edges, -errors, 5 * PS, 100) == 15


def test_settle_edge_counts_a_late_excursion():
    edges, errors = decaying()
    errors[edges == 60] = -6 * PS
    assert settle_edge(edges, errors, 5 * PS, 100) == 61


def test_settle_edge_never_settled_is_the_limit():
    edges, errors = decaying()
    errors[-1] = 5.5 * PS
    assert settle_edge(edges, errors, 5 * PS, 100) == 100


def test_settle_edge_within_from_the_start():
    edges = np.arange(2, 101)
    assert settle_edge(edges, np.full(edges.size, 1 * PS), 5 * PS, 100) == 2


@pytest.mark.parametrize("edges, errors", [([], []), ([2, 3, 5], [0.0, 0.0, 0.0]), ([2, 3], [0.0, np.nan]),
                                            ([2, 3], [0.0])])
def test_settle_edge_garbled_series_fails(edges, errors):
    with pytest.raises(MeasureError):
        settle_edge(edges, errors, 5 * PS, 100)


# WINDOW ERROR
def test_window_error_known_answer_and_bounds():
    edges = np.arange(2, 101)
    errors = np.zeros(edges.size)
    errors[edges == 40] = -3 * PS
    errors[edges == 80] = 2 * PS
    errors[edges == 39] = 9 * PS
    errors[edges == 81] = 9 * PS
    assert window_error(edges, errors, 40, 80) == pytest.approx(3 * PS)


def test_window_error_short_run_fails():
    edges = np.arange(2, 60)
    with pytest.raises(MeasureError):
        window_error(edges, np.zeros(edges.size), 40, 80)


# WORST PICK
def test_worst_both_orders():
    assert worst([3.0, 7.0, 5.0]) == (7.0, 1)
    assert worst([5.0, 7.0, 3.0][::-1]) == (7.0, 1)
    assert worst([7.0, 3.0]) == (7.0, 0)
    assert worst([3.0, 7.0]) == (7.0, 1)


def test_worst_garbled_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


# WAKE PHASES
def test_wake_phases_span_an_eighth_either_side():
    period = 250 * PS
    phases = wake_phases(10 * PS, period)
    assert len(phases) == 16
    assert phases[0] == pytest.approx(10 * PS - 31.25 * PS)
    assert phases[-1] == pytest.approx(10 * PS + 31.25 * PS)
    assert np.diff(phases) == pytest.approx(np.full(15, 62.5 * PS / 15))


# START CORRECTION
def test_start_correction_known_answer():
    # 1 MHz slow for 8 ns at 4 GHz: 8e-3 of a cycle, 2 ps, and the sample reads that much early
    assert start_correction(8e-9, 3.999e9, 4.0e9) == pytest.approx(2 * PS)
    assert start_correction(8e-9, 4.001e9, 4.0e9) == pytest.approx(-2 * PS)
    with pytest.raises(MeasureError):
        start_correction(8e-9, 0.0, 4.0e9)


# RECOVERY AFTER WAKE
def crossings_of(profile, start, stop, phase=0.0, step=0.1 * PS):
    """Rising crossings of a ring whose frequency follows profile(t) from `start`, `phase` cycles in."""
    t = np.arange(start, stop, step)
    cycles = phase + np.concatenate([[0.0], np.cumsum(0.5 * (profile(t[1:]) + profile(t[:-1])) * step)])
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, t)


def test_cycle_frequencies_known_answer_each_cycle():
    # 4.000 GHz up to 4 ns, then 4.010 GHz
    zeros = crossings_of(lambda t: np.where(t < 4e-9, 4.0e9, 4.01e9), 0.0, 12.5e-9)
    found = cycle_frequencies(zeros, [0.8e-9, 3.9e-9, 7.9e-9, 11.9e-9])
    assert found == pytest.approx([4.0e9, 4.01e9, 4.01e9], rel=2e-5)


def test_cycle_frequencies_short_or_garbled_input_fails():
    zeros = crossings_of(lambda t: np.full(t.size, 4.0e9), 0.0, 5e-9)
    with pytest.raises(MeasureError):
        cycle_frequencies(zeros, [0.0, 0.5e-9])
    with pytest.raises(MeasureError):
        cycle_frequencies(zeros, [1e-9])
    with pytest.raises(MeasureError):
        cycle_frequencies(zeros, [2e-9, 1e-9])
    garbled = zeros.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        cycle_frequencies(garbled, [0.0, 4e-9])


def test_undisturbed_errors_sign_and_size():
    zeros = 1e-9 + np.arange(20) * 250 * PS
    found = undisturbed_errors([1e-9 + 2510 * PS, 1e-9 + 2740 * PS, 1e-9 + 3125 * PS], zeros, 20 * PS)
    assert found == pytest.approx([10 * PS, -10 * PS, 125 * PS])


def test_undisturbed_errors_ignore_the_crossings_a_sample_moves():
    # the crossing 8 ps after a sample is pulled 12 ps toward it, and one 10 ps before a sample 4 ps
    zeros = 1e-9 + np.arange(20) * 250 * PS
    after = zeros.copy()
    after[10] -= 12 * PS
    assert undisturbed_errors([zeros[10] - 8 * PS], after, 20 * PS) == pytest.approx([-8 * PS])
    before = zeros.copy()
    before[10] += 4 * PS
    assert undisturbed_errors([zeros[10] + 10 * PS], before, 20 * PS) == pytest.approx([10 * PS])


def test_undisturbed_errors_drop_a_rising_pair_near_the_falling_zero():
    zeros = 1e-9 + np.arange(20) * 250 * PS
    extra = np.sort(np.append(zeros, zeros[7] + 125 * PS))
    assert undisturbed_errors([zeros[9] + 30 * PS], extra, 20 * PS) == pytest.approx([30 * PS])


def test_undisturbed_errors_short_or_garbled_input_fails():
    zeros = 1e-9 + np.arange(20) * 250 * PS
    with pytest.raises(MeasureError):
        undisturbed_errors([zeros[2]], zeros, 20 * PS)
    with pytest.raises(MeasureError):
        undisturbed_errors([], zeros, 20 * PS)
    with pytest.raises(MeasureError):
        undisturbed_errors([np.nan], zeros, 20 * PS)
    with pytest.raises(MeasureError):
        undisturbed_errors([zeros[12]], zeros[::-1], 20 * PS)


# PERIODIC TRANSFER
def shaped_transfer(errors, amplitude=0.15, null=15 * PS, period=250 * PS):
    angle = 2 * np.pi * (np.asarray(errors) - null) / period
    return amplitude * (np.sin(angle) + 0.2 * np.sin(3 * angle))


def slope_at_null(table):
    errors, held = np.array(table).T
    index = np.flatnonzero((held[:-1] < 0) & (held[1:] >= 0))[0]
    return (held[index + 1] - held[index]) / (errors[index + 1] - errors[index])


def test_periodic_transfer_known_slope_from_uneven_points():
    errors = np.sort(np.random.default_rng(3).uniform(-125, 125, 24)) * PS
    table, residual = periodic_transfer(np.column_stack([errors, shaped_transfer(errors)]), 250 * PS, 5, 200)
    exact = 0.15 * 2 * np.pi / (250 * PS) * 1.6
    assert residual < 1e-9
    assert slope_at_null(table) == pytest.approx(exact, rel=0.01)
    assert table[0][0] == pytest.approx(-125 * PS)
    assert len(table) == 200


def test_periodic_transfer_keeps_size_and_sign():
    errors = np.linspace(-120, 120, 20) * PS
    double, _ = periodic_transfer(np.column_stack([errors, shaped_transfer(errors, 0.3)]), 250 * PS, 5, 100)
    single, _ = periodic_transfer(np.column_stack([errors, shaped_transfer(errors)]), 250 * PS, 5, 100)
    assert slope_at_null(double) == pytest.approx(2 * slope_at_null(single), rel=1e-6)
    flipped, _ = periodic_transfer(np.column_stack([errors, -shaped_transfer(errors)]), 250 * PS, 5, 100)
    assert np.allclose(np.array(flipped)[:, 1], -np.array(single)[:, 1])


def test_periodic_transfer_reports_an_outlier():
    errors = np.linspace(-120, 120, 20) * PS
    held = shaped_transfer(errors)
    held[7] += 0.02
    _, residual = periodic_transfer(np.column_stack([errors, held]), 250 * PS, 5, 100)
    assert 0.002 < residual < 0.02


def test_periodic_transfer_short_or_garbled_input_fails():
    errors = np.linspace(-120, 120, 20) * PS
    good = np.column_stack([errors, shaped_transfer(errors)])
    with pytest.raises(MeasureError):
        periodic_transfer(good[:7], 250 * PS, 5, 100)
    with pytest.raises(MeasureError):
        periodic_transfer(np.vstack([good, [[np.nan, 0.0]]]), 250 * PS, 5, 100)
    with pytest.raises(MeasureError):
        periodic_transfer(np.vstack([good, [[200 * PS, 0.0]]]), 250 * PS, 5, 100)
    with pytest.raises(MeasureError):
        periodic_transfer(good, 250 * PS, 4, 100)
    with pytest.raises(MeasureError):
        periodic_transfer(good[:, :1], 250 * PS, 5, 100)


def nearest_error(zeros, at):
    return at - zeros[np.argmin(np.abs(zeros - at))]


def recovery_case(profile, ring_on=1.5e-9, first=5.52e-9):
    zeros = crossings_of(profile, ring_on, first + 2 * relock.T_REF + 0.5e-9, phase=0.3)
    bounds = [first + index * relock.T_REF for index in range(3)]
    found = wake_recovery(zeros, ring_on, 0.8e-9, bounds, nearest_error(zeros, bounds[-1]), 4.0e9)
    return found, bounds, zeros


def test_wake_recovery_takes_a_steady_offset_back_to_the_target():
    # A ring held 0.2% slow for 12 ns samples 24 ps early at the end; at 4.0 GHz it would read as at
    # the first instant, where the same correction over 4 ns is 8 ps.
    found, bounds, zeros = recovery_case(lambda t: np.full(t.size, 3.992e9))
    assert found["end_frequency"] == pytest.approx(3.992e9, rel=1e-5)
    assert found["correction"] == pytest.approx((bounds[-1] - 1.5e-9) * 0.002, rel=1e-3)
    first = nearest_error(zeros, bounds[0]) + start_correction(bounds[0] - 1.5e-9, 3.992e9, 4.0e9)
    assert found["start_error"] == pytest.approx(first, abs=0.05 * PS)


def test_wake_recovery_keeps_the_phase_of_a_recovery():
    # 0.26% fast for the first 3 ns after the first instant: 0.0026 x 3 ns = 7.8 ps later than the
    # steady ring at every later instant, and the last cycle runs at the steady frequency
    steady = 3.992e9
    found, _, _ = recovery_case(lambda t: np.where(t < 5.52e-9 + 3e-9, steady * 1.0026, steady))
    plain, _, _ = recovery_case(lambda t: np.where(t < 5.52e-9, steady * 1.0026, steady))
    assert found["end_frequency"] == pytest.approx(steady, rel=1e-5)
    assert found["start_error"] - plain["start_error"] == pytest.approx(0.0026 * 3e-9 * steady / 4.0e9, abs=0.05 * PS)


def test_wake_recovery_needs_a_settled_start_and_an_end_error():
    zeros = crossings_of(lambda t: np.full(t.size, 4.0e9), 1.5e-9, 16e-9)
    with pytest.raises(MeasureError):
        wake_recovery(zeros, 1.5e-9, 0.8e-9, [2.0e-9, 6.0e-9], 0.0, 4.0e9)
    with pytest.raises(MeasureError):
        wake_recovery(zeros, 1.5e-9, 0.8e-9, [], 0.0, 4.0e9)
    with pytest.raises(MeasureError):
        wake_recovery(zeros, 1.5e-9, 0.8e-9, [5.5e-9, 9.5e-9], float("nan"), 4.0e9)


# CPU BY STEP
def test_cpu_steps_books_the_rest_to_the_ring_runs():
    costs = {"pump": {"cpu_s": 50.0}, "pfd": {"cpu_s": 60.0}, "vmid": {"cpu_s": 0.5}}
    steps = relock.cpu_steps(costs, 80.0, 10.0, 250.0, 14.0)
    assert steps["ring runs"] == pytest.approx(49.5)
    assert steps["model"] == 14.0
    assert list(steps)[:2] == ["ring runs", "wake run"]
    assert sum(steps.values()) == pytest.approx(264.0)


def test_cpu_steps_more_booked_than_measured_or_unknown_step_fails():
    with pytest.raises(relock.RelockError):
        relock.cpu_steps({"pump": {"cpu_s": 200.0}}, 80.0, 10.0, 250.0, 14.0)
    with pytest.raises(relock.RelockError):
        relock.cpu_steps({"bands": {"cpu_s": 1.0}}, 80.0, 10.0, 250.0, 14.0)


# CALIBRATION BAND
def test_calibration_band_picks_the_nearer_of_the_bracket():
    target = 4.0e9
    assert calibration_band([(3, 3.95e9), (4, 4.10e9)], target) == 3
    assert calibration_band([(4, 4.10e9), (3, 3.95e9)], target) == 3
    assert calibration_band([(3, 3.85e9), (4, 4.02e9)], target) == 4


def test_calibration_band_tie_takes_the_lower():
    assert calibration_band([(3, 3.9e9), (4, 4.1e9)], 4.0e9) == 3


def test_calibration_band_needs_the_bracket():
    assert calibration_band([(4, 3.7e9), (12, 4.9e9)], 4.0e9) is None
    assert calibration_band([(0, 4.2e9), (4, 4.6e9)], 4.0e9) == 0
    assert calibration_band([(24, 3.1e9), (31, 3.5e9)], 4.0e9) == 31


def test_calibration_band_garbled_fails():
    with pytest.raises(MeasureError):
        calibration_band([(3, 4.1e9), (4, 3.9e9)], 4.0e9)
    with pytest.raises(MeasureError):
        calibration_band([(40, 4.1e9)], 4.0e9)
    with pytest.raises(MeasureError):
        calibration_band([(3, float("nan"))], 4.0e9)


def test_band_guess_interpolates():
    assert band_guess([(4, 3.6e9), (12, 4.4e9)], 4.0e9) == 8
    assert band_guess([(12, 4.4e9), (4, 3.6e9)], 4.0e9) == 8


def test_local_slope_takes_the_neighbours():
    points = [(0.25, 3.90e9), (0.28, 3.95e9), (0.30, 4.00e9), (0.32, 4.04e9), (0.40, 4.40e9)]
    assert local_slope(points, 0.30) == pytest.approx((4.04e9 - 3.95e9) / 0.04)
    with pytest.raises(MeasureError):
        local_slope(points, 0.45)


# MODEL OUTPUT OF ONE PHASE
def model_result(errors, lock_point=10 * PS, assertions=(), first_edge=2, locked_from=40):
    edges = range(first_edge, first_edge + len(errors))
    cycles = [{"index": index, "edge": edge, "error": lock_point + error, "locked": int(edge >= locked_from),
               "outside": 0, "outside_wide": 0} for index, (edge, error) in enumerate(zip(edges, errors))]
    return {"setting": {"lock_point": lock_point, "standby_time": 10.0002e-6, "entry_vctrl": 0.3, "wake_vctrl": 0.3004},
            "cycle": cycles, "assertion": [{"name": name} for name in assertions]}


def test_phase_figures_known_answer():
    _, errors = decaying()
    figures = relock.phase_figures(model_result(list(errors)), 100)
    assert figures["cycles"] == 15
    assert figures["err"] == pytest.approx(40 * PS * np.exp(-38 / 6.0))
    assert figures["first"] == pytest.approx(40 * PS)
    assert figures["lock_edge"] == 40
    assert figures["droop"] == pytest.approx(-0.4e-3)
    assert figures["outside"] == figures["outside_wide"] == 0


def test_phase_figures_count_the_dz_pfd_flags():
    _, errors = decaying()
    result = model_result(list(errors))
    for record in result["cycle"][3:5]:
        record["outside"] = 1
    result["cycle"][4]["outside_wide"] = 1
    figures = relock.phase_figures(result, 100)
    assert (figures["outside"], figures["outside_wide"]) == (2, 1)
    del result["cycle"][7]["outside_wide"]
    with pytest.raises(relock.RelockError):
        relock.phase_figures(result, 100)


def test_phase_figures_an_assertion_is_a_failure_at_the_limit():
    _, errors = decaying()
    figures = relock.phase_figures(model_result(list(errors), assertions=["lock_at_null"]), 100)
    assert figures["cycles"] == 100
    assert figures["assertions"] == ["lock_at_null"]


def test_phase_figures_short_or_incomplete_runs_fail():
    _, errors = decaying()
    with pytest.raises(relock.RelockError):
        relock.phase_figures(model_result(list(errors[:60])), 100)
    result = model_result(list(errors))
    del result["setting"]["lock_point"]
    with pytest.raises(relock.RelockError):
        relock.phase_figures(result, 100)
    result = model_result(list(errors))
    result["setting"]["standby_time"] = 9.9e-6
    with pytest.raises(relock.RelockError):
        relock.phase_figures(result, 100)


# LOCK POINT
def test_lock_point_of_the_hand_written_fit():
    fit = json.loads((CASES / "fit_tt.json").read_text())
    point = relock.lock_point(fit)
    transfer = np.array(fit["sampler"]["transfer"])
    pump = np.array(fit["pump"]["transfer"])
    held = np.interp(point, transfer[:, 0], transfer[:, 1])
    assert abs(np.interp(held, pump[:, 0], pump[:, 1])) < 1e-3 * np.abs(pump[:, 1]).max()
    assert abs(point - fit["sampler"]["null"]) < 30 * PS


# REFERENCE OF THE WAKE RUN
def test_reference_edges_regular_then_transfer():
    period = 1 / 4e9
    spacing = 2 * period + period / 12
    edges = relock.reference_edges(0.5e-9, 1e-9, 4, spacing, 12, 5)
    assert edges[1] - edges[0] == pytest.approx(1e-9)
    assert np.diff(edges[1:4]) == pytest.approx(np.full(2, relock.T_REF))
    assert np.diff(edges[3:-1]) == pytest.approx(np.full(12, spacing))
    assert edges[-1] - edges[1] == pytest.approx(5 * relock.T_REF)
    with pytest.raises(relock.RelockError):
        relock.reference_edges(0.5e-9, 1e-9, 4, spacing, 12, 3)
    text = relock.reference_pwl(edges, 25e-12, 0.7)
    times = [float(value) for value in text.split()[0::2]]
    assert all(b >= a for a, b in zip(times, times[1:]))
    with pytest.raises(relock.RelockError):
        relock.reference_pwl([1e-9, 1.03e-9], 25e-12, 0.7)


# LEAKAGE DECK
def test_ring_leak_body_puts_the_stopped_ring_on_the_held_node():
    body = relock.ring_leak_body({}, 0.3, 2, 3, "")
    ring = [line for line in body.splitlines() if line.startswith("xvco ")]
    assert ring == ["xvco vdd 0 tie_lo tie_lo tie_lo tie_hi tie_hi vctrl_f tie_lo ib_ring "
                    "ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring_vco"]
    assert body.index("xvco ") < body.index(".control")
    assert "vprobe vctrl vctrl_f 0" in body


# RELOCK TESTBENCH ON THE HAND-WRITTEN FIT
def test_relock_testbench_known_answers(tmp_path):
    fit = json.loads((CASES / "fit_tt.json").read_text())
    point = relock.lock_point(fit)
    result = relock.model_run.run(fit, relock.TESTBENCH, tmp_path,
                                  {"wake": point + 20 * PS, "lock_error": point, "cycles": 100,
                                   "cycle_limit": relock.CYCLE_LIMIT, "temperature": fit["temp"]})
    setting = result["setting"]
    assert setting["standby_time"] >= 10e-6
    assert setting["standby_time"] < 10e-6 + 2 * relock.T_REF
    # 10 pA for 10 us on 10.2 pF raises vctrl by 9.8 uV
    droop = fit["filter"]["leak"] * setting["standby_time"] / (fit["filter"]["c1"] + fit["filter"]["c2"])
    assert setting["wake_vctrl"] - setting["entry_vctrl"] == pytest.approx(droop, rel=0.02)
    first = result["cycle"][0]
    assert first["edge"] == 2
    assert first["error"] - point == pytest.approx(20 * PS, abs=0.1 * PS)
    figures = relock.phase_figures(result, 100)
    assert 2 < figures["cycles"] <= 40
    assert not figures["assertions"]
    assert figures["outside_wide"] == 0


def test_relock_testbench_stops_at_its_limit(tmp_path):
    fit = json.loads((CASES / "fit_tt.json").read_text())
    with pytest.raises(relock.model_run.ModelError):
        relock.model_run.run(fit, relock.TESTBENCH, tmp_path, {"wake": 0.0, "cycle_limit": 1000})


# WAKE KICK
def kick_trace(steps, close=5e-9, tau=1.4e-9, stop=12e-9):
    """vctrl at 0.3 V with a step of each (amplitude, start) decaying with tau, and iso falling at close."""
    t = np.arange(0, stop, 5 * PS)
    vctrl = np.full(t.size, 0.3)
    for amplitude, start in steps:
        after = t >= start
        vctrl[after] += amplitude * np.exp(-(t[after] - start) / tau)
    iso = np.interp(t, [0, close - 10 * PS, close + 10 * PS, stop], [0.7, 0.7, 0.0, 0.0])
    return t, vctrl, iso


@pytest.mark.parametrize("amplitude", [0.4e-3, -0.4e-3])
def test_wake_kick_known_step_either_sign(amplitude):
    t, vctrl, iso = kick_trace([(amplitude, 5.02e-9)])
    kick = wake_kick(t, vctrl, iso, 0.35, 2e-9, 0.1e-9)
    assert kick == pytest.approx(amplitude, rel=0.02)


def test_wake_kick_reads_from_ahead_of_the_edge():
    # the driver's input edge moves vctrl 30 uV just before iso crosses, and the kick counts from before it
    t, vctrl, iso = kick_trace([(30e-6, 4.96e-9), (-0.2e-3, 5.02e-9)], tau=1e-6)
    assert wake_kick(t, vctrl, iso, 0.35, 2e-9, 0.1e-9) == pytest.approx(-0.17e-3, rel=0.02)


def test_wake_kick_ignores_what_follows_its_window():
    t, vctrl, iso = kick_trace([(0.2e-3, 5.02e-9), (-1e-3, 9e-9)])
    assert wake_kick(t, vctrl, iso, 0.35, 2e-9, 0.1e-9) == pytest.approx(0.2e-3, rel=0.02)


@pytest.mark.parametrize("first, second, expected", [(0.2e-3, -0.5e-3, -0.5e-3), (-0.2e-3, 0.5e-3, 0.5e-3)])
def test_wake_kick_takes_the_larger_excursion_in_both_orders(first, second, expected):
    t, vctrl, iso = kick_trace([(first, 5.02e-9), (second - first * np.exp(-0.5), 5.72e-9)])
    assert wake_kick(t, vctrl, iso, 0.35, 2e-9, 0.1e-9) == pytest.approx(expected, rel=0.05)


def test_wake_kick_without_a_single_iso_edge_fails():
    t, vctrl, iso = kick_trace([(0.2e-3, 5.02e-9)])
    with pytest.raises(MeasureError):
        wake_kick(t, vctrl, np.full(t.size, 0.7), 0.35, 2e-9, 0.1e-9)
    twice = np.where((t > 8e-9) & (t < 9e-9), 0.7, iso)
    with pytest.raises(MeasureError):
        wake_kick(t, vctrl, twice, 0.35, 2e-9, 0.1e-9)


def test_wake_kick_short_or_garbled_trace_fails():
    t, vctrl, iso = kick_trace([(0.2e-3, 5.02e-9)], stop=6e-9)
    with pytest.raises(MeasureError):
        wake_kick(t, vctrl, iso, 0.35, 2e-9, 0.1e-9)
    t, vctrl, iso = kick_trace([(0.2e-3, 5.02e-9)])
    vctrl[100] = np.nan
    with pytest.raises(MeasureError):
        wake_kick(t, vctrl, iso, 0.35, 2e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        wake_kick(t[:-1], vctrl[1:], iso[1:], 0.35, 2e-9, 0.1e-9)


def test_kick_figures_missing_trace_fails():
    table = relock.read_table(CASES / "kick_missing.txt")
    with pytest.raises(MeasureError):
        relock.kick_figures(table, 0.7)


def test_kick_body_has_one_copy_for_each_standby():
    body, stop = relock.kick_body({"SIGNOFF_VDD": "0.7"}, 0.3, 2)
    assert stop == pytest.approx(max(relock.KICK_STANDBYS) + relock.KICK_TAIL)
    for index, standby in enumerate(relock.KICK_STANDBYS):
        assert f"xfll_{index} vdd 0 tie_lo tie_lo tie_lo ib_fll_{index} pump_{index} fll_pump" in body
        assert f"xfilt_{index} vdd 0 pump_{index} vctrl_{index} iso_{index} tie_lo vmid_{index} loop_filter" in body
        assert f"viso_{index} iso_in_{index} 0 PWL(0 0 {standby:.9g} 0 {standby + 20e-12:.9g} 0.7)" in body
        assert f".ic v(vctrl_{index})=0.3 v(xfilt_{index}.zero)=0.3 v(pump_{index})=0.3" in body
    assert "xgm_0 vdd 0 tie_lo holdn_0 holdp_0 tie_lo tie_hi tie_lo tie_lo ib_pump_0 pump_0 gm_pump" in body


def test_relock_testbench_takes_the_kick_at_wake(tmp_path):
    fit = json.loads((CASES / "fit_tt.json").read_text())
    point = relock.lock_point(fit)
    settings = {"wake": point, "lock_error": point, "cycles": 10, "cycle_limit": relock.CYCLE_LIMIT,
                "temperature": fit["temp"]}
    plain = relock.model_run.run(fit, relock.TESTBENCH, tmp_path / "plain", settings)
    kicked = relock.model_run.run(fit, relock.TESTBENCH, tmp_path / "kicked", settings | {"kick": 5e-3})
    assert kicked["setting"]["kick"] == pytest.approx(5e-3)
    assert kicked["setting"]["wake_vctrl"] == pytest.approx(plain["setting"]["wake_vctrl"], abs=1e-9)
    # at the first pumped sample the step has spread onto C1 in part: between 5 mV x C2 / C and 5 mV
    rise = kicked["cycle"][0]["vctrl"] - plain["cycle"][0]["vctrl"]
    share = fit["filter"]["c2"] / (fit["filter"]["c1"] + fit["filter"]["c2"])
    assert 5e-3 * share < rise < 5e-3


# DIVIDER RELEASE IN THE WAKE RUN
def square(t, rises, width, vdd=0.7, edge=10 * PS):
    """High for `width` after each rising edge, with linear edges."""
    wave = np.zeros(t.size)
    for rise in rises:
        wave = np.maximum(wave, np.interp(t, [rise - edge / 2, rise + edge / 2, rise + width - edge / 2,
                                              rise + width + edge / 2], [0, vdd, vdd, 0], left=0, right=0))
    return wave


def release_traces(release=1.0463e-9, first_div=1.3452e-9):
    t = np.arange(0, 3e-9, 1 * PS)
    reference = square(t, [0.2e-9, 1.0e-9], 0.4e-9)
    div_rst = np.interp(t, [0, release - 5 * PS, release + 5 * PS, 3e-9], [0.7, 0.7, 0, 0])
    ck0 = square(t, 0.027e-9 + 0.25e-9 * np.arange(12), 0.125e-9)
    div = square(t, [first_div], 0.5e-9)
    return t, reference, div_rst, ck0, div


def test_divider_release_known_answer():
    t, reference, div_rst, ck0, div = release_traces()
    found = relock.divider_release(t, reference, div_rst, ck0, div, 0.35, 0.5e-9)
    assert found["release"] == pytest.approx(46.3 * PS, abs=0.2 * PS)
    # ck0 rises at 1.027 and 1.277 ns, so the next edge after the release is 230.7 ps on
    assert found["release_ck0"] == pytest.approx(230.7 * PS, abs=0.2 * PS)
    assert found["release_div"] == pytest.approx(345.2 * PS, abs=0.2 * PS)


def test_divider_release_needs_one_release_and_the_edges_after_it():
    t, reference, div_rst, ck0, div = release_traces()
    with pytest.raises(relock.RelockError):
        relock.divider_release(t, reference, np.full(t.size, 0.7), ck0, div, 0.35, 0.5e-9)
    again = np.where((t > 2e-9) & (t < 2.2e-9), 0.7, div_rst)
    with pytest.raises(relock.RelockError):
        relock.divider_release(t, reference, again, ck0, div, 0.35, 0.5e-9)
    with pytest.raises(relock.RelockError):
        relock.divider_release(t, reference, div_rst, ck0, np.zeros(t.size), 0.35, 0.5e-9)


# WAKE DECK AGAINST PLL_CORE
def test_wake_deck_loads_the_ring_as_pll_core_does():
    env = {"SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = relock.wake_deck(env, 7, 0.37, "wake_start.so", "", 1e10, "2p", 14e-9, "0 0 1n 0.7")
    core = (ROOT / "analog" / "pll_core.sp").read_text()

    def loads(deck):
        lines = [line.split() for line in deck.splitlines() if line.startswith(("xbuf", "xdmy", "xsamp"))]
        return sorted(" ".join(["vdd", "0"] + words[3:]) if words[2] == "vss" else " ".join(words[1:]) for words in lines)

    assert loads(text) == loads(core)
    assert len(loads(core)) == 12


# BLOCK DECK STEPS
def test_coarse_first_falls_back_to_the_fine_step():
    tried = []

    def measure(value, max_step):
        tried.append(max_step)
        if max_step == "4p":
            raise relock.fitting.FitRunError("the run stopped before 46.2 ns")
        return value * 2

    assert relock.coarse_first(("4p", "2p"), measure, 21) == (42, "2p")
    assert tried == ["4p", "2p"]


def test_coarse_first_stops_at_the_first_step_that_runs():
    tried = []

    def measure(max_step):
        tried.append(max_step)
        if max_step == "6p":
            raise relock.fitting.FitRunError("timestep too small")
        return max_step

    assert relock.coarse_first(relock.PUMP_STEPS, measure) == ("4p", "4p")
    assert tried == ["6p", "4p"]


def test_coarse_first_fails_when_every_step_fails():
    def measure(max_step):
        raise relock.fitting.FitRunError(f"failed at {max_step}")

    with pytest.raises(relock.fitting.FitRunError, match="2p"):
        relock.coarse_first(relock.PFD_STEPS, measure)


def test_block_decks_take_the_step():
    pfd = [line for line in relock.fitting.pfd_body("4p").splitlines() if line.startswith("tran ")]
    assert pfd == ["tran 1p 46.2n 0 4p uic"]
    assert [line for line in relock.fitting.pfd_body().splitlines() if line.startswith("tran ")] == ["tran 1p 46.2n 0 2p uic"]
    pump, _, stop = relock.fitting.pump_body({"SIGNOFF_VDD": "0.7"}, 2, "4p")
    assert [line for line in pump.splitlines() if line.startswith("tran ")] == [f"tran 1p {stop:.6g} 0 4p"]
