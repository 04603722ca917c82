import json
from pathlib import Path

import pytest

from model import run as model_run
from model.run import ModelError

CASES = Path(__file__).resolve().parent / "cases"
TESTBENCH = CASES / "divider_tb.sv"
PERIOD = 250e-12
EDGE = 1100e-12          # a CK0 rising edge of the testbench clock (first edge 100 ps, 250 ps period)
TOLERANCE = 0.01e-12


def hand_fit():
    return json.loads((CASES / "fit_tt.json").read_text())


def edges(tmp_path, name, **plusargs):
    fit = hand_fit()
    result = model_run.run(fit, TESTBENCH, tmp_path / name, plusargs)
    rises = [record["time"] for record in result["report"] if record["name"] == "rise"]
    falls = [record["time"] for record in result["report"] if record["name"] == "fall"]
    return rises, falls, fit["divider"]["delay"]


# RELEASE NEAR A RISING EDGE
@pytest.mark.parametrize("offset", [-2e-12, 2e-12, -60e-12, 60e-12, -120e-12, 120e-12])
def test_release_either_side_of_a_rising_edge_keeps_its_grid(tmp_path, offset):
    rises, _, delay = edges(tmp_path, "near", release=EDGE + offset)
    assert rises[0] == pytest.approx(EDGE + PERIOD / 2 + delay, abs=TOLERANCE)
    assert rises[1] == pytest.approx(EDGE + 16 * PERIOD + delay, abs=TOLERANCE)
    assert rises[2] - rises[1] == pytest.approx(16 * PERIOD, abs=TOLERANCE)


def test_release_after_the_falling_edge_takes_the_next_rising_edge(tmp_path):
    rises, _, delay = edges(tmp_path, "late", release=EDGE + PERIOD / 2 + 2e-12)
    assert rises[0] == pytest.approx(EDGE + 1.5 * PERIOD + delay, abs=TOLERANCE)
    assert rises[1] == pytest.approx(EDGE + 17 * PERIOD + delay, abs=TOLERANCE)


def test_div_falls_halfway_through_the_count(tmp_path):
    rises, falls, delay = edges(tmp_path, "duty", release=EDGE)
    assert falls[0] == pytest.approx(EDGE + 8 * PERIOD + delay, abs=TOLERANCE)
    assert falls[0] < rises[1]


# RATIOS
@pytest.mark.parametrize("ratio", [14, 19])
def test_grid_follows_the_ratio(tmp_path, ratio):
    rises, _, delay = edges(tmp_path, f"n{ratio}", release=EDGE + 2e-12, ratio=ratio, stop=16e-9)
    assert rises[1] == pytest.approx(EDGE + ratio * PERIOD + delay, abs=TOLERANCE)
    assert rises[2] - rises[1] == pytest.approx(ratio * PERIOD, abs=TOLERANCE)


def test_ratio_change_while_counting(tmp_path):
    # divn moves from 16 to 19 three edges after the first grid edge
    grid = EDGE + 16 * PERIOD
    rises, _, delay = edges(tmp_path, "change", release=EDGE, change_at=grid + 3.2 * PERIOD, ratio_after=19,
                            stop=20e-9)
    assert rises[1] == pytest.approx(grid + delay, abs=TOLERANCE)
    assert rises[2] - rises[1] == pytest.approx(19 * PERIOD, abs=TOLERANCE)
    assert rises[3] - rises[2] == pytest.approx(19 * PERIOD, abs=TOLERANCE)


def test_reset_while_counting_restarts_on_the_new_edge(tmp_path):
    again = EDGE + 30 * PERIOD + 10e-12
    rises, falls, delay = edges(tmp_path, "again", release=EDGE, assert_at=EDGE + 20 * PERIOD + 40e-12,
                                again=again, stop=20e-9)
    assert rises[1] == pytest.approx(EDGE + 16 * PERIOD + delay, abs=TOLERANCE)
    dropped = EDGE + 20 * PERIOD + 40e-12 + delay
    assert any(abs(fall - dropped) < TOLERANCE for fall in falls)
    assert rises[2] == pytest.approx(EDGE + 30.5 * PERIOD + delay, abs=TOLERANCE)
    assert rises[3] == pytest.approx(EDGE + 46 * PERIOD + delay, abs=TOLERANCE)


# BAD INPUT
def test_a_missing_testbench_fails(tmp_path):
    with pytest.raises(ModelError, match="no testbench"):
        model_run.run(hand_fit(), CASES / "no_such_tb.sv", tmp_path / "missing")


def test_a_fit_without_the_divider_delay_fails(tmp_path):
    fit = hand_fit()
    del fit["divider"]["delay"]
    with pytest.raises(Exception, match="divider"):
        model_run.run(fit, TESTBENCH, tmp_path / "no_delay")
