import os
import subprocess
import sys

import pytest

from benches.logic import ROOT, BenchError, parse_unknown, rtl_sources, run_reset_test

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "logic.py"


def bench(*arguments, env=None):
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def test_rtl_leaves_no_output_unknown():
    result = bench()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "reset_unknown = 0"


def test_counts_each_unknown_bit(tmp_path):
    log = run_reset_test([CASES / "pll_ctrl_unknown.sv"], tmp_path)
    assert parse_unknown(log) == 5
    for name in ("band[2]", "band[3]", "band[4]", "locked", "bus_rdata[7]"):
        assert f"unknown output bit {name}\n" in log
    assert "band[1]" not in log


def test_figure_line_of_a_stand_in():
    result = bench("--sources", str(CASES / "pll_ctrl_unknown.sv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "reset_unknown = 5"


def test_compile_error_fails():
    result = bench("--sources", str(CASES / "pll_ctrl_broken.sv"))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "reset_unknown" not in result.stdout


def test_missing_source_fails():
    result = bench("--sources", str(CASES / "no_such_file.sv"))
    assert result.returncode != 0
    assert "reset_unknown" not in result.stdout


def test_empty_rtl_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        rtl_sources(tmp_path)


def test_missing_tool_fails():
    environment = dict(os.environ, PATH=str(ROOT / "tests" / "cases"))
    result = bench(env=environment)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "unknown_bits\n",
    "unknown_bits two\n",
    "unknown_bits -1\n",
    "unknown_bits 1\nunknown_bits 0\n",
    "unknown_bits 3 bits\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(BenchError):
        parse_unknown(text)


def test_parse_reads_the_count():
    assert parse_unknown("unknown output bit locked\nunknown_bits 1\n$finish called\n") == 1
    assert parse_unknown("unknown_bits 12\n") == 12
