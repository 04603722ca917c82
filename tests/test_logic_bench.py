import json
import os
import shutil
import subprocess
import sys

import pytest

from benches.logic import (ROOT, BenchError, cases, judge, limit_check, load_fits, parse_unknown, rtl_sources,
                           run_cases, run_reset_test, scaled, vmid_frequency)
from model import params
from model.run import ModelError, parse

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "logic.py"
FITS = ROOT / "model" / "fits"
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def bench(*arguments, env=None):
    if env is None:
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def test_rtl_leaves_no_output_unknown():
    result = bench("--sources", *RTL)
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


# CASES AROUND THE MODEL
def test_failed_check_and_assertion_both_count():
    result = parse((CASES / "logic_case_failed.log").read_text())
    failed, assertions = judge("standby", result, ["lock", "detector_cleared", "vctrl_held"])
    assert failed == ["detector_cleared"]
    assert assertions == 1


def test_garbled_model_output_fails():
    with pytest.raises(ModelError):
        parse((CASES / "logic_case_garbled.log").read_text())
    with pytest.raises(ModelError):
        parse("check name=lock pass=1\nnote the loop locked\nsummary cycles=1 checks_failed=0 failures=0\n"
              "tb.sv:1: $finish called at 5 (1fs)\n")


def test_missing_or_extra_check_fails():
    result = parse((CASES / "logic_case_failed.log").read_text())
    with pytest.raises(BenchError):
        judge("standby", result, ["lock", "detector_cleared"])
    with pytest.raises(BenchError):
        judge("standby", result, ["lock", "detector_cleared", "vctrl_held", "relock"])


def test_summary_that_miscounts_checks_fails():
    text = (CASES / "logic_case_failed.log").read_text().replace("checks_failed=1", "checks_failed=0")
    with pytest.raises(BenchError):
        judge("standby", parse(text), ["lock", "detector_cleared", "vctrl_held"])


def test_missing_fit_fails(tmp_path):
    shutil.copy(FITS / "tt.json", tmp_path / "tt.json")
    result = bench("--fits", str(tmp_path))
    assert result.returncode != 0
    assert "missing fit" in result.stderr
    assert "failures =" not in result.stdout
    with pytest.raises(BenchError):
        load_fits(tmp_path, ["tt", "ss"])


def test_scaled_fit_puts_the_end_band_out_of_reach():
    fit = params.load(FITS / "tt.json")
    target = fit["n"] * fit["f_ref"]
    named = {name: (case_fit, plusargs) for name, case_fit, plusargs, _ in cases(fit)}
    slow, plusargs = named["cal_fail_slow"]
    assert vmid_frequency(slow, 31) == pytest.approx(0.9 * target, rel=1e-12)
    assert plusargs["expect_band"] == 31
    fast, plusargs = named["cal_fail_fast"]
    assert vmid_frequency(fast, 0) == pytest.approx(1.1 * target, rel=1e-12)
    assert plusargs["expect_band"] == 0
    assert fast["ring"]["tuning"][0][1] == pytest.approx(fit["ring"]["tuning"][0][1] * 1.1 * target
                                                         / vmid_frequency(fit, 0))
    assert scaled(fit, 2.0)["ring"]["bands"][5][1] == 2.0 * fit["ring"]["bands"][5][1]
    assert fit["ring"]["bands"] == params.load(FITS / "tt.json")["ring"]["bands"]


def test_ramp_runs_toward_the_far_end():
    for corner, start, end in (("tt", -40.0, 125.0), ("ss", 125.0, -40.0), ("ff", -40.0, 125.0)):
        named = {name: plusargs for name, _, plusargs, _ in cases(params.load(FITS / f"{corner}.json"))}
        assert (named["ramp"]["temperature"], named["ramp"]["temperature_end"]) == (start, end)
    named = {name: plusargs for name, _, plusargs, _ in cases(params.load(FITS / "ss.json"))}
    assert named["drift_out"]["temperature_end"] == 85.0


def outcome(checks):
    return {"check": [dict(record, name=name) for name, record in checks]}


@pytest.mark.parametrize("first, second", [(300, 5000), (5000, 300)])
def test_limit_against_the_slowest_acquisition(first, second):
    outcomes = {"cold_n14": outcome([("lock", {"acquire_cycles": first})]),
                "cold_n19": outcome([("lock", {"acquire_cycles": second})]),
                "handover": outcome([("handover", {"acquire_cycles": 700})]),
                "drift_out": outcome([("limit", {"limit": 4096})])}
    assert limit_check(outcomes) == (False, 4096, 5000)
    for name in ("cold_n14", "cold_n19"):
        record = outcomes[name]["check"][0]
        record["acquire_cycles"] = min(record["acquire_cycles"], 4000)
    assert limit_check(outcomes) == (True, 4096, 4000)


def test_standby_case_runs_on_the_tt_fit(tmp_path):
    fits = load_fits(FITS, ["tt"])
    lines, failures = run_cases(fits, tmp_path, only=["standby"])
    assert failures == 0
    assert lines[0].startswith("case standby tt: pass, 8 checks, 0 assertions")
    held = next(line for line in lines if line.startswith("  vctrl_held"))
    assert "pass" in held


def stand_in(monkeypatch, log):
    import benches.logic as logic

    def run(fit, testbench, folder, plusargs):
        result = parse((CASES / log).read_text())
        result["cpu_s"] = 0.0
        return result

    monkeypatch.setattr(logic.model_run, "run", run)
    monkeypatch.setattr(logic, "cases", lambda fit: [("standby", fit, {"scenario": "standby"},
                                                     ["lock", "detector_cleared", "vctrl_held"])])


def test_failed_case_counts_in_the_bench(monkeypatch, tmp_path):
    stand_in(monkeypatch, "logic_case_failed.log")
    lines, failures = run_cases(load_fits(FITS, ["tt", "ss"]), tmp_path)
    assert failures == 4
    assert lines[0].startswith("case standby tt: FAIL (failed: detector_cleared), 3 checks, 1 assertions")


def test_garbled_case_fails_the_bench(monkeypatch, tmp_path):
    stand_in(monkeypatch, "logic_case_garbled.log")
    with pytest.raises(BenchError, match="case standby at tt"):
        run_cases(load_fits(FITS, ["tt"]), tmp_path)
