import shutil
import subprocess

import pytest

from benches.logic import ROOT

TESTBENCH = ROOT / "tests" / "logic" / "loop_ctrl_tb.sv"
WRAPPER = ROOT / "benches" / "cosim" / "loop_ctrl.sv"
STANDBY = 7


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is required for the logic tests"
    path = tmp_path_factory.mktemp("wrapper") / "loop_ctrl_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_ctrl_tb", "-o", str(path), *map(str, sources),
                             str(WRAPPER), str(TESTBENCH)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def changes(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = []
    for line in result.stdout.splitlines():
        if "$finish called" in line:
            continue
        name, value, edge, state = line.split()
        rows.append((name, int(value), int(edge), int(state)))
    assert rows, "the testbench printed nothing"
    return rows


def first(rows, name, value):
    found = [(edge, state) for signal, new, edge, state in rows if signal == name and new == value]
    assert found, f"{name} never became {value}"
    return found[0]


def test_ring_starts_on_edge_zero_after_the_wake_tick(image):
    rows = changes(image)
    assert first(rows, "state", STANDBY) == (0, STANDBY)
    assert first(rows, "ring_en", 1) == (0, STANDBY)
    for name, value in (("pump_en", 1), ("iso", 0), ("div_rst", 0)):
        assert first(rows, name, value) == (1, STANDBY)


def test_wake_without_its_tick_is_taken_on_edge_zero(image):
    rows = changes(image, "+wake_tick=30000")
    assert first(rows, "ring_en", 1) == (1, STANDBY)
    assert first(rows, "pump_en", 1) == (2, STANDBY)


def test_band_is_written_in_the_warm_start(image):
    rows = changes(image)
    edge, _ = first(rows, "band", 9)
    assert edge == -1


def test_pins_carry_the_written_codes_throughout(image):
    rows = changes(image)
    codes = [value for name, value, _, _ in rows if name == "codes"]
    assert codes, "the code outputs were never printed"
    assert set(codes) == {0}


def test_codes_leave_as_their_difference(image):
    # band 9 against the written 5: bits 3 and 2 leave set, N and the pulse code as written
    rows = changes(image, "+band_at=5")
    codes = [value for name, value, _, _ in rows if name == "codes"]
    assert 0b01100 in codes
    assert {value >> 5 for value in codes} == {0}


def test_early_wake_waits_for_standby(image):
    rows = changes(image, "+wake_at=100")
    # pll_ctrl must pass through standby before the ring starts, never take the cold-start path
    _, state = first(rows, "ring_en", 1)
    assert state == STANDBY


def test_short_burst_leaves_the_ring_stopped(image):
    rows = changes(image, "+ticks=8", "+wake_tick=30000")
    states = {edge: state for name, state, edge, _ in rows if name == "state"}
    assert states[0] == 1    # still in the bias wait
    assert not [row for row in rows if row[0] == "ring_en" and row[1] == 1 and row[2] < 1]
