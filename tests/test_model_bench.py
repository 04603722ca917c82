import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model.py"
CASES = Path(__file__).resolve().parent / "cases"


def bench_module():
    # benches/model.py shares its name with the model package, so it is loaded from its path
    spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(*arguments):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


# INDEPENDENT ACCOUNT
# The sampled loop by its images: one sample a period sets a rectangular current pulse, and the
# ring's phase is read at the next sample, so L(z) is the sum of the continuous gain over every
# image of the frequency, divided by the period.
def image_gain(frequency, p, images=4000):
    period = p["t_ref_s"]
    k = np.arange(-images, images + 1)
    s = 2j * np.pi * (frequency + k / period)
    start, width = p["start_s"], p["pulse_s"]
    pulse = (np.exp(-s * start) - np.exp(-s * (start + width))) / s
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) + s * s * r * c1 * c2)
    detector = p["slope_v_per_s"] / (2 * np.pi * p["f_out_hz"])
    ring = 2 * np.pi * p["kvco_hz_per_v"] / s
    return np.sum(detector * p["gm_s"] * pulse * impedance * ring) / period


def crossing(gain, low=1e5, high=1e8):
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + np.degrees(np.angle(gain(low)))


def continuous_gain(frequency, p):
    s = 2j * np.pi * frequency
    r, c1, c2 = p["r_ohm"], p["c1_f"], p["c2_f"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) + s * s * r * c1 * c2)
    detector = p["slope_v_per_s"] / (2 * np.pi * p["f_out_hz"])
    pump = p["gm_s"] * p["pulse_s"] / p["t_ref_s"]
    return detector * pump * impedance * 2 * np.pi * p["kvco_hz_per_v"] / s * np.exp(-s * p["delay_s"])


