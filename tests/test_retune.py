import numpy as np
import pytest

from measure import MeasureError
from measure.retune import (Curve, accepted, own_band, own_vctrl, predict, ring_frequency, settled_frequency,
                            window_frequency)

TARGET = 4.0e9
LOW, MIDDLE, HIGH = 0.2, 0.35, 0.5
PRESET = 6


def middle_of(band):
    return (3.0e9 + 0.16e9 * band)


def shape(vctrl):
    # a cubic, so the spline through five points holds it exactly
    x = vctrl - MIDDLE
    return 1 + 0.4 * x + 0.3 * x ** 2 - 2.0 * x ** 3


def nominal(bands=(4, 6, 8, 12), shaped=(PRESET,)):
    points = {(band, MIDDLE): middle_of(band) for band in bands}
    for band in shaped:
        for vctrl in np.linspace(LOW, HIGH, 5):
            points[(band, vctrl)] = middle_of(band) * shape(vctrl)
    return Curve(points, PRESET, LOW, MIDDLE, HIGH)


def test_curve_reads_its_own_band_and_scales_the_shape():
    curve = nominal(shaped=(PRESET, 8))
    assert curve.frequency(PRESET, 0.31) == pytest.approx(middle_of(PRESET) * shape(0.31), rel=1e-9)
    assert curve.frequency(4, 0.44) == pytest.approx(middle_of(4) * shape(0.44), rel=1e-9)
    vctrl = curve.vctrl_for(8, 4.3e9)
    assert middle_of(8) * shape(vctrl) == pytest.approx(4.3e9, rel=1e-9)
    assert curve.vctrl_for(8, 5.0e9) is None


def test_nominal_ratio_keeps_the_preset():
    curve = nominal()
    result = predict(curve, 1.0, TARGET)
    assert result["band"] == PRESET and result["missing"] is None
    assert middle_of(PRESET) * shape(result["vctrl"]) == pytest.approx(TARGET, rel=1e-9)


@pytest.mark.parametrize("ratio, band", [(1.05, 5), (0.96, 7), (1.012, 6), (0.995, 6)])
def test_fast_and_slow_samples(ratio, band):
    # a fast sample (ratio above 1) needs a lower nominal frequency, so a lower band or vctrl
    curve = nominal(bands=range(0, 32))
    result = predict(curve, ratio, TARGET)
    assert result["wanted"] == pytest.approx(TARGET / ratio)
    assert result["band"] == band
    assert ratio * middle_of(band) * shape(result["vctrl"]) == pytest.approx(TARGET, abs=0.2e6)
    if band == PRESET:
        assert (result["vctrl"] < curve.vctrl_for(PRESET, TARGET)) == (ratio > 1)


def test_unmeasured_band_is_asked_for():
    curve = nominal(bands=(4, 6, 12))
    result = predict(curve, 1.05, TARGET)
    assert (result["band"], result["vctrl"], result["missing"]) == (None, None, 5)


def test_neighbour_band_when_the_nearest_falls_short():
    # band 7 is measured 8% high at the middle only, so 4.2 GHz falls below its window and the
    # prediction steps down to band 6
    points = {(band, MIDDLE): middle_of(band) for band in (4, 6, 12)}
    points[(7, MIDDLE)] = 4.12e9 * 1.08
    for vctrl in np.linspace(LOW, HIGH, 5):
        points[(PRESET, vctrl)] = middle_of(PRESET) * shape(vctrl)
    curve = Curve(points, PRESET, LOW, MIDDLE, HIGH)
    assert curve.nearest_band(4.35e9)[0] == 7
    result = predict(curve, TARGET / 4.35e9, TARGET)
    assert result["missing"] is None
    assert result["band"] in (6, 7)
    assert result["band"] == 7 or curve.vctrl_for(7, 4.35e9) is None


def test_no_band_reaches_a_very_slow_sample():
    curve = nominal(bands=(4, 6, 8, 12, 31))
    result = predict(curve, 0.4, TARGET)
    assert result["wanted"] == pytest.approx(10e9)
    assert result["band"] is None and result["missing"] is None


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), "fast"])
def test_garbled_ratio_fails(ratio):
    with pytest.raises(MeasureError):
        predict(nominal(), ratio, TARGET)


def test_curve_that_falls_fails():
    points = {(PRESET, 0.2): 3.9e9, (PRESET, 0.35): 3.8e9, (4, 0.35): 3.6e9}
    with pytest.raises(MeasureError, match="does not rise"):
        Curve(points, PRESET, LOW, MIDDLE, HIGH)


@pytest.mark.parametrize("points, message", [
    ({(32, MIDDLE): 4e9}, "not a code"),
    ({(3, MIDDLE): "4e9"}, None),
    ({(3, MIDDLE): "garbled"}, "not a number"),
    ({(3, MIDDLE): -4e9}, "frequency"),
])
def test_garbled_points_fail(points, message):
    if message is None:
        assert Curve(points, None, LOW, MIDDLE, HIGH).middle_of(3) == 4e9
        return
    with pytest.raises(MeasureError, match=message):
        Curve(points, None, LOW, MIDDLE, HIGH)


def test_shape_needs_the_preset_points():
    curve = Curve({(4, MIDDLE): 3.6e9, (PRESET, MIDDLE): 3.96e9}, PRESET, LOW, MIDDLE, HIGH)
    with pytest.raises(MeasureError, match="fewer than 4"):
        curve.frequency(4, 0.3)


@pytest.mark.parametrize("frequency, result", [(4.0195e9, True), (3.9805e9, True), (4.0205e9, False), (3.9795e9, False)])
def test_acceptance_both_sides(frequency, result):
    assert accepted(frequency, TARGET) is result


