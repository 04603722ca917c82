import numpy as np
import pytest

from measure import MeasureError
from measure.lock import (counts_per_cycle, held_phase_error, lock_figures, sample_skew, sampler_phase_error,
                          window_offset)
from signals import N, RAMP, T_REF, VDD, cmos_vertices, random_grid, zero_crossing_vertices

T0 = T_REF / N
FIRST = 1e-9


def ring_run(errors, counts=None, cycles=24):
    """Reference edges, a ring whose rising zero sits errors[k] before reference edge k, and
    a CK0 with counts[k] rising edges in reference cycle k."""
    edges = FIRST + T_REF * np.arange(cycles)
    errors = np.asarray(errors, dtype=float)
    zeros = np.concatenate([edges[0] - T0 * np.arange(4, 0, -1)] + [
        edge - error + T0 * np.arange(N) for edge, error in zip(edges, errors)])
    counts = [N] * (cycles - 1) if counts is None else counts
    ticks = np.concatenate([
        edge + T_REF * (np.arange(count) + 0.5) / count for edge, count in zip(edges, counts)])

    ref_t, ref_v = cmos_vertices(edges, T_REF / 2)
    ring_t, ring_v = zero_crossing_vertices(zeros)
    clock_t, clock_v = cmos_vertices(ticks, 0.4 * T0, ramp=5e-12)
    time = random_grid(edges[-1] + 2e-9, 5e-12, 11, extra=np.concatenate([ref_t, ring_t, clock_t]))
    return {
        "time": time,
        "reference": np.interp(time, ref_t, ref_v),
        "ring": np.interp(time, ring_t, ring_v),
        "clock": np.interp(time, clock_t, clock_v),
    }


def figures(run, n=N, **options):
    return lock_figures(run["time"], run["reference"], VDD / 2, run["clock"], VDD / 2,
                        run["ring"], np.zeros_like(run["ring"]), n, **options)


def test_phase_error_sign():
    run = ring_run([2e-12] * 12 + [-3e-12] * 12)
    samples, errors = sampler_phase_error(run["time"], run["reference"], VDD / 2, run["ring"],
                                          "rising")
    assert samples == pytest.approx(FIRST + T_REF * np.arange(24), abs=1e-16)
    assert errors * 1e12 == pytest.approx([2.0] * 12 + [-3.0] * 12, abs=1e-6)


def test_phase_error_of_falling_slope():
    # Falling zeros lie half a ring period after each rising zero.
    run = ring_run([2e-12] * 24)
    _, errors = sampler_phase_error(run["time"], run["reference"], VDD / 2, run["ring"],
                                    "falling")
    assert errors * 1e12 == pytest.approx([2.0 - T0 / 2 * 1e12] * 24, abs=1e-6)


def test_samples_beyond_the_ring_are_dropped():
    run = ring_run([1e-12] * 24)
    ring = np.where(run["time"] > FIRST + 20.5 * T_REF, -0.1, run["ring"])
    samples, _ = sampler_phase_error(run["time"], run["reference"], VDD / 2, ring, "rising")
    assert samples.size == 21


def test_counts_per_cycle():
    counts = [N] * 23
    counts[4], counts[9] = 15, 18
    run = ring_run([0.0] * 24, counts)
    measured = counts_per_cycle(run["time"], run["reference"], VDD / 2, run["clock"], VDD / 2)
    assert list(measured) == counts


@pytest.mark.parametrize("late, expected", [
    ([1.0, -4.5, 2.0], 4.5),
    ([2.0, -4.5, 1.0], 4.5),
    ([-2.0, 4.5, 1.0], 4.5),
    ([4.5, -2.0, 1.0], 4.5),
    ([1.0, 2.0, -4.5], 4.5),
])
def test_worst_phase_error_in_window(late, expected):
    # The window holds the samples of edges 3 to 22. Edge 23 closes the last cycle and takes
    # no part, like the three edges before the window.
    errors = [30.0, -25.0, 12.0] + [0.5] * 20 + [-9.0]
    errors[3], errors[14], errors[22] = late
    result = figures(ring_run(np.array(errors) * 1e-12))
    assert result["lock_err_ps"] == pytest.approx(expected, abs=1e-6)
    assert result["count_err"] == 0


@pytest.mark.parametrize("counts, expected", [
    ({5: 15, 12: 18}, 2),
    ({5: 18, 12: 15}, 2),
    ({5: 17, 12: 14}, 2),
    ({5: 14, 12: 17}, 2),
    ({0: 3, 2: 20}, 0),
    ({3: 17}, 1),
    ({22: 15}, 1),
])
def test_worst_count_in_window(counts, expected):
    cycle_counts = [N] * 23
    for cycle, count in counts.items():
        cycle_counts[cycle] = count
    result = figures(ring_run([1e-12] * 24, cycle_counts))
    assert result["count_err"] == expected


