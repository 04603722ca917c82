import numpy as np
import pytest

from measure import MeasureError
from measure.spur import control_spur_dbc, edge_spur_dbc
from signals import F_REF, N, T_REF, random_grid

KVCO = 1.2e9
T0 = T_REF / N


def control(ripple, cycles=30, seed=2):
    time = random_grid(cycles * T_REF + 0.3e-9, 12e-12, seed)
    vctrl = (0.35 + ripple * np.sin(2 * np.pi * F_REF * time + 0.7)
             + 3e-3 * np.cos(4 * np.pi * F_REF * time) + 2e-3 * time / time[-1])
    return time, vctrl


@pytest.mark.parametrize("ripple, expected", [
    # 20 log10(1.2 GHz/V * ripple / 500 MHz)
    (5e-3, -38.4164),
    (10e-3, -32.3958),
    (7.4e-3, -35.0110),
])
def test_control_spur_known_ripple(ripple, expected):
    time, vctrl = control(ripple)
    assert control_spur_dbc(time, vctrl, F_REF, KVCO, 20) == pytest.approx(expected, abs=0.01)


def test_control_spur_takes_the_last_cycles():
    time, vctrl = control(0.0)
    early = time < 9 * T_REF
    vctrl[early] += 20e-3 * np.sin(2 * np.pi * F_REF * time[early])
    assert control_spur_dbc(time, vctrl, F_REF, KVCO, 20) < -90
    assert control_spur_dbc(time, vctrl, F_REF, KVCO, 29) > -55


def test_control_spur_ignores_harmonic():
    time, _ = control(0.0)
    vctrl = 0.35 + 10e-3 * np.sin(6 * np.pi * F_REF * time)
    assert control_spur_dbc(time, vctrl, F_REF, KVCO, 20) < -90


@pytest.mark.parametrize("change, message", [
    (lambda time, vctrl: (time[:1000], vctrl[:1000]), "shorter than 20"),
    (lambda time, vctrl: (time, np.where(time > 50e-9, np.nan, vctrl)), "not finite"),
    (lambda time, vctrl: (time[::-1], vctrl), "does not increase"),
])
def test_control_spur_bad_input(change, message):
    time, vctrl = change(*control(5e-3))
    with pytest.raises(MeasureError, match=message):
        control_spur_dbc(time, vctrl, F_REF, KVCO, 20)


def test_control_spur_needs_positive_gain():
    with pytest.raises(MeasureError, match="positive"):
        control_spur_dbc(*control(5e-3), F_REF, -KVCO, 20)


def ck0_edges(wander, count=N * 30, period=T0):
    index = np.arange(count)
    ideal = 0.2e-9 + index * period
    return ideal + wander * np.sin(2 * np.pi * F_REF * ideal + 1.1)


@pytest.mark.parametrize("wander, expected", [
    # 20 log10(pi * 4 GHz * wander)
    (0.5e-12, -44.0363),
    (1.0e-12, -38.0157),
    (0.1e-12, -58.0157),
])
def test_edge_spur_known_wander(wander, expected):
    assert edge_spur_dbc(ck0_edges(wander), F_REF, 20) == pytest.approx(expected, abs=0.01)


def test_edge_spur_off_frequency():
    edges = ck0_edges(0.5e-12, period=T0 * 1.0005)
    assert edge_spur_dbc(edges, F_REF, 20) == pytest.approx(-44.0363, abs=0.02)


def test_edge_spur_takes_the_last_cycles():
    edges = ck0_edges(0.0)
    early = np.arange(edges.size) < 9 * N
    edges[early] += 3e-12 * np.sin(2 * np.pi * F_REF * edges[early])
    assert edge_spur_dbc(edges, F_REF, 20) < -90
    assert edge_spur_dbc(edges, F_REF, 29) > -50


@pytest.mark.parametrize("edges, message", [
    (ck0_edges(0.5e-12, count=N * 10), "fewer than 20 reference cycles"),
    (ck0_edges(0.5e-12)[::-1], "do not increase"),
    (np.append(ck0_edges(0.5e-12), np.nan), "finite"),
    (ck0_edges(0.5e-12)[:3], "at least 8"),
])
def test_edge_spur_bad_input(edges, message):
    with pytest.raises(MeasureError, match=message):
        edge_spur_dbc(edges, F_REF, 20)
