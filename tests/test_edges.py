import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings
from measure.waveform import read_table
from signals import CASES


def test_matches_ngspice_meas():
    # out_rise and out_fall as printed by the meas lines of wrdata_rc.sp
    table = read_table(CASES / "wrdata_rc.txt")
    time, ref, out = table.columns("time", "v(ref)", "v(out)")
    assert crossings(time, out, 0.35, "rising") == pytest.approx([1.703159e-9, 5.578708e-9],
                                                                   abs=2e-15)
    assert crossings(time, out, 0.35, "falling") == pytest.approx([3.557746e-9], abs=2e-15)
    assert crossings(time, ref, 0.35, "rising") == pytest.approx([1.01e-9, 5.01e-9], abs=1e-16)
    assert crossings(time, ref, 0.35, "falling") == pytest.approx([3.01e-9], abs=1e-16)


def test_sine_on_uneven_steps():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-9, 2000))
    signal = np.sin(2 * np.pi * 4e9 * time)
    assert crossings(time, signal, 0.0, "rising") == pytest.approx([250e-12, 500e-12, 750e-12],
                                                                     abs=1e-15)
    assert crossings(time, signal, 0.0, "falling") == pytest.approx(
        [125e-12, 375e-12, 625e-12, 875e-12], abs=1e-15)


def test_level_is_used():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, "rising") == pytest.approx([0.25e-9])
    assert crossings(time, signal, 0.75, "rising") == pytest.approx([0.75e-9])
    assert crossings(time, signal, 0.25, "falling") == pytest.approx([1.75e-9])


def test_sample_on_level():
    time = np.arange(6) * 1e-12
    signal = np.array([-1.0, 0.0, 1.0, 0.0, 1.0, -1.0])
    assert crossings(time, signal, 0.0, "rising") == pytest.approx([1e-12, 3e-12])
    assert crossings(time, signal, 0.0, "falling") == pytest.approx([3e-12, 4.5e-12])


def test_no_crossing_is_empty():
    assert crossings([0.0, 1.0], [0.2, 0.3], 0.5).size == 0


@pytest.mark.parametrize("time, signal, edge, message", [
    ([0.0, 1.0], [0.0, 1.0], "up", "rising or falling"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rising", "do not match"),
    ([0.0], [0.0], "rising", "at least two"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rising", "does not increase"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rising", "does not increase"),
    ([0.0, 1.0], [0.0, np.nan], "rising", "not finite"),
])
def test_bad_input_fails(time, signal, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, signal, 0.5, edge)