def test_count_error_against_n():
    run = ring_run([1e-12] * 24)
    assert figures(run, n=15)["count_err"] == 1
    assert figures(run, n=19)["count_err"] == 3


def test_sample_clock():
    run = ring_run([1e-12] * 24)
    edges = FIRST + T_REF * np.arange(24) + 4e-12
    late = np.interp(run["time"], *cmos_vertices(edges, T_REF / 2))
    result = figures(run, sample_clock=late, sample_level=VDD / 2)
    assert result["lock_err_ps"] == pytest.approx(5.0, abs=1e-6)


def test_too_few_cycles():
    run = ring_run([1e-12] * 12, cycles=12)
    with pytest.raises(MeasureError, match="11 whole reference cycles, 20 needed"):
        figures(run)
    assert figures(run, cycles=10)["lock_err_ps"] == pytest.approx(1.0, abs=1e-6)


def test_ring_stopped_in_window():
    run = ring_run([1e-12] * 24)
    run["ring"] = np.where(run["time"] > FIRST + 20.5 * T_REF, -0.1, run["ring"])
    with pytest.raises(MeasureError, match="phase samples"):
        figures(run)


def test_flat_ring():
    run = ring_run([1e-12] * 24)
    run["ring"] = np.full_like(run["ring"], 0.1)
    with pytest.raises(MeasureError, match="zero crossings"):
        figures(run)


def test_missing_sample_edge():
    run = ring_run([1e-12] * 24)
    edges = FIRST + T_REF * np.delete(np.arange(24), 15)
    gappy = np.interp(run["time"], *cmos_vertices(edges, T_REF / 2))
    with pytest.raises(MeasureError, match="19 phase samples"):
        figures(run, sample_clock=gappy, sample_level=VDD / 2)


def test_bad_slope():
    run = ring_run([1e-12] * 24)
    with pytest.raises(MeasureError, match="slope"):
        figures(run, slope="up")


# ERROR FROM THE HELD VALUE
def held_run(errors, aperture, offset=0.0, cycles=12):
    """A sine ring whose rising zero sits errors[k] before the point that sample k holds; the
    sampler's clock edge comes `aperture` after that point, and the held value carries `offset`."""
    edges = FIRST + T_REF * np.arange(cycles)
    points = edges - aperture
    ring_zero = points[0] - errors[0]
    time = random_grid(edges[-1] + 1e-9, 2e-12, 13, extra=np.concatenate([edges - RAMP, edges + RAMP]))

    # the ring's phase steps between samples so each sample sees its own error
    shift = np.zeros_like(time)
    for k in range(1, cycles):
        shift[time > edges[k - 1] + 0.5e-9] = errors[0] - errors[k]
    ring = 0.25 * np.sin(2 * np.pi * (time - ring_zero - shift) / T0)

    held = np.zeros_like(time)
    for k, edge in enumerate(edges):
        value = 0.25 * np.sin(2 * np.pi * (points[k] - ring_zero + errors[k] - errors[0]) / T0) + offset
        held[time >= edge] = value
    clock = np.interp(time, *cmos_vertices(edges, T_REF / 2))
    return time, clock, ring, held


@pytest.mark.parametrize("aperture", [0.0, 11e-12, -6e-12])
def test_held_error_leaves_out_the_aperture(aperture):
    errors = np.array([30.0, -12.0, 7.5, -2.0, 0.5, 4.0, -3.0, 1.0, 0.0, -0.5, 2.5, -1.5]) * 1e-12
    time, clock, ring, held = held_run(errors, aperture)
    _, measured = held_phase_error(time, clock, VDD / 2, ring, held, "rising")
    assert measured * 1e12 == pytest.approx(errors * 1e12, abs=0.02)
    _, at_edge = sampler_phase_error(time, clock, VDD / 2, ring, "rising")
    assert at_edge * 1e12 == pytest.approx((errors + aperture) * 1e12, abs=0.02)


def test_held_offset_counts_with_its_sign():
    errors = np.zeros(12)
    slope = 0.25 * 2 * np.pi / T0
    for offset in (3e-3, -3e-3):
        time, clock, ring, held = held_run(errors, 11e-12, offset=offset)
        _, measured = held_phase_error(time, clock, VDD / 2, ring, held, "rising")
        assert measured * 1e12 == pytest.approx(np.full(12, offset / slope * 1e12), abs=0.02)


def test_held_value_beyond_the_slope_takes_its_end():
    errors = np.zeros(12)
    time, clock, ring, held = held_run(errors, 0.0, offset=0.4)
    _, measured = held_phase_error(time, clock, VDD / 2, ring, held, "rising")
    assert measured * 1e12 == pytest.approx(np.full(12, T0 / 4 * 1e12), abs=0.5)
    time, clock, ring, held = held_run(errors, 0.0, offset=-0.4)
    _, measured = held_phase_error(time, clock, VDD / 2, ring, held, "rising")
    assert measured * 1e12 == pytest.approx(np.full(12, -T0 / 4 * 1e12), abs=0.5)


