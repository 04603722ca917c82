import numpy as np
import pytest

from measure import MeasureError
from measure.ringfit import delay_after, evaluate, ring_waveform, settled_frequency, slope_at_zero
from signals import random_grid

F_RING = 4.013e9


def stage(frequency=F_RING, amplitude=0.25, third=0.03, common=0.47, ripple=0.01, lag=0.0, stop=3e-9):
    time = random_grid(stop, 1.5e-12, 3)
    phase = frequency * time - lag
    difference = amplitude * np.sin(2 * np.pi * phase) + third * np.sin(6 * np.pi * phase)
    middle = common + ripple * np.cos(4 * np.pi * phase)
    return time, middle + difference / 2, middle - difference / 2


def test_frequency_and_shape():
    time, p, n = stage()
    fit = ring_waveform(time, p, n, start=0.5e-9)
    assert fit["frequency"] == pytest.approx(F_RING, rel=1e-5)
    terms = {order: (cosine, sine) for order, cosine, sine in fit["difference"]}
    assert terms[1][1] == pytest.approx(0.25, abs=2e-4)
    assert terms[3][1] == pytest.approx(0.03, abs=2e-4)
    assert abs(terms[1][0]) < 2e-4
    common = {order: (cosine, sine) for order, cosine, sine in fit["common"]}
    assert common[0][0] == pytest.approx(0.47, abs=1e-4)
    assert common[2][0] == pytest.approx(0.01, abs=2e-4)


def test_phase_counts_from_a_rising_zero():
    # A lagging stage gives the same shape, with its own zero time.
    time, p, n = stage(lag=0.3)
    fit = ring_waveform(time, p, n, start=0.5e-9)
    assert np.mod(fit["t_zero"] * F_RING - 0.3 + 0.5, 1.0) == pytest.approx(0.5, abs=1e-4)
    assert evaluate(fit["difference"], 0.0) == pytest.approx(0.0, abs=1e-3)
    assert evaluate(fit["difference"], 0.25) == pytest.approx(0.25 - 0.03, abs=1e-3)


def test_swapped_outputs_turn_the_shape_over():
    time, p, n = stage()
    fit = ring_waveform(time, n, p, start=0.5e-9)
    # the rising zero of n - p is half a cycle on, where the same sine rises again
    assert evaluate(fit["difference"], 0.25) == pytest.approx(0.25 - 0.03, abs=1e-3)
    assert np.mod(fit["t_zero"] * F_RING, 1.0) == pytest.approx(0.5, abs=1e-4)


def test_slope_at_zero():
    time, p, n = stage(third=0.0)
    fit = ring_waveform(time, p, n, start=0.5e-9)
    assert slope_at_zero(fit["difference"], fit["frequency"]) == pytest.approx(
        2 * np.pi * F_RING * 0.25, rel=1e-3)
    time, p, n = stage(amplitude=0.125, third=0.0)
    fit = ring_waveform(time, p, n, start=0.5e-9)
    assert slope_at_zero(fit["difference"], fit["frequency"]) == pytest.approx(
        2 * np.pi * F_RING * 0.125, rel=1e-3)


def test_ring_that_stops_fails():
    time, p, n = stage()
    dead = time > 1.2e-9
    with pytest.raises(MeasureError):
        ring_waveform(time, np.where(dead, 0.47, p), np.where(dead, 0.47, n), start=0.5e-9)


def test_drifting_ring_fails():
    time = random_grid(3e-9, 1.5e-12, 4)
    phase = F_RING * time * (1 + 0.05 * time / 3e-9)
    difference = 0.25 * np.sin(2 * np.pi * phase)
    with pytest.raises(MeasureError):
        ring_waveform(time, 0.47 + difference / 2, 0.47 - difference / 2, start=0.2e-9)


def test_garbled_trace_fails():
    time, p, n = stage()
    with pytest.raises(MeasureError):
        ring_waveform(time, p, n[:-1], start=0.5e-9)
    p = p.copy()
    p[100] = np.nan
    with pytest.raises(MeasureError):
        ring_waveform(time, p, n, start=0.5e-9)


def test_delay_after():
    clock = 1e-9 + 250e-12 * np.arange(20)
    events = clock[[3, 9, 15]] + np.array([108e-12, 95e-12, 120e-12])
    assert delay_after(events, clock, 250e-12) * 1e12 == pytest.approx([108, 95, 120], abs=1e-6)
    # an event before the first clock edge has no edge to refer to and is dropped
    assert delay_after(np.array([0.5e-9, events[0]]), clock, 250e-12) * 1e12 == pytest.approx([108], abs=1e-6)


def test_delay_without_events_fails():
    with pytest.raises(MeasureError):
        delay_after([], [1e-9], 250e-12)
    with pytest.raises(MeasureError):
        delay_after([2e-9], [], 250e-12)


def settling_stage(excess, tau, stop=4e-9):
    time = random_grid(stop, 1.5e-12, 5)
    phase = F_RING * time + excess * tau * (1 - np.exp(-time / tau))
    return time, 0.25 * np.sin(2 * np.pi * phase)


def test_settled_frequency_of_a_ring_still_settling():
    # 40 MHz fast at the start and 0.7 ns to settle, as after the kick
    time, difference = settling_stage(40e6, 0.7e-9)
    found = settled_frequency(time, difference, start=1.2e-9)
    assert found["frequency"] == pytest.approx(F_RING, abs=0.1e6)
    assert found["average"] - F_RING > 1e6
    assert found["tau"] == pytest.approx(0.7e-9, rel=0.1)
    assert found["excess"] == pytest.approx(40e6 * np.exp(-1.2 / 0.7), rel=0.15)


def test_settled_frequency_of_a_steady_ring():
    time, difference = settling_stage(0.0, 0.7e-9)
    found = settled_frequency(time, difference, start=1.2e-9)
    assert found["frequency"] == pytest.approx(F_RING, abs=0.05e6)
    assert found["average"] == pytest.approx(F_RING, abs=0.05e6)


def test_settled_frequency_needs_cycles():
    time, difference = settling_stage(0.0, 0.7e-9, stop=2.5e-9)
    with pytest.raises(MeasureError, match="crossings"):
        settled_frequency(time, difference, start=1.2e-9)
