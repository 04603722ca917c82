import json
from pathlib import Path

import numpy as np
import pytest

from budget import decks
from budget import phase_noise as pn
from budget.estimate import flicker_fit

CASES = Path(__file__).resolve().parent / "cases"
F_OUT = 4e9


# INTEGRATION
def test_power_law_integral_is_exact():
    f = np.geomspace(1e4, 1e8, 5)
    assert pn.integrate(f, 1e-3 / f ** 2) == pytest.approx(1e-3 * (1 / 1e4 - 1 / 1e8), rel=1e-12)
    assert pn.integrate(f, 2e-6 / f) == pytest.approx(2e-6 * np.log(1e4), rel=1e-12)


def test_white_source_through_first_order_lowpass():
    corner = 3e6
    f = np.geomspace(1e4, 1e8, 2001)
    density = 1e-12 / (1 + (f / corner) ** 2)
    closed = 1e-12 * corner * (np.arctan(1e8 / corner) - np.arctan(1e4 / corner))
    assert pn.integrate(f, density) == pytest.approx(closed, rel=1e-4)


def test_jitter_of_a_known_phase_noise():
    # L = A / f^2: the integral is A (1/f1 - 1/f2) and rj = sqrt(2 integral) / (2 pi f_out)
    f = np.geomspace(1e4, 1e8, 11)
    a = 1e-3
    expected = np.sqrt(2 * a * (1e-4 - 1e-8)) / (2 * np.pi * F_OUT)
    assert pn.rms_jitter(f, a / f ** 2, F_OUT) == pytest.approx(expected, rel=1e-12)
    assert pn.rms_jitter(f, 4 * a / f ** 2, F_OUT) == pytest.approx(2 * expected, rel=1e-12)


# RING
def test_generator_rates_take_the_sign_from_the_sum():
    main, complement = np.array([3.0, 1.0]), np.array([1.0, 2.0])
    same = pn.generator_rates(main, complement, [4.0, 4.0], [1.0, 1.0], [9.0, 9.0])
    opposite = pn.generator_rates(main, complement, [4.0, 4.0], [1.0, 1.0], [1.0, 1.0])
    assert np.allclose(same, [3 * 2 + 1 * 1, 1 * 2 + 2 * 1])
    assert np.allclose(opposite, [3 * 2 - 1 * 1, 1 * 2 - 2 * 1])


def flat(rate, harmonics=7):
    """The same rate at every harmonic, as for a source whose path to the ring does not roll off."""
    return np.tile(rate, (harmonics + 1, 1))


def test_stage_and_shared_generators_add_as_they_should():
    constant = np.ones(16)
    scale = 1 / (2 * (2 * np.pi) ** 2)
    white, flicker = pn.ring_coefficients([flat(constant), flat(constant)], [constant, constant], [False, True], 4)
    assert white[0] == pytest.approx(4 * scale) and flicker[0] == pytest.approx(4 * scale)
    assert white[1] == pytest.approx(16 * scale) and flicker[1] == pytest.approx(16 * scale)


def test_a_sine_rate_gives_white_noise_and_no_flicker():
    phases = np.arange(16) / 16
    rate = np.sin(2 * np.pi * phases)
    scale = 1 / (2 * (2 * np.pi) ** 2)
    white, flicker = pn.ring_coefficients([flat(rate)], [rate], [False], 4)
    assert white[0] == pytest.approx(4 * 0.5 * scale)
    assert flicker[0] == pytest.approx(0.0, abs=1e-20)
    # four stages an eighth of a cycle apart: the shifted sines add to 2.613 times one
    shared_white, _ = pn.ring_coefficients([flat(rate)], [rate], [True], 4)
    gain = abs(sum(np.exp(-2j * np.pi * stage / 8) for stage in range(4)))
    assert shared_white[0] == pytest.approx(gain ** 2 * 0.5 * scale)


def test_a_source_that_rolls_off_below_the_ring_counts_with_its_mean():
    phases = np.arange(16) / 16
    rate = 0.5 + np.sin(2 * np.pi * phases)
    scale = 1 / (2 * (2 * np.pi) ** 2)
    slow = flat(rate)
    slow[1:] = 0.0
    white, _ = pn.ring_coefficients([slow, flat(rate)], [rate, rate], [False, False], 4)
    assert white[0] == pytest.approx(4 * 0.25 * scale)
    assert white[1] == pytest.approx(4 * (0.25 + 0.5) * scale)