def test_printed_numbers_give_the_printed_margin():
    done, figures = run("--fit", str(CASES / "fit_known.json"))
    assert done.returncode == 0, done.stderr
    assert "model fitted to schematic block runs" in done.stdout
    bandwidth, margin = crossing(lambda f: image_gain(f, figures))
    assert figures["pm_deg"] == pytest.approx(margin, abs=2.0)
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.05)
    bandwidth, margin = crossing(lambda f: continuous_gain(f, figures))
    assert figures["pm_continuous_deg"] == pytest.approx(margin, abs=2.0)
    assert figures["bw_continuous_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.05)
    # the delay is the pulse's centre after the sample, with no hold term
    assert figures["delay_s"] == pytest.approx(60e-12 + 159e-12 / 2)


def test_known_fit_figures():
    done, figures = run("--fit", str(CASES / "fit_known.json"))
    assert done.returncode == 0, done.stderr
    # the known fit is the typical corner's gains of benches/loop_margin.py, near 12 MHz
    assert 11.0 < figures["bw_mhz"] < 13.5
    assert figures["pm_continuous_deg"] - 6 < figures["pm_deg"] < figures["pm_continuous_deg"]
    assert figures["kvco_hz_per_v"] == 1.72e9
    assert figures["pulse_s"] == 159e-12


def test_twice_the_gain_moves_the_bandwidth(tmp_path):
    fit = json.loads((CASES / "fit_known.json").read_text())
    fit["pump"]["gm"] *= 2
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    _, base = run("--fit", str(CASES / "fit_known.json"))
    done, doubled = run("--fit", str(path))
    assert done.returncode == 0, done.stderr
    assert doubled["bw_mhz"] > 1.4 * base["bw_mhz"]


@pytest.mark.parametrize("edit", ["missing", "garbled", "key"])
def test_broken_fit_fails(tmp_path, edit):
    path = tmp_path / "fit.json"
    if edit == "garbled":
        path.write_text('{"corner": "tt", ')
    elif edit == "key":
        fit = json.loads((CASES / "fit_known.json").read_text())
        del fit["sampler"]["slope"]
        path.write_text(json.dumps(fit))
    done, figures = run("--fit", str(path))
    assert done.returncode != 0
    assert "pm_deg" not in figures


def test_outside_signoff_fails():
    done, figures = run()
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr


def test_every_code_is_printed_from_the_same_fit():
    done, figures = run("--fit", str(CASES / "fit_known.json"))
    assert done.returncode == 0, done.stderr
    assert figures["bw_code2_mhz"] == figures["bw_mhz"]
    assert figures["pm_code2_deg"] == figures["pm_deg"]
    assert figures["bw_code0_mhz"] < figures["bw_code2_mhz"] < figures["bw_code7_mhz"]


def test_cost_lines_by_step():
    bench = bench_module()
    lines = bench.cost_lines({"search": {"cpu_s": 120.04, "wall_s": 130.0, "runs": 7}},
                             {"kicks": {"cpu_s": 60.0, "wall_s": 61.0}}, 600.4, 700.6)
    assert lines == ["cpu_s_fit_search = 120.0", "wall_s_fit_search = 130.0", "cpu_s_budget_kicks = 60.0",
                     "wall_s_budget_kicks = 61.0", "cpu_s = 600", "wall_s = 701"]


@pytest.mark.parametrize("value, good", [("1", True), ("3", True), ("0", False), ("two", False), ("-1", False)])
def test_processes_from_the_environment(monkeypatch, value, good):
    bench = bench_module()
    monkeypatch.setenv("BOXELDER_PROCESSES", value)
    if good:
        assert bench.processes() == int(value)
    else:
        with pytest.raises(ValueError):
            bench.processes()


def test_loop_gain_and_saved_fit_exclude_each_other():
    done, figures = run("--fit", str(CASES / "fit_known.json"), "--loop-gain")
    assert done.returncode != 0
    assert not figures


def test_loop_gain_outside_signoff_fails():
    done, figures = run("--loop-gain")
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr
    assert "pm_deg" not in figures


# JITTER BUDGET THAT STOPS
def test_stopped_budget_leaves_rj_unprinted_and_says_why(monkeypatch, tmp_path):
    bench = bench_module()

    def stop(env, fit, folder):
        raise bench.budget.BudgetRunError("twice the kick charge departs 11.0% from twice the phase step")

    monkeypatch.setattr(bench.budget, "estimate", stop)
    lines, steps = bench.jitter_lines({}, {}, tmp_path)
    assert steps == {}
    assert not any(line.startswith("rj_ps") for line in lines)
    assert lines == ["jitter budget stopped, rj_ps not measured: twice the kick charge departs 11.0% "
                     "from twice the phase step"]


def test_budget_figures_pass_through(monkeypatch, tmp_path):
    bench = bench_module()
    result = {"steps": {"kicks": {"cpu_s": 1.0}}}
    monkeypatch.setattr(bench.budget, "estimate", lambda env, fit, folder: result)
    monkeypatch.setattr(bench.budget, "lines", lambda found: ["rj_ps = 17.821", "rj_ring_pct = 96.0"])
    monkeypatch.setattr(bench.budget, "notes", lambda found: [])
    lines, steps = bench.jitter_lines({}, {}, tmp_path)
    assert lines == ["rj_ps = 17.821", "rj_ring_pct = 96.0"]
    assert steps == result["steps"]


def test_other_budget_errors_still_stop_the_bench(monkeypatch, tmp_path):
    bench = bench_module()
    monkeypatch.setattr(bench.budget, "estimate", lambda env, fit, folder: (_ for _ in ()).throw(ValueError("bad fit")))
    with pytest.raises(ValueError, match="bad fit"):
        bench.jitter_lines({}, {}, tmp_path)


# COMMITTED FIT
def committed_fixture():
    return json.loads((ROOT / "model" / "fits" / "tt.json").read_text())


def test_fit_differences_none_on_a_copy_but_cost_and_origin():
    bench = bench_module()
    fresh, committed = committed_fixture(), committed_fixture()
    fresh["cost"] = {"cpu_s": 1.0, "wall_s": 2.0}
    fresh["generated_by"] = "another run"
    assert bench.fit_differences(fresh, committed) == []


def test_fit_differences_name_a_moved_value_in_either_order():
    bench = bench_module()
    fresh, committed = committed_fixture(), committed_fixture()
    fresh["pump"]["gm"] = committed["pump"]["gm"] * 1.001
    for pair in ((fresh, committed), (committed, fresh)):
        lines = bench.fit_differences(*pair)
        assert len(lines) == 1 and lines[0].startswith("fit.pump.gm ")
    fresh["pump"]["gm"] = committed["pump"]["gm"] * (1 + 1e-9)
    assert bench.fit_differences(fresh, committed) == []


def test_fit_differences_catch_a_sign_a_list_and_a_missing_key():
    bench = bench_module()
    fresh, committed = committed_fixture(), committed_fixture()
    fresh["filter"]["leak"] = -committed["filter"]["leak"]
    fresh["ring"]["tuning"] = committed["ring"]["tuning"][:-1]
    del fresh["fll"]
    lines = bench.fit_differences(fresh, committed)
    assert any(line.startswith("fit.filter.leak ") for line in lines)
    assert any(line.startswith("fit.ring.tuning has") for line in lines)
    assert any(line.startswith("fit.fll is in only one") for line in lines)
    assert len(lines) == 3


def test_committed_differences_fail_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    bench = bench_module()
    fit = committed_fixture()
    monkeypatch.setattr(bench, "COMMITTED_FITS", tmp_path)
    with pytest.raises(bench.FitError):
        bench.committed_differences(fit)
    (tmp_path / "tt.json").write_text("{ not json")
    with pytest.raises(bench.FitError):
        bench.committed_differences(fit)
    (tmp_path / "tt.json").write_text(json.dumps(committed_fixture()))
    assert bench.committed_differences(fit) == []
