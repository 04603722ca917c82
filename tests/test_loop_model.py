import copy
import sys

import numpy as np
import pytest

from signals import ROOT_FOLDER

sys.path.insert(0, str(ROOT_FOLDER / "benches"))
import loop  # noqa: E402
from model.params import load  # noqa: E402

FIT = ROOT_FOLDER / "tests" / "cases" / "fit_tt.json"


def transistor_errors(first=18.3, cycles=41):
    return first * 0.85 ** np.arange(cycles) + 1.0


@pytest.mark.parametrize("first", [18.3, 7.5])
def test_model_step_starts_on_the_transistor_runs_first_error(first, tmp_path):
    errors = transistor_errors(first)
    model = loop.model_step(load(FIT), errors, 10e-12, tmp_path / "step")
    assert model["errors_ps"].size == errors.size
    assert model["errors_ps"][0] == pytest.approx(errors[0], abs=0.1)
    # the step settles toward the lock point: a late first sample must come earlier
    assert model["errors_ps"][10] < model["errors_ps"][0] - 2
    assert model["cpu"] > 0


def test_model_step_on_a_wrong_sign_fit_fails(tmp_path):
    fit = copy.deepcopy(load(FIT))
    fit["pump"]["transfer"] = [[held, -charge] for held, charge in fit["pump"]["transfer"]]
    with pytest.raises(loop.BenchError, match="step run failed"):
        loop.model_step(fit, transistor_errors(), 10e-12, tmp_path / "step")


def test_comparison_rows_give_both_shares():
    transistor = 20.0 * 0.5 ** np.arange(40) + 1.0
    model = 10.0 * 0.5 ** np.arange(40) - 2.0
    rows = loop.comparison_rows(transistor, model, 40)
    assert rows[0].split() == ["cycle", "transistor_ps", "model_ps", "transistor_share", "model_share"]
    assert len(rows) == 41
    assert rows[1].split() == ["0", "21.00", "8.00", "1.000", "1.000"]
    assert rows[2].split() == ["1", "11.00", "3.00", "0.500", "0.500"]


def test_model_runs_in_a_relative_folder(tmp_path, monkeypatch):
    from model.run import run
    monkeypatch.chdir(tmp_path)
    result = run(FIT, loop.STEP_TESTBENCH, "relative", {"cycles": 3})
    assert len(result["cycle"]) == 3


# FIT PROCESS
class FakeSearch:
    points = {(8, 0.35): 4.05e9, (8, 0.322068): 4.0002e9}


POINT = {"frequency": 4.0002e9, "sample_delay": 28.2e-12, "divider_delay": 113.2e-12, "wave": {"amplitude": 0.249}}


def fake_fit(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_fit.py"
    script.write_text(body)
    monkeypatch.setattr(loop, "FIT_SCRIPT", script)
    return loop.start_fit({"SIGNOFF_DIR": str(tmp_path)}, 16, FakeSearch(), 8, 0.322068, POINT)


def test_fit_process_takes_the_preset_and_its_slots(tmp_path, monkeypatch):
    body = ("import json, os, shutil, sys\n"
            "folder = os.environ['SIGNOFF_DIR']\n"
            "preset = json.load(open(sys.argv[sys.argv.index('--preset') + 1]))\n"
            "assert preset['band'] == 8 and sys.argv[sys.argv.index('--processes') + 1] == '1'\n"
            f"shutil.copy('{FIT}', os.path.join(folder, 'fit.json'))\n")
    job = fake_fit(tmp_path, monkeypatch, body)
    assert job["slots"] == loop.PROCESSES - loop.LOOP_PROCESSES == 1
    fit, cpu, wall = loop.finish_fit(job)
    assert fit["corner"] == load(FIT)["corner"]
    assert cpu > 0
    assert wall == load(FIT)["cost"]["wall_s"]
    loop.stop_fit(job)


def test_failed_or_stopped_fit_process_fails(tmp_path, monkeypatch):
    job = fake_fit(tmp_path, monkeypatch, "import sys\nsys.exit(1)\n")
    with pytest.raises(loop.BenchError, match="fit failed"):
        loop.finish_fit(job)
    job = fake_fit(tmp_path, monkeypatch, "import time\ntime.sleep(30)\n")
    loop.stop_fit(job)
    assert job["process"].returncode is not None


@pytest.mark.parametrize("processes, slots", [(4, (2, True)), (3, (1, True)), (2, (1, False))])
def test_fit_slots_beside_or_after_the_settling_run(processes, slots, monkeypatch):
    monkeypatch.setattr(loop, "PROCESSES", processes)
    assert loop.fit_slots() == slots


def test_no_slot_left_for_the_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "PROCESSES", 1)
    with pytest.raises(loop.BenchError, match="no ngspice slot"):
        loop.start_fit({"SIGNOFF_DIR": str(tmp_path)}, 16, FakeSearch(), 8, 0.322068, POINT)
