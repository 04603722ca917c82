import numpy as np
import pytest

from budget import isf
from measure.edges import crossings

PERIOD = 250e-12


# SYNTHETIC KICKS
# A ring of exact period whose crossings move by -step / (2 pi) periods after each kick, the first
# crossing after a kick overshooting by a share, as a real ring settles.
def synthetic(plan, step_of_phase, count=140, overshoot=0.3):
    free = np.arange(count) * PERIOD
    shift = np.zeros(count)
    for node, index, phase in plan:
        moved = -step_of_phase(node, phase) / (2 * np.pi) * PERIOD
        shift[index + 1] += moved * (1 + overshoot)
        shift[index + 2:] += moved
    return free, free + shift


def sine(node, phase):
    return 0.02 * np.sin(2 * np.pi * phase) if node == "main" else 0.02 * np.sin(2 * np.pi * (phase + 0.5))


def test_plan_interleaves_the_complement_and_keeps_every_phase_apart():
    plan = isf.kick_plan(24, 8, 4, 2)
    nodes = [node for node, _, _ in plan]
    assert nodes.count("main") == 24 and nodes.count("complement") == 8
    assert nodes[:4] == ["main", "main", "main", "complement"]
    assert [index for _, index, _ in plan] == list(range(2, 2 + 4 * 32, 4))
    main = sorted(phase for node, _, phase in plan if node == "main")
    assert np.allclose(main, np.arange(24) / 24)
    complement = [phase for node, _, phase in plan if node == "complement"]
    assert min(abs(c - m) for c in complement for m in main) > 0.01


def test_sine_isf_recovered_from_kicks():
    plan = isf.kick_plan(24, 8, 4, 2)
    free, kicked = synthetic(plan, sine)
    steps, residues = isf.phase_shifts(free, kicked, plan, PERIOD)
    main = np.array([node == "main" for node, _, _ in plan])
    phases = np.array([phase for _, _, phase in plan])
    expected = np.array([sine(node, phase) for node, _, phase in plan])
    assert np.allclose(steps, expected, atol=1e-9)
    assert np.abs(residues).max() < 1e-9
    coefficients = isf.fourier_fit(phases[main], steps[main], 4)
    assert coefficients[2] == pytest.approx(0.02, rel=1e-6)      # sine term of the first harmonic
    assert abs(coefficients[0]) < 1e-9 and abs(coefficients[1]) < 1e-9
    assert isf.evaluate(coefficients, 0.25)[0] == pytest.approx(0.02, rel=1e-6)


def test_a_later_crossing_is_a_negative_step():
    plan = isf.kick_plan(8, 0, 4, 2)
    free = np.arange(60) * PERIOD
    kicked = free.copy()
    kicked[plan[0][1] + 1:] += 1e-12         # the first kick delays the ring by 1 ps
    steps, _ = isf.phase_shifts(free, kicked, plan, PERIOD)
    assert steps[0] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD)
    assert np.allclose(steps[1:], 0.0)


def test_a_kick_near_phase_zero_that_moves_its_own_crossing_is_counted_whole():
    plan = [("main", 4, 0.0), ("main", 8, 0.5), ("main", 12, 0.25)]
    free = np.arange(30) * PERIOD
    kicked = free.copy()
    kicked[4:] -= 0.5e-12                    # the pulse starts before the crossing it follows
    steps, _ = isf.phase_shifts(free, kicked, plan, PERIOD)
    assert steps[0] == pytest.approx(2 * np.pi * 0.5e-12 / PERIOD)


def test_unsettled_kicks_show_a_residue():
    plan = isf.kick_plan(8, 0, 4, 2)
    free = np.arange(60) * PERIOD
    kicked = free.copy()
    first = plan[0][1]
    kicked[first + 1:first + 4] += [0.4e-12, 0.7e-12, 0.9e-12]
    kicked[first + 4:] += 1.0e-12
    steps, residues = isf.phase_shifts(free, kicked, plan, PERIOD)
    assert abs(residues[0] / steps[0]) == pytest.approx(0.2 / 0.9)   # the step is read at 0.9 ps


def test_doubled_charge_linearity_known_answer():
    small = np.array([0.01, -0.02, 0.005])
    assert isf.linearity(small, 2 * small, 2.0) == pytest.approx(0.0)
    assert isf.linearity(small, small, 2.0) == pytest.approx(0.5)
    assert isf.linearity(small, 2 * small + np.array([0, 0.004, 0]), 2.0) == pytest.approx(0.1)


