import numpy as np
import pytest

from measure import MeasureError
from measure.power import average_power_mw
from measure.waveform import read_table
from signals import CASES


def test_ngspice_supply_sign():
    # 7k across 0.7 V: the source delivers 100 uA and ngspice reports it as -1e-4.
    time, current = read_table(CASES / "wrdata_rc.txt").columns("time", "i(vdd)")
    assert average_power_mw(time, current, 0.7, 1e-9, 5e-9) == pytest.approx(0.07, rel=1e-6)
    assert average_power_mw(time, -current, 0.7, 1e-9, 5e-9) == pytest.approx(-0.07, rel=1e-6)


STEP_TIME = np.array([0.0, 3e-9, 7e-9, 10e-9, 10.001e-9, 13e-9, 20e-9])
STEP_CURRENT = -np.array([1.0, 1.0, 1.0, 1.0, 3.0, 3.0, 3.0]) * 1e-3


@pytest.mark.parametrize("start, stop, expected", [
    (2e-9, 8e-9, 0.7),
    (12e-9, 18e-9, 2.1),
    (5e-9, 15e-9, 0.7 * 19.999e-12 / 10e-9 * 1e3),
    (0.0, 20e-9, 0.7 * (10e-12 + 2e-15 + 29.997e-12) / 20e-9 * 1e3),
])
def test_window(start, stop, expected):
    assert average_power_mw(STEP_TIME, STEP_CURRENT, 0.7, start, stop) == pytest.approx(
        expected, rel=1e-9)


def test_supply_scales_power():
    assert average_power_mw(STEP_TIME, STEP_CURRENT, 0.735, 2e-9, 8e-9) == pytest.approx(0.735)


@pytest.mark.parametrize("start, stop, message", [
    (8e-9, 2e-9, "empty"),
    (5e-9, 5e-9, "empty"),
    (-1e-9, 5e-9, "outside the record"),
    (5e-9, 21e-9, "outside the record"),
])
def test_bad_window(start, stop, message):
    with pytest.raises(MeasureError, match=message):
        average_power_mw(STEP_TIME, STEP_CURRENT, 0.7, start, stop)


def test_bad_current():
    current = STEP_CURRENT.copy()
    current[3] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        average_power_mw(STEP_TIME, current, 0.7, 2e-9, 8e-9)