def test_harmonics_beyond_the_bias_points_fail():
    with pytest.raises(pn.BudgetError):
        pn.ring_coefficients([flat(np.ones(8), harmonics=4)], [np.ones(8)], [False], 4)


def test_ring_phase_noise_terms():
    offsets = [1e5, 1e6, 1e7]
    white, flicker = pn.ring_phase_noise(np.array([1e4, 1e6, 3e6, 1e8]), offsets, [2.0, 2.0, 0.2], [30.0, 3.0, 0.3], 1.0)
    assert white[1] == pytest.approx(3e-12) and flicker[1] == pytest.approx(3e-18 * 1e6)
    # below the first offset the flicker term keeps rising as 1/f, the white one stays
    assert white[0] == pytest.approx(3 / 1e8) and flicker[0] == pytest.approx(300 / 1e8)
    # a power law between offsets
    assert white[2] == pytest.approx((1 + 2 * 10 ** (-np.log10(3))) / 9e12)
    assert white[3] == pytest.approx(1.2 / 1e16)
    with pytest.raises(pn.BudgetError):
        pn.ring_phase_noise(1e6, offsets, [2.0, 0.0, 1.0], [1.0, 1.0, 1.0], 0.0)


# DETECTOR
def test_sampler_referral_known_answer():
    # 1 mV rms a sample at 250 MHz and 5 mV/ps: 0.2 ps a sample, white to 125 MHz
    slope = 5e9
    variance = 1e-6
    expected = 2 * variance / 250e6 * (2 * np.pi * F_OUT / slope) ** 2 / 2
    assert pn.sampler_phase_noise(1e6, variance, 0.0, slope, F_OUT, 250e6) == pytest.approx(expected)
    assert pn.sampler_phase_noise(1e6, 0.0, 1e-12, slope, F_OUT, 250e6) == pytest.approx(1e-18 * (2 * np.pi * F_OUT / slope) ** 2 / 2)
    # a steeper slope refers less noise
    assert pn.sampler_phase_noise(1e6, variance, 0.0, 2 * slope, F_OUT, 250e6) == pytest.approx(expected / 4)


def test_pump_referral_known_answer():
    gm, pulse, t_ref, slope = 90e-6, 160e-12, 4e-9, 5e9
    white = 1e-24
    expected = white * t_ref / (gm ** 2 * pulse) * (2 * np.pi * F_OUT / slope) ** 2 / 2
    assert pn.pump_phase_noise(1e6, white, 0.0, gm, pulse, t_ref, slope, F_OUT) == pytest.approx(expected)
    # a pulse twice as long averages the white noise twice as well
    assert pn.pump_phase_noise(1e6, white, 0.0, gm, 2 * pulse, t_ref, slope, F_OUT) == pytest.approx(expected / 2)
    flicker = pn.pump_phase_noise(1e6, 0.0, 1e-18, gm, pulse, t_ref, slope, F_OUT)
    assert flicker == pytest.approx(1e-18 / (gm ** 2 * 1e6) * (2 * np.pi * F_OUT / slope) ** 2 / 2)


def test_flicker_fit_known_answer():
    f = np.geomspace(1e3, 1e9, 61)
    white, flicker = flicker_fit(f, 2e-24 + 3e-19 / f, 1e9)
    assert white == pytest.approx(2e-24, rel=1e-6) and flicker == pytest.approx(3e-19, rel=1e-6)


# LOOP
def test_loop_shapes_ring_up_and_detector_down():
    fit = json.loads((CASES / "fit_tt.json").read_text())
    f = np.array([1e4, 1e8])
    ring, detector = pn.shaped(f, fit, np.ones(2), {"sampler": np.ones(2)})
    assert ring[0] < 1e-3 and ring[1] == pytest.approx(1.0, abs=0.2)
    assert detector["sampler"][0] == pytest.approx(1.0, abs=1e-3) and detector["sampler"][1] < 0.05


# WORST SOURCE
@pytest.mark.parametrize("order", [("ring_flicker", "pump"), ("pump", "ring_flicker")])
def test_dominant_source_in_both_orders(order):
    values = {order[0]: 3e-12, order[1]: 1e-12}
    percent, dominant = pn.shares(values)
    assert dominant == order[0]
    assert percent[order[0]] == pytest.approx(90.0) and percent[order[1]] == pytest.approx(10.0)


