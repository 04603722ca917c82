import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "loop_margin.py"


def run(*arguments, corner=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if corner:
        env["SIGNOFF_CORNER"] = corner
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def test_nominal_loop():
    done, figures = run("--nominal")
    assert done.returncode == 0
    assert figures["bw_mhz"] == pytest.approx(10.95, abs=0.01)
    assert figures["bw_code3_mhz"] == figures["bw_mhz"]
    assert figures["bw_code2_mhz"] < figures["bw_code3_mhz"] < figures["bw_code4_mhz"]


def test_gain_moves_bandwidth_the_right_way():
    _, low = run("--nominal", "--kvco", "1.0e9")
    _, high = run("--nominal", "--kvco", "2.0e9")
    assert high["bw_mhz"] > 1.7 * low["bw_mhz"]
    _, slope = run("--nominal", "--slope", str(2 * 6.2832 * 4.0 * 0.25))
    _, amplitude = run("--nominal", "--amplitude", "0.5")
    assert slope["bw_mhz"] == pytest.approx(amplitude["bw_mhz"], rel=1e-3)


def test_measured_corner_is_used():
    _, nominal = run("--nominal")
    done, measured = run(corner="tt")
    assert done.returncode == 0
    assert "inputs: measured at tt" in done.stderr
    assert measured["bw_mhz"] != nominal["bw_mhz"]


def test_garbled_argument_fails():
    done, _ = run("--nominal", "--kvco", "fast")
    assert done.returncode != 0
