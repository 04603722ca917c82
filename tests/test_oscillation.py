import numpy as np
import pytest

from measure import MeasureError
from measure.oscillation import ring_figures

TIME = np.linspace(0, 3e-9, 30001)


def ring(f_hz=4e9, amplitude=0.25, current=0.5e-3):
    phase = 2 * np.pi * f_hz * TIME
    ring_p = 0.45 + 0.5 * amplitude * np.sin(phase)
    ring_n = 0.45 - 0.5 * amplitude * np.sin(phase)
    return TIME, ring_p, ring_n, np.full(TIME.size, current)


def test_known_ring():
    figures = ring_figures(*ring(), 0.7, 1e-9)
    assert figures["f_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.25, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.35, rel=1e-9)
    assert figures["slope_mv_per_ps"] == pytest.approx(2 * np.pi * 4e9 * 0.25 * 1e-9, rel=1e-3)


def test_swapped_phases_keep_frequency_and_amplitude():
    time, ring_p, ring_n, current = ring(f_hz=3.5e9, amplitude=0.18)
    figures = ring_figures(time, ring_n, ring_p, current, 0.665, 1e-9)
    assert figures["f_ghz"] == pytest.approx(3.5, rel=1e-4)
    assert figures["amplitude_v"] == pytest.approx(0.18, rel=1e-3)
    assert figures["slope_mv_per_ps"] == pytest.approx(2 * np.pi * 3.5e9 * 0.18 * 1e-9, rel=1e-3)


def test_slope_is_taken_at_the_upward_crossing():
    # a triangle wave rises at 8 mV/ps and falls at 2 mV/ps
    period = 250e-12
    share = (TIME % period) / period
    rise = 0.2
    difference = np.where(share < rise, -0.2 + 0.4 * share / rise, 0.2 - 0.4 * (share - rise) / (1 - rise))
    figures = ring_figures(TIME, 0.45 + 0.5 * difference, 0.45 - 0.5 * difference, np.zeros(TIME.size), 0.7, 1e-9)
    assert figures["slope_mv_per_ps"] == pytest.approx(0.4 / (rise * period) * 1e-9, rel=1e-3)
    assert figures["amplitude_v"] == pytest.approx(0.2, rel=1e-3)


def test_series_source_sign():
    time, ring_p, ring_n, current = ring()
    assert ring_figures(time, ring_p, ring_n, -current, 0.7, 1e-9)["power_mw"] == pytest.approx(-0.35)


def test_settling_part_is_left_out():
    time, ring_p, ring_n, current = ring(f_hz=4e9)
    early = time < 1e-9
    ring_p = np.where(early, 0.45 + 0.05 * np.sin(2 * np.pi * 2e9 * time), ring_p)
    current = np.where(early, 2e-3, current)
    figures = ring_figures(time, ring_p, ring_n, current, 0.7, 1.1e-9)
    assert figures["f_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(0.35, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda t, p, n, i: (t, np.full(t.size, 0.5), np.full(t.size, 0.4), i), "no steady oscillation"),
    (lambda t, p, n, i: (t, p[:-1], n, i), "do not match"),
    (lambda t, p, n, i: (t, p, n, np.where(t > 2e-9, np.nan, i)), "not finite"),
])
def test_broken_records_fail(change, message):
    with pytest.raises(MeasureError, match=message):
        ring_figures(*change(*ring()), 0.7, 1e-9)
