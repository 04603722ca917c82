import math
import random

import numpy as np

import pytest

from measure import MeasureError
from measure.tuning import kvco_figures, middle_window, next_vctrl, preset_point, tuning_figures

# Band 3 is narrower than the rest and overlaps band 2 by 50 MHz and band 4 by 100 MHz.
# Bands 0 and 6 miss 3.5 to 4.75 GHz, and band 6 leaves a gap above band 5.
BANDS = [
    (0, 3.00, 3.30),
    (1, 3.30, 3.70),
    (2, 3.60, 4.00),
    (3, 3.95, 4.30),
    (4, 4.20, 4.60),
    (5, 4.50, 4.90),
    (6, 4.95, 5.30),
]


def replace(rows, band, bottom, top):
    return [(code, bottom, top) if code == band else (code, low, high) for code, low, high in rows]


def test_known_bands():
    figures = tuning_figures(BANDS)
    assert figures["uncovered_mhz"] == 0.0
    assert figures["f_low_ghz"] == pytest.approx(3.30)
    assert figures["f_high_ghz"] == pytest.approx(4.90)
    assert figures["overlap_min"] == pytest.approx(0.05 / 0.35)


def test_row_order_does_not_matter():
    rows = BANDS[:]
    random.Random(4).shuffle(rows)
    assert tuning_figures(rows) == tuning_figures(BANDS)


@pytest.mark.parametrize("band, bottom, top, expected", [
    (1, 3.30, 3.62, 0.02 / 0.32),
    (5, 4.58, 4.90, 0.02 / 0.32),
    (2, 3.60, 3.98, 0.03 / 0.35),
    (4, 4.28, 4.60, 0.02 / 0.32),
])
def test_least_overlap_anywhere(band, bottom, top, expected):
    figures = tuning_figures(replace(BANDS, band, bottom, top))
    assert figures["overlap_min"] == pytest.approx(expected)
    assert figures["uncovered_mhz"] == 0.0


def test_gap_inside_range():
    figures = tuning_figures(replace(BANDS, 3, 4.05, 4.30))
    assert figures["uncovered_mhz"] == pytest.approx(50.0)
    assert figures["overlap_min"] == pytest.approx(-0.05 / 0.25)


def test_two_gaps_add():
    rows = replace(replace(BANDS, 3, 4.05, 4.30), 5, 4.62, 4.90)
    figures = tuning_figures(rows)
    assert figures["uncovered_mhz"] == pytest.approx(50.0 + 20.0)
    assert figures["overlap_min"] == pytest.approx(-0.05 / 0.25)


def test_range_ends_not_reached():
    rows = [row for row in BANDS if row[0] in (2, 3, 4)]
    figures = tuning_figures(rows)
    assert figures["uncovered_mhz"] == pytest.approx(100.0 + 150.0)
    assert figures["f_low_ghz"] == pytest.approx(3.60)
    assert figures["f_high_ghz"] == pytest.approx(4.60)


def test_range_arguments():
    figures = tuning_figures(BANDS, low_ghz=3.0, high_ghz=5.3)
    assert figures["uncovered_mhz"] == pytest.approx(50.0)
    assert figures["f_low_ghz"] == pytest.approx(3.00)
    assert figures["f_high_ghz"] == pytest.approx(5.30)
    assert figures["overlap_min"] == pytest.approx(-0.05 / 0.35)


def test_planned_ring():
    # 32 linear bands from 2.5 GHz in 129 MHz steps, 9% of fine range centred on each
    rows = [(band, (2.5 + 0.129 * band) * 0.955, (2.5 + 0.129 * band) * 1.045)
            for band in range(32)]
    figures = tuning_figures(rows)
    assert figures["uncovered_mhz"] == 0.0
    assert figures["overlap_min"] > 1 / 3
    band, fraction = preset_point(rows, 4.0)
    assert band == 12
    centre = 2.5 + 0.129 * 12
    assert fraction == pytest.approx((4.0 - 0.955 * centre) / (0.09 * centre))


def test_preset_point():
    assert preset_point(BANDS, 4.0) == (3, pytest.approx(0.05 / 0.35))
    assert preset_point(BANDS, 3.8) == (2, pytest.approx(0.5))
    assert preset_point(BANDS, 3.31) == (1, pytest.approx(0.025))


def test_preset_point_outside_every_band():
    with pytest.raises(MeasureError, match="no band window contains 4.93"):
        preset_point(BANDS, 4.93)


@pytest.mark.parametrize("rows, message", [
    ([], "no band rows"),
    (BANDS + [(3, 4.0, 4.4)], "listed twice"),
    (BANDS + [(7, 5.2)], "is not"),
    (BANDS + [(7.5, 5.2, 5.6)], "not an integer"),
    (replace(BANDS, 6, math.nan, 5.3), "no valid frequency"),
    (replace(BANDS, 0, -3.0, 3.3), "no valid frequency"),
    (replace(BANDS, 3, 4.30, 3.95), "does not rise with vctrl"),
    (replace(BANDS, 3, 4.10, 4.10), "does not rise with vctrl"),
    ([row for row in BANDS if row[0] in (0, 3, 6)], "1 band"),
])
def test_bad_rows_fail(rows, message):
    with pytest.raises(MeasureError, match=message):
        tuning_figures(rows)