def test_triangle_carries_its_charge():
    points = isf.triangle([10e-12, 40e-12], [0.05e-15, 0.1e-15], 4e-12)
    t, current = np.array(points).T
    assert np.trapezoid(current, t) == pytest.approx(0.15e-15)


@pytest.mark.parametrize("case", ["overlap", "close", "short", "departs", "nan"])
def test_bad_input_fails(case):
    plan = isf.kick_plan(8, 0, 4, 2)
    free = np.arange(60) * PERIOD
    kicked = free.copy()
    with pytest.raises(isf.KickError):
        if case == "overlap":
            isf.triangle([10e-12, 12e-12], [1e-16, 1e-16], 4e-12)
        elif case == "close":
            isf.phase_shifts(free, kicked, [("main", 4, 0.1), ("main", 6, 0.2)], PERIOD)
        elif case == "short":
            isf.phase_shifts(free[:20], kicked[:20], plan, PERIOD)
        elif case == "departs":
            kicked[0:] += 5e-12
            isf.phase_shifts(free, kicked, plan, PERIOD)
        else:
            isf.fourier_fit(np.linspace(0, 1, 12), np.full(12, np.nan), 3)


def test_a_last_kick_late_in_its_cycle_is_read_after_it_settles():
    # the last kick sits at 0.95 of a cycle, so the first crossing after it moves only half way
    plan = [("main", 4, 0.1), ("main", 8, 0.2), ("main", 11, 0.95)]
    free = np.arange(30) * PERIOD
    kicked = free.copy()
    kicked[12] += 0.5e-12
    kicked[13:] += 1e-12
    steps, residues = isf.phase_shifts(free, kicked, plan, PERIOD)
    assert steps[2] == pytest.approx(-2 * np.pi * 1e-12 / PERIOD)
    assert residues[2] == pytest.approx(0.0)


def test_kicks_land_at_their_phase_of_a_slow_ring():
    # a ring 0.4% slower than nominal, which a nominal placement would slip by 0.4 of a cycle
    zeros = 1e-9 + np.arange(120) * 251.0e-12
    plan = isf.kick_plan(20, 5, 4, 2)
    times = isf.kick_times(plan, zeros, 1e-12, 0.37e-12)
    phases = [(t - zeros[index]) / 251.0e-12 for t, (_, index, _) in zip(times, plan)]
    assert np.allclose(phases, [phase for _, _, phase in plan], atol=1e-12 / 251.0e-12)
    assert all((t / 1e-12) % 1.0 == pytest.approx(0.37, abs=1e-6) for t in times)
    main = [phase for (node, _, _), phase in zip(plan, phases) if node == "main"]
    assert isf.largest_gap(main) == pytest.approx(0.05, abs=0.005)


def test_kicks_beyond_the_free_run_fail():
    zeros = np.arange(40) * PERIOD
    with pytest.raises(isf.KickError):
        isf.kick_times(isf.kick_plan(8, 0, 4, 12), zeros, 1e-12, 0.37e-12)


@pytest.mark.parametrize("phases", [[0.9, 0.1, 0.35, 0.6], [0.6, 0.35, 0.1, 0.9]])
def test_largest_gap_takes_the_wrap_in_either_order(phases):
    assert isf.largest_gap(phases) == pytest.approx(0.3)


def test_kicks_bunched_in_part_of_the_cycle_leave_a_wide_gap():
    phases = 0.59 + np.arange(20) * 0.03       # 20 kicks slipping over 0.57 of a cycle
    assert isf.largest_gap(phases) == pytest.approx(0.43)
    with pytest.raises(isf.KickError):
        isf.largest_gap([0.5])


def test_crossings_are_read_on_the_cubic():
    # a bent wave sampled every 2 ps, whose linear crossings sit up to about 15 fs late
    period = 251.0e-12
    time = np.arange(0, 3e-9, 2e-12)
    late = 0.7e-12
    angle = 2 * np.pi * (time - late) / period
    signal = np.sin(angle) + 0.3 * (np.cos(2 * angle) - 1)
    expected = late + np.arange(1, 12) * period
    linear = crossings(time, signal, 0.0, "rising")
    assert np.abs(linear[linear > 0.1e-9][:11] - expected).max() > 5e-15
    zeros = isf.rising_zeros(time, signal, 0.1e-9)
    assert np.abs(zeros[:11] - expected).max() < 0.5e-15
