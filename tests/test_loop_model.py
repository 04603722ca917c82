import copy
import json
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


# COMMITTED FIT
CURVE = [(0.3, 3.962e9), (0.35, 4.048e9)]
POINT = {"sample_delay": 20.1e-12, "divider_delay": 108.4e-12, "wave": {"amplitude": 0.2390}}


def committed_env(tmp_path, corner="tt"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT_FOLDER / "analog" / "loop_filter.sp").read_text())
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_R_SPREAD": "1",
            "SIGNOFF_C_SPREAD": "1", "SIGNOFF_WIRE": "1", "SIGNOFF_NETLIST": str(netlist)}


def committed(tmp_path, change=None, **given):
    fit = copy.deepcopy(load(FIT))
    if change:
        change(fit)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(fit))
    settings = {"env": committed_env(tmp_path), "n": 16, "band": 12, "ring_vctrl": 0.322093, "curve": CURVE,
                "point": POINT} | given
    return loop.committed_fit(**settings, path=path)


def test_committed_fit_that_matches_the_runs_loads(tmp_path):
    assert committed(tmp_path)["ring"]["band_used"] == 12


@pytest.mark.parametrize("given, match", [
    ({"band": 11}, "band 12, the search's 11"),
    ({"ring_vctrl": 0.3222}, "vctrl 0.322093 V"),
    ({"ring_vctrl": 0.3219}, "vctrl 0.322093 V"),
    ({"curve": [(0.3, 3.962e9), (0.35, 4.0481e9)]}, "at 0.350000 V, the search's 4.048100 GHz"),
    ({"curve": [(0.3, 3.962e9), (0.35, 4.0479e9)]}, "at 0.350000 V, the search's 4.047900 GHz"),
    ({"curve": [(0.31, 3.98e9)]}, "no point at 0.310000 V"),
    ({"point": POINT | {"sample_delay": 20.6e-12}}, "sampler delay 20.00 ps, the preset run's 20.60 ps"),
    ({"point": POINT | {"sample_delay": 19.4e-12}}, "sampler delay 20.00 ps, the preset run's 19.40 ps"),
    ({"point": POINT | {"divider_delay": 109.2e-12}}, "divider delay 108.00 ps"),
    ({"point": POINT | {"divider_delay": 106.8e-12}}, "divider delay 108.00 ps"),
    ({"point": POINT | {"wave": {"amplitude": 0.2420}}}, "ring amplitude 238.7 mV, the preset run's 242.0 mV"),
    ({"point": POINT | {"wave": {"amplitude": 0.2350}}}, "ring amplitude 238.7 mV, the preset run's 235.0 mV"),
    ({"n": 17}, "N 16 and pulse code 2, the bench's 17"),
])
def test_committed_fit_off_the_runs_fails(tmp_path, given, match):
    with pytest.raises(loop.BenchError, match=match.replace("(", r"\(").replace(".", r"\.")):
        committed(tmp_path, **given)


@pytest.mark.parametrize("change, match", [
    (lambda fit: fit["filter"].update(r=9.0e3), "filter r 9000, the netlist's 8700"),
    (lambda fit: fit["filter"].update(c1=5e-12), "filter c1 5e-12"),
    (lambda fit: fit.update(corner="ss"), "corner ss"),
    (lambda fit: fit.update(temp=125.0), "temp 125, the corner's 25"),
])
def test_committed_fit_of_another_design_or_corner_fails(tmp_path, change, match):
    with pytest.raises(loop.BenchError, match=match):
        committed(tmp_path, change)


def test_missing_or_garbled_committed_fit_fails(tmp_path):
    env = committed_env(tmp_path)
    with pytest.raises(loop.BenchError, match="does not load"):
        loop.committed_fit(env, 16, 12, 0.322093, CURVE, POINT, path=tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt"}')
    with pytest.raises(loop.BenchError, match="does not load"):
        loop.committed_fit(env, 16, 12, 0.322093, CURVE, POINT, path=garbled)


def test_every_mismatch_is_named(tmp_path):
    with pytest.raises(loop.BenchError) as error:
        committed(tmp_path, band=11, point=POINT | {"sample_delay": 25e-12})
    assert "band 12" in str(error.value) and "sampler delay" in str(error.value)


def test_committed_fits_hold_the_bench_corners():
    for corner in ("tt", "ss", "ff"):
        fit = load(ROOT_FOLDER / "model" / "fits" / f"{corner}.json")
        assert fit["corner"] == corner and fit["n"] == 16 and fit["pump"]["code"] == loop.PULSE_CODE