def test_wrong_way_band_outside_range_is_ignored():
    rows = replace(BANDS, 6, 5.30, 4.95)
    assert tuning_figures(rows) == tuning_figures(BANDS)


def test_empty_range_fails():
    with pytest.raises(MeasureError, match="empty range"):
        tuning_figures(BANDS, low_ghz=4.75, high_ghz=3.5)


# CONTROL SEARCH
def curve(vctrl):
    return 3.8 + 1.2 * (vctrl - 0.2) + 0.6 * (vctrl - 0.2) ** 2


def test_search_interpolates_inside_the_bracket():
    points = [(0.3, curve(0.3)), (0.4, curve(0.4))]
    guess = next_vctrl(points, 3.98, 0.2, 0.5)
    assert 0.3 < guess < 0.4
    assert abs(curve(guess) - 3.98) < abs(curve(0.35) - 3.98)
    assert next_vctrl(list(reversed(points)), 3.98, 0.2, 0.5) == guess


def test_search_takes_the_tightest_bracket():
    points = [(0.2, curve(0.2)), (0.45, curve(0.45)), (0.33, curve(0.33)), (0.36, curve(0.36))]
    guess = next_vctrl(points, curve(0.345), 0.2, 0.5)
    assert guess == pytest.approx(0.345, abs=1e-3)


def test_search_extends_outside_and_stops_at_the_window():
    points = [(0.3, curve(0.3)), (0.31, curve(0.31))]
    assert next_vctrl(points, curve(0.25), 0.2, 0.5) == pytest.approx(0.25, abs=5e-3)
    assert next_vctrl(points, curve(0.28), 0.2, 0.5) < 0.3
    assert next_vctrl(points, 9.0, 0.2, 0.5) == 0.5
    assert next_vctrl(points, 1.0, 0.2, 0.5) == 0.2


def test_search_refuses_a_falling_curve_and_too_few_points():
    with pytest.raises(MeasureError):
        next_vctrl([(0.3, 4.0), (0.4, 3.9)], 3.95, 0.2, 0.5)
    with pytest.raises(MeasureError):
        next_vctrl([(0.3, 4.0)], 3.95, 0.2, 0.5)
    with pytest.raises(MeasureError):
        next_vctrl([(0.3, 4.0), (0.4, 4.1)], 3.95, 0.5, 0.2)


# GAIN OVER THE MIDDLE OF THE WINDOW
def sweep(function, low=0.2, high=0.5, count=9):
    start, stop = middle_window(low, high)
    return [(v, function(v)) for v in np.linspace(start, stop, count)]


def test_middle_window():
    assert middle_window(0.2, 0.5) == (pytest.approx(0.23), pytest.approx(0.47))
    assert middle_window(0.2, 0.465) == (pytest.approx(0.2265), pytest.approx(0.4385))


def test_straight_line_gain():
    gain = kvco_figures(sweep(lambda v: 3.8 + 1.5 * v), 0.2, 0.5)
    for name in ("kvco_min", "kvco_mean", "kvco_max"):
        assert gain[name] == pytest.approx(1.5)
    assert gain["kvco_spread_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_bump_gives_max_and_sag_gives_min(order):
    # 30 mV steps at 1.6 GHz/V, one step at 2.4 GHz/V and one at 0.8 GHz/V
    slopes = [1.6, 1.6, 2.4, 1.6, 1.6, 0.8, 1.6, 1.6][::order]
    points = [(0.23, 4.0)]
    for slope in slopes:
        points.append((points[-1][0] + 0.03, points[-1][1] + 0.03 * slope))
    gain = kvco_figures(points[::order], 0.2, 0.5)
    assert gain["kvco_max"] == pytest.approx(2.4)
    assert gain["kvco_min"] == pytest.approx(0.8)
    assert gain["kvco_mean"] == pytest.approx(1.6)
    assert gain["kvco_spread_pct"] == pytest.approx(50.0)


def test_points_outside_the_middle_are_not_used():
    def bent(v):
        return 4.0 + 1.2 * v + (5.0 * (v - 0.47) if v > 0.47 else 0.0)
    points = sweep(lambda v: 4.0 + 1.2 * v) + [(0.2, bent(0.2)), (0.5, bent(0.5))]
    gain = kvco_figures(points, 0.2, 0.5)
    assert gain["kvco_max"] == pytest.approx(1.2)
    assert gain["kvco_min"] == pytest.approx(1.2)


@pytest.mark.parametrize("points, message", [
    (sweep(lambda v: 4.0 + v)[1:], "do not span"),
    (sweep(lambda v: 4.0 + v)[:-1], "do not span"),
    (sweep(lambda v: 4.0 - v), "does not rise"),
    (sweep(lambda v: 4.0 + v)[:2], "three"),
    (sweep(lambda v: 4.0 + v) + [(sweep(lambda v: v)[4][0], 4.4)], "listed twice"),
    (sweep(lambda v: math.nan), "not a valid frequency"),
    ([(0.23, "4.0 GHz")] + sweep(lambda v: 4.0 + v), "not \\(vctrl, frequency\\) pairs"),
])
def test_bad_sweeps_fail(points, message):
    with pytest.raises(MeasureError, match=message):
        kvco_figures(points, 0.2, 0.5)


def test_empty_window_fails():
    with pytest.raises(MeasureError, match="empty control window"):
        kvco_figures(sweep(lambda v: 4.0 + v), 0.5, 0.2)