# BAD INPUT
def test_bad_numbers_fail():
    with pytest.raises(pn.BudgetError):
        pn.integrate([1e4, 1e4, 1e5], [1.0, 1.0, 1.0])
    with pytest.raises(pn.BudgetError):
        pn.integrate([1e4, 1e5], [1.0, np.nan])
    with pytest.raises(pn.BudgetError):
        pn.shares({})
    with pytest.raises(pn.BudgetError):
        pn.shares({"ring_white": np.nan})
    with pytest.raises(pn.BudgetError):
        pn.generator_rates([1.0], [1.0], [-1.0], [1.0], [1.0])


def test_held_noise_table_reads():
    devices, total = decks.read_noise(CASES / "budget_held_noise.txt", 1e6)
    assert devices["n.xvco.xstage0.nin_p"] == (pytest.approx(4e-24), pytest.approx(1e-24))
    assert total == pytest.approx(5e-24)


@pytest.mark.parametrize("case", ["budget_held_noise_garbled.txt", "budget_held_noise_missing.txt",
                                  "budget_held_noise_no_total.txt"])
def test_bad_held_noise_tables_fail(case):
    with pytest.raises(decks.DeckError):
        decks.read_noise(CASES / case, 1e6)


def test_spectrum_reads_and_refuses_bad_ones(tmp_path):
    f, density = decks.read_spectrum(CASES / "budget_spectrum.txt")
    assert f[0] == 1e3 and density[-1] == pytest.approx(1e-24)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency onoise_spectrum\n 1e3 1e-20\n 1e4 -1e-21\n 1e5 1e-22\n")
    with pytest.raises(decks.DeckError):
        decks.read_spectrum(bad)
    bad.write_text(" frequency onoise_spectrum\n 1e3 1e-20\n 1e4 x\n 1e5 1e-22\n")
    with pytest.raises(decks.DeckError):
        decks.read_spectrum(bad)


def test_printed_operating_point_reads():
    nodes = "\n".join(f"{node} = {0.3 + 0.01 * index:.10e}" for index, node in enumerate(decks.NODES))
    log = f"Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nxvco.tail_bias = 2.5e-01\n{nodes}\n" \
          "vhold_ph0p#branch = -1.0e-04\nrun_done = 1\n"
    values = decks.solution(log)
    assert values["xvco.tail_bias"] == pytest.approx(0.25)
    assert values["ph3n"] == pytest.approx(0.37)
    assert not any("#" in name for name in values) and "run_done" not in values


@pytest.mark.parametrize("case", ["missing", "nan", "garbled"])
def test_bad_operating_points_fail(case):
    lines = [f"{node} = 0.3" for node in decks.NODES]
    if case == "missing":
        lines = lines[1:]
    elif case == "nan":
        lines[2] = "ph1p = nan"
    else:
        lines[2] = "ph1p = 0.3V"
    with pytest.raises(decks.DeckError):
        decks.solution("\n".join(lines))


def test_held_noise_deck_takes_the_operating_point_as_its_only_node_set():
    circuit = "* ring\n.nodeset v(xbias.core_n)=0.33\nxvco a b ring_vco"
    voltages = {node: 0.4 for node in decks.NODES}
    text = decks.held_noise_deck(circuit, voltages, np.logspace(5, 8, 4), 4e9, 5, {"xbias.core_n": 0.31, "ph0p": 0.4})
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(xbias.core_n)=0.31 v(ph0p)=0.4"]
    assert "print all" in text
    assert "print all" not in decks.held_noise_deck(circuit, voltages, np.logspace(5, 8, 4), 4e9, 5)


def test_operating_points_agree_within_the_convergence_tolerance():
    first = {"ph0p": 0.5, "xvco.fine_cs4": 0.54895}
    node, share = decks.same_solution(first, {"ph0p": 0.5, "xvco.fine_cs4": 0.54895 + 0.000102})
    assert node == "xvco.fine_cs4" and share == pytest.approx(0.102e-3 / (2 * (0.54895e-3 + 1e-6)))
    node, share = decks.same_solution(first, {"ph0p": 0.45, "xvco.fine_cs4": 0.54895})
    assert node == "ph0p" and share > 40
    assert decks.same_solution(first, {"ph0p": 0.5})[1] == np.inf
