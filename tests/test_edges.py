import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, fine_crossings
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


def test_fine_crossings_of_a_pulse_on_a_coarse_grid():
    # a 0.7 V tanh pulse on a 2 ps grid crosses 0.5 V a known time after its rising centre and
    # the same time before its falling one
    time = np.arange(0, 200e-12, 2e-12)
    width, rise, fall = 6e-12, 40.3e-12, 121.7e-12
    signal = 0.35 * (np.tanh((time - rise) / width) - np.tanh((time - fall) / width))
    offset = width * np.arctanh(0.5 / 0.35 - 1)
    assert fine_crossings(time, signal, 0.5, "rising") == pytest.approx([rise + offset], abs=0.02e-12)
    assert fine_crossings(time, signal, 0.5, "falling") == pytest.approx([fall - offset], abs=0.02e-12)
    assert abs(crossings(time, signal, 0.5, "rising")[0] - rise - offset) > 0.05e-12


def test_fine_crossing_at_the_ends_stays_linear():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    signal = np.array([0.0, 1.0, 4.0, 9.0])
    # the first crossing has no sample before it, the last none two after it
    assert fine_crossings(time, signal, 0.5) == pytest.approx([0.5e-12])
    assert fine_crossings(time, signal, 6.5) == pytest.approx([2.5e-12])


def test_fine_crossing_on_a_parabola():
    # v = t^2 crosses 2.5 at sqrt(2.5); the cubic through four samples is exact, a line is not
    time = np.arange(6) * 1.0
    signal = time ** 2
    assert fine_crossings(time, signal, 2.5) == pytest.approx([np.sqrt(2.5)], abs=1e-9)
    assert crossings(time, signal, 2.5) == pytest.approx([1.5])
    assert fine_crossings(time, -signal, -2.5, "falling") == pytest.approx([np.sqrt(2.5)], abs=1e-9)
    assert fine_crossings(time, signal, 2.5, "falling").size == 0


def test_fine_crossing_among_breakpoint_rows_stays_linear():
    time = np.array([0.0, 1.0, 1.0 + 1e-6, 3.0, 4.0, 5.0])
    signal = time ** 2
    assert fine_crossings(time, signal, 4.0) == pytest.approx(crossings(time, signal, 4.0))


@pytest.mark.parametrize("time, signal, edge, message", [
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], "up", "rising or falling"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, np.inf, 3.0], "rising", "not finite"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], "rising", "does not increase"),
])
def test_fine_crossing_bad_input_fails(time, signal, edge, message):
    with pytest.raises(MeasureError, match=message):
        fine_crossings(time, signal, 0.5, edge)