@pytest.mark.parametrize("frequency", [float("nan"), None, "4e9x", 0.0])
def test_garbled_frequency_is_not_accepted(frequency):
    with pytest.raises(MeasureError):
        accepted(frequency, TARGET)


def test_ring_frequency_known_answer():
    time = np.linspace(0, 1.3e-9, 2601)
    difference = 0.2 * np.sin(2 * np.pi * 4.1e9 * (time - 0.1e-9))
    assert ring_frequency(time, difference, 0.8e-9) == pytest.approx(4.1e9, rel=2e-4)
    # inverted, the falling crossings are read: same frequency
    assert ring_frequency(time, -difference, 0.8e-9) == pytest.approx(4.1e9, rel=2e-4)


def test_ring_frequency_needs_two_crossings():
    time = np.linspace(0, 1.3e-9, 2601)
    difference = 0.2 * np.sin(2 * np.pi * 1.5e9 * time)
    with pytest.raises(MeasureError, match="fewer than 2"):
        ring_frequency(time, difference, 0.8e-9)


@pytest.mark.parametrize("ratio", [1.02, 0.98])
def test_one_own_point_carries_its_ratio(ratio):
    curve = nominal()
    point = (0.30, ratio * middle_of(PRESET) * shape(0.30))
    vctrl = own_vctrl(curve, PRESET, [point], TARGET)
    assert ratio * middle_of(PRESET) * shape(vctrl) == pytest.approx(TARGET, rel=1e-9)
    assert (vctrl < curve.vctrl_for(PRESET, TARGET)) == (ratio > 1)
    assert own_vctrl(curve, PRESET, [(0.30, 1.2 * middle_of(PRESET) * shape(0.30))], TARGET) is None
    with pytest.raises(MeasureError):
        own_vctrl(curve, PRESET, [(0.30, float("inf"))], TARGET)


@pytest.mark.parametrize("order", [1, -1])
def test_two_own_points_give_the_line(order):
    # the sample's own gain is 3 GHz/V, far from the nominal curve's, so the line must be used
    points = [(0.30, 3.85e9), (0.36, 4.03e9), (0.45, 4.40e9)][::order]
    vctrl = own_vctrl(nominal(), PRESET, points, TARGET)
    assert vctrl == pytest.approx(0.30 + 0.15e9 / 3.0e9, abs=1e-9)
    assert own_vctrl(nominal(), PRESET, [(0.45, 4.80e9), (0.5, 4.9e9)], TARGET) is None
    with pytest.raises(MeasureError, match="does not rise"):
        own_vctrl(nominal(), PRESET, [(0.30, 4.05e9), (0.36, 3.95e9)], TARGET)
    with pytest.raises(MeasureError, match="no measured point"):
        own_vctrl(nominal(), PRESET, [], TARGET)


@pytest.mark.parametrize("order", [1, -1])
def test_own_band_between_the_sample_own_bands(order):
    # the sample runs 10% slow on bands 5 and 6 and 10% fast on band 8 (its DAC's own errors),
    # so band 7, between them, is nearest 4.0 GHz and 5, 6 and 8 cannot reach it
    curve = nominal(bands=range(0, 32))
    own = {5: [(0.35, 0.90 * middle_of(5))], 6: [(0.35, 0.90 * middle_of(6))], 8: [(0.35, 1.10 * middle_of(8))]}
    own = dict(list(own.items())[::order])
    band, ratio, measured = own_band(curve, own, TARGET)
    assert (band, measured) == (7, True)
    assert ratio == pytest.approx(1.0)
    slow = {6: [(0.35, 0.5 * middle_of(6))]}
    assert own_band(curve, slow, TARGET)[0] == 31


def test_own_band_none_left():
    curve = nominal(bands=range(0, 32))
    own = {band: [(HIGH, 0.3 * middle_of(band) * shape(HIGH))] for band in range(32)}
    assert own_band(curve, own, TARGET) == (None, None, False)
    with pytest.raises(MeasureError, match="no measured point"):
        own_band(curve, {}, TARGET)
    with pytest.raises(MeasureError, match="not a number"):
        own_band(curve, {6: [(0.35, "fast")]}, TARGET)


def drifting_edges(settled=4.04e9, amplitude=40e6, tau=3e-9, stop=8e-9):
    edges, t = [0.3e-9], 0.3e-9
    while t < stop:
        t += 1 / (settled + amplitude * np.exp(-(t - 0.3e-9) / tau))
        edges.append(t)
    return np.array(edges)


@pytest.mark.parametrize("amplitude", [40e6, -40e6])
def test_settled_frequency_known_answer(amplitude):
    settled, fitted, tau = settled_frequency(drifting_edges(amplitude=amplitude), 1.5e-9)
    assert settled == pytest.approx(4.04e9, abs=0.5e6)
    assert tau == pytest.approx(3e-9, rel=0.05)
    assert np.sign(fitted) == np.sign(amplitude)


def test_window_frequency_of_a_drifting_ring():
    edges = drifting_edges()
    early = window_frequency(edges, 0.8e-9, 1.3e-9)
    late = window_frequency(edges, 0.8e-9, 1.6e-9)
    assert early > late > 4.04e9
    assert early - 4.04e9 == pytest.approx(40e6 * np.exp(-0.75e-9 / 3e-9), rel=0.15)
    with pytest.raises(MeasureError, match="rising crossings"):
        window_frequency(edges, 0.8e-9, 0.9e-9)


def test_settling_needs_periods_and_a_sane_fit():
    with pytest.raises(MeasureError, match="whole periods"):
        settled_frequency(drifting_edges(stop=2e-9), 1.5e-9)
    with pytest.raises(MeasureError):
        settled_frequency(np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9]), 0.5e-9)
