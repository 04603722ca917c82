import numpy as np
import pytest

from measure import MeasureError
from measure.step_response import first_pumped, held_point_errors, normalised, ring_start, start_offset, step_mismatch_pct

CYCLES = np.arange(40)


def response(step, lock, decay=0.8, ring=0.0):
    return lock + step * decay ** CYCLES * np.cos(ring * CYCLES)


def test_same_response_at_another_lock_point_and_step_matches():
    assert step_mismatch_pct(response(20e-12, 1.4e-12), response(18e-12, 0.0)) == pytest.approx(0, abs=1e-9)


def test_known_difference_of_decay():
    a, b = response(20e-12, 0.0, 0.8), response(20e-12, 0.0, 0.6)
    expected = np.max(np.abs(0.8 ** CYCLES - 0.6 ** CYCLES)) * 100
    assert step_mismatch_pct(a, b) == pytest.approx(expected, rel=2e-3)
    assert step_mismatch_pct(b, a) == pytest.approx(expected, rel=2e-3)
    assert 29 < expected < 30   # 0.8^k - 0.6^k peaks at 29.6% at k = 3


def test_half_size_model_response_is_caught():
    transistor = response(20e-12, 0.0, 0.9)
    model = transistor.copy()
    model[1:] = 0.5 * transistor[1:]
    assert step_mismatch_pct(transistor, model) > 40


def test_opposite_sign_fails():
    with pytest.raises(MeasureError, match="opposite sign"):
        step_mismatch_pct(response(20e-12, 0.0), response(-20e-12, 0.0))


def test_short_or_garbled_runs_fail():
    with pytest.raises(MeasureError, match="fewer than"):
        step_mismatch_pct(response(20e-12, 0.0)[:30], response(20e-12, 0.0))
    broken = response(20e-12, 0.0)
    broken[7] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        step_mismatch_pct(broken, response(20e-12, 0.0))
    with pytest.raises(MeasureError, match="no step"):
        normalised(np.zeros(40))


# MODEL ERRORS AS HELD-POINT ERRORS
def test_held_point_errors_subtract_the_null():
    converted = held_point_errors([31.9e-12, 20e-12, 11.9e-12], 11.9e-12)
    assert converted == pytest.approx([20e-12, 8.1e-12, 0.0], abs=1e-18)


def test_held_point_errors_garbled_input_fails():
    with pytest.raises(MeasureError, match="no model errors"):
        held_point_errors([], 11.9e-12)
    with pytest.raises(MeasureError, match="not a number"):
        held_point_errors([1e-12, np.nan], 11.9e-12)
    with pytest.raises(MeasureError, match="not a number"):
        held_point_errors([1e-12], np.nan)


# RING START
T_REF = 4e-9
T_RING = 250e-12


def start_record(edge, enable, start, first_cycle=0.8):
    """A reference edge at `edge`, ring_en rising at `enable`, and a ring whose steady crossings
    fall at edge + start + k T_RING, its first cycle after ring_en shortened to first_cycle."""
    time = np.arange(0.0, enable + 4e-9, 0.25e-12)
    # edges of 25 ps centred on their times
    reference = 0.7 * np.clip((time - edge) / 25e-12 + 0.5, 0, 1) * np.clip((edge + T_REF / 2 - time) / 25e-12 + 0.5, 0, 1)
    ring_en = 0.7 * np.clip((time - enable) / 25e-12 + 0.5, 0, 1)
    phase = (time - edge - start) / T_RING
    # the forced state: flat until ring_en, then one short cycle into the steady phase
    released = time >= enable
    steady_from = np.ceil((enable - edge - start) / T_RING) + 1
    short = released & (phase < steady_from)
    signal = np.sin(2 * np.pi * phase)
    signal[~released] = -0.1
    signal[short] = np.sin(2 * np.pi * phase[short] / first_cycle)
    return time, reference, ring_en, signal


@pytest.mark.parametrize("start", [10e-12, 180e-12])
def test_ring_start_known_answer(start):
    record = start_record(1e-9, 1.03e-9, start)
    assert ring_start(*record, 0.35) == pytest.approx(start, abs=0.05e-12)


def test_ring_start_without_ring_en_or_crossings_fails():
    time, reference, ring_en, signal = start_record(1e-9, 1.03e-9, 10e-12)
    with pytest.raises(MeasureError, match="ring_en never rises"):
        ring_start(time, reference, np.zeros_like(ring_en), signal, 0.35)
    with pytest.raises(MeasureError, match="three needed"):
        ring_start(time, reference, ring_en, np.full_like(signal, -0.1), 0.35)
    with pytest.raises(MeasureError, match="no reference edge"):
        ring_start(time, np.zeros_like(reference), ring_en, signal, 0.35)


# FIRST PUMPED SAMPLE
SAMPLES = 0.5e-9 + 28e-12 + np.arange(6) * T_REF


def pump_record(rise):
    time = np.arange(0.0, 25e-9, 1e-12)
    return time, np.where(time >= rise, 0.7, 0.0)


def test_first_pumped_known_answer_either_side_of_the_pulse_start():
    # pump_en rises on edge 2 (at 8.5 ns) 37 ps after it: after the sample, before its pulse
    time, pump_en = pump_record(8.537e-9)
    assert first_pumped(SAMPLES, time, pump_en, 0.35, 14e-12) == 2
    # 50 ps after the edge: after the pulse has started, so the next sample is the first
    time, pump_en = pump_record(8.550e-9)
    assert first_pumped(SAMPLES, time, pump_en, 0.35, 14e-12) == 3


def test_first_pumped_garbled_input_fails():
    time, pump_en = pump_record(8.537e-9)
    with pytest.raises(MeasureError, match="no sample's pulse"):
        first_pumped(SAMPLES, time, np.zeros_like(pump_en), 0.35, 14e-12)
    with pytest.raises(MeasureError, match="do not match"):
        first_pumped(SAMPLES, time[:-1], pump_en, 0.35, 14e-12)
    with pytest.raises(MeasureError, match="outside"):
        first_pumped(SAMPLES + 10e-9, time, pump_en, 0.35, 14e-12)
    broken = pump_en.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        first_pumped(SAMPLES, time, broken, 0.35, 14e-12)


# START OFFSET
@pytest.mark.parametrize("first, offset", [(40.57e-12, 0.57e-12), (36.5e-12, -3.5e-12), (43.9e-12, 3.9e-12)])
def test_start_offset_known_answer_either_side(first, offset):
    errors = np.array([first, 30e-12, 20e-12])
    assert start_offset(errors, 40e-12, 4e-12) == pytest.approx(offset, abs=1e-18)


@pytest.mark.parametrize("first", [25.23e-12, 44.2e-12, -40e-12, 20e-12])
def test_start_offset_beyond_the_tolerance_fails_with_the_start_error(first):
    # 25.23 ps is where the fast corner's settling run started before the placement was repeated;
    # -40 ps is the right size with the wrong sign, and 20 ps half the step
    with pytest.raises(MeasureError, match=f"started {first * 1e12:.2f} ps"):
        start_offset(np.array([first, 10e-12]), 40e-12, 4e-12, "settling run")


@pytest.mark.parametrize("errors, tolerance", [([], 4e-12), ([[40e-12]], 4e-12), ([np.nan, 1e-12], 4e-12),
                                               ([40e-12], np.nan), ([40e-12], 0.0), ([40e-12], -4e-12)])
def test_start_offset_garbled_input_fails(errors, tolerance):
    with pytest.raises(MeasureError):
        start_offset(np.array(errors, dtype=float), 40e-12, tolerance)