def kicked_run(error, onset):
    """held_run with a kick that pulls the ring 10% of its swing toward zero from `onset` after
    each clock edge for 20 ps, as the sampler's hold kicks the isolation stage."""
    errors = np.full(12, error)
    time, clock, ring, held = held_run(errors, 0.0)
    for edge in FIRST + T_REF * np.arange(12):
        kicked = (time > edge + onset) & (time < edge + onset + 20e-12)
        ring[kicked] -= 0.025 * np.sign(ring[kicked])
    return errors, time, clock, ring, held


def test_held_point_high_on_a_kicked_slope_is_read_one_period_earlier():
    # Near the top of the slope the held value lies above all the kicked slope reaches.
    errors, time, clock, ring, held = kicked_run(45e-12, -2e-12)
    _, measured = held_phase_error(time, clock, VDD / 2, ring, held, "rising")
    assert measured * 1e12 == pytest.approx(errors * 1e12, abs=0.1)


def test_held_point_before_a_kick_is_read_on_its_own_slope():
    errors, time, clock, ring, held = kicked_run(-45e-12, 4e-12)
    _, measured = held_phase_error(time, clock, VDD / 2, ring, held, "rising")
    assert measured * 1e12 == pytest.approx(errors * 1e12, abs=0.1)


def test_held_trace_that_is_garbled_fails():
    time, clock, ring, held = held_run(np.zeros(12), 0.0)
    with pytest.raises(MeasureError):
        held_phase_error(time, clock, VDD / 2, ring, held[:-3], "rising")
    held = held.copy()
    held[50] = np.inf
    with pytest.raises(MeasureError):
        held_phase_error(time, clock, VDD / 2, ring, held, "rising")


def test_lock_figures_read_the_held_value():
    errors = np.array([30.0] + [1.0] * 8 + [-2.0] + [1.0] * 2) * 1e-12
    time, clock, ring, held = held_run(errors, 11e-12)
    zero = np.zeros_like(ring)
    plain = lock_figures(time, clock, VDD / 2, clock, VDD / 2, ring, zero, N, cycles=5)
    assert plain["lock_err_ps"] == pytest.approx(12.0, abs=0.02)
    judged = lock_figures(time, clock, VDD / 2, clock, VDD / 2, ring, zero, N, cycles=5, held=held)
    assert judged["lock_err_ps"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("aperture", [11e-12, -6e-12, 0.0])
def test_sample_skew(aperture):
    errors = np.array([30.0, 1.0, -2.0, 0.0, 80.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]) * 1e-12
    time, clock, ring, held = held_run(errors, aperture)
    skew, slope = sample_skew(time, clock, VDD / 2, ring, held)
    assert skew * 1e12 == pytest.approx(aperture * 1e12, abs=0.05)
    assert slope == pytest.approx(0.25 * 2 * np.pi / T0, rel=0.01)


def test_sample_skew_without_a_sample_fails():
    time, clock, ring, held = held_run(np.zeros(12), 0.0)
    with pytest.raises(MeasureError):
        sample_skew(time, np.zeros_like(clock), VDD / 2, ring, held)


def window_run(offsets):
    edges = FIRST + T_REF * np.arange(len(offsets))
    ref_t, ref_v = cmos_vertices(edges, T_REF / 2)
    div_t, div_v = cmos_vertices(edges + np.asarray(offsets), T_REF / 2)
    time = random_grid(edges[-1] + T_REF, 5e-12, 5, extra=np.concatenate([ref_t, div_t]))
    return time, np.interp(time, div_t, div_v), np.interp(time, ref_t, ref_v)


@pytest.mark.parametrize("offset", [35e-12, -60e-12])
def test_window_offset_sign(offset):
    time, div, reference = window_run([offset] * 12)
    assert window_offset(time, div, reference, VDD / 2, 8) == pytest.approx(offset, abs=0.5e-12)


def test_window_offset_takes_the_last_cycles():
    time, div, reference = window_run([200e-12] * 6 + [10e-12] * 6)
    assert window_offset(time, div, reference, VDD / 2, 5) == pytest.approx(10e-12, abs=0.5e-12)
    time, div, reference = window_run([10e-12] * 6 + [200e-12] * 6)
    assert window_offset(time, div, reference, VDD / 2, 5) == pytest.approx(200e-12, abs=0.5e-12)


def test_window_offset_without_div_fails():
    time, _, reference = window_run([0.0] * 6)
    with pytest.raises(MeasureError):
        window_offset(time, np.zeros_like(time), reference, VDD / 2, 4)
