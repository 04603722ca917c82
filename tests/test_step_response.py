import numpy as np
import pytest

from measure import MeasureError
from measure.step_response import normalised, step_mismatch_pct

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
