import numpy as np
import pytest

from budget import estimate, isf
from measure.waveform import Table

PERIOD = 251e-12
AMPLITUDE = 0.2              # V of ph0p about its common mode
NODE = 100e-15               # F, from the common-mode step each kick leaves on both ring nodes
SLOPE = 4e12                 # rad/C of the main node's sine sensitivity
STEP = 2e-12


def ring(time, kicks, bump_charge=True):
    """ph0p and ph0n of a ring whose phase jumps by the kicks' steps 8 ps after each kick. Each kick's
    charge over NODE sits on both nodes for 8 ps around it, which leaves the difference and so every
    crossing alone."""
    angle = 2 * np.pi * time / PERIOD
    common = np.full_like(time, 0.4)
    for t, step in kicks:
        angle += step * np.clip((time - t - 8e-12) / 2e-12 + 0.5, 0.0, 1.0)
    if bump_charge:
        for t, step, charge in bump_charge:
            common += np.where((time > t - 3e-12) & (time < t + 5e-12), charge / NODE, 0.0)
    return common + AMPLITUDE * np.sin(angle), common - AMPLITUDE * np.sin(angle)


def table(time, p, n):
    return Table("synthetic", ["time", "v(ph0p)", "v(ph0n)"], np.stack([time, p, n], axis=1))


def sensitivity_of(linear_gain):
    time = np.arange(0, 30e-9, STEP)
    free_p, free_n = ring(time, [], [])
    zeros = isf.rising_zeros(time, free_p - free_n, estimate.SETTLED)
    first = max(2, int(np.searchsorted(zeros, estimate.FIRST_KICK)))
    plan = isf.kick_plan(estimate.MAIN_KICKS, estimate.COMPLEMENT_KICKS, estimate.KICK_SPACING, first)
    times = isf.kick_times(plan, zeros, estimate.GRID, estimate.GRID_OFFSET)

    def run(count, charge, gain):
        kicks = []
        for (node, index, _), t in list(zip(plan, times))[:count]:
            phase = (t - zeros[index]) / PERIOD + (0.5 if node == "complement" else 0.0)
            kicks.append((t, gain * charge * SLOPE * np.sin(2 * np.pi * phase), charge))
        p, n = ring(time, [(t, step) for t, step, _ in kicks], kicks)
        return table(time, p, n)

    kicked = run(len(plan), estimate.KICK_CHARGE, 1.0)
    doubled = run(estimate.LINEAR_KICKS, estimate.LINEAR_RATIO * estimate.KICK_CHARGE, linear_gain)
    return estimate.sensitivity(plan, times, table(time, free_p, free_n), kicked, doubled)


def test_sine_sensitivity_and_node_capacitance_known_answers():
    found = sensitivity_of(1.0)
    q_max = NODE * AMPLITUDE
    assert found["node_capacitance"] == pytest.approx(NODE, rel=1e-4, abs=0)
    assert found["gamma_rms"] == pytest.approx(SLOPE / np.sqrt(2) * q_max, rel=0.01)
    assert abs(found["gamma_dc"]) < 0.01 * found["gamma_rms"]
    assert found["symmetry"] < 0.01
    assert found["linearity"] < 0.01
    assert found["gap"] == pytest.approx(1 / estimate.MAIN_KICKS, abs=0.01)


def test_linearity_reads_the_doubled_kicks_against_their_own_single_ones():
    # the doubled kicks step 2.2 times as far as their single ones, 0.1 of twice the largest of them
    assert sensitivity_of(1.1)["linearity"] == pytest.approx(0.1, rel=0.02)
    assert sensitivity_of(0.9)["linearity"] == pytest.approx(0.1, rel=0.02)
