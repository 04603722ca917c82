import copy
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import run as model_run
from model.run import ModelError

CASES = Path(__file__).resolve().parent / "cases"
STEP_TB = model_run.MODEL / "tb" / "step_tb.sv"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


def hand_fit():
    return json.loads((CASES / "fit_tt.json").read_text())


# OUTPUT PARSE
GOOD = """setting step=2.0e-11 cycles=2
cycle index=0 time=1.0e-08 error=2.0e-11
cycle index=1 time=1.4e-08 error=1.5e-11
summary cycles=2 failures=0
model/tb/step_tb.sv:88: $finish called at 14000000 (1fs)
"""


def test_parse_reads_settings_cycles_and_summary():
    result = model_run.parse(GOOD)
    assert result["setting"] == {"step": 2e-11, "cycles": 2}
    assert [record["error"] for record in result["cycle"]] == [2e-11, 1.5e-11]
    assert result["summary"]["failures"] == 0


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("summary cycles=2 failures=0\n", ""), "no summary"),
    (GOOD.replace("model/tb/step_tb.sv:88: $finish called at 14000000 (1fs)\n", ""), "did not reach"),
    (GOOD + "cycle index=2 time=1.8e-08 error=1.0e-11\n", "after \\$finish"),
    (GOOD.replace("error=1.5e-11", "error=fast"), "unparsed value"),
    (GOOD.replace("error=1.5e-11", "error=nan"), "non-finite"),
    (GOOD.replace("cycle index=1", "cycle  index=1 extra"), "unparsed line"),
    (GOOD.replace("cycle index=1", "cycles index=1"), "unparsed line"),
    (GOOD.replace("index=1", "index=2"), "numbered"),
    (GOOD.replace("failures=0", "failures=1"), "counts 1 failures"),
    ("limit name=cycle_limit cycles=20\n" + GOOD, "limit of 20 reference cycles"),
])
def test_parse_refuses_a_garbled_or_unfinished_run(text, message):
    with pytest.raises(ModelError, match=message):
        model_run.parse(text)


# LOOP SIGN
def test_check_loop_takes_the_test_fit():
    model_run.check_loop(hand_fit())


def test_check_loop_refuses_a_pump_that_raises_vctrl_on_an_early_ring():
    fit = hand_fit()
    fit["pump"]["transfer"] = [[held, -charge] for held, charge in fit["pump"]["transfer"]]
    with pytest.raises(ModelError, match="pump.transfer does not fall"):
        model_run.check_loop(fit)


def test_check_loop_refuses_a_falling_sampler_curve():
    fit = hand_fit()
    fit["sampler"]["transfer"] = [[error, -held] for error, held in fit["sampler"]["transfer"]]
    with pytest.raises(ModelError, match="sampler.transfer does not rise"):
        model_run.check_loop(fit)


# STEP RESPONSE
def first_correction(fit, step):
    """Error change from the first pumped sample to the next, from the fit's own curves.

    The pulse's charge lands on C2 and relaxes into C1 with tau = R C1 C2 / (C1 + C2); the ring
    integrates Kvco times that voltage until the next sample.
    """
    period = 1 / fit["f_ref"]
    f_out = fit["n"] * fit["f_ref"]
    errors, helds = zip(*fit["sampler"]["transfer"])
    levels, charges = zip(*fit["pump"]["transfer"])
    charge = np.interp(np.interp(step, errors, helds), levels, charges)
    volts, hertz = zip(*fit["ring"]["tuning"])
    vctrl = fit["ring"]["vctrl"]
    kvco = (np.interp(vctrl + 1e-3, volts, hertz) - np.interp(vctrl - 1e-3, volts, hertz)) / 2e-3
    loop = fit["filter"]
    c = loop["c1"] + loop["c2"]
    tau = loop["r"] * loop["c1"] * loop["c2"] / c
    pump = fit["pump"]
    span = period - pump["start"] - 0.5 * pump["pulse"][pump["code"]]
    area = charge / c * span + charge * loop["c1"] / (loop["c2"] * c) * tau * (1 - np.exp(-span / tau))
    return kvco * area / f_out


@needs_icarus
@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_step_response_of_the_test_fit(tmp_path, step):
    fit = hand_fit()
    result = model_run.run(fit, STEP_TB, tmp_path, {"step": step, "cycles": 48})
    errors = np.array([record["error"] for record in result["cycle"]])
    vctrl = np.array([record["vctrl"] for record in result["cycle"]])
    assert result["summary"]["failures"] == 0
    assert len(errors) == 48
    assert errors[0] == pytest.approx(step, abs=0.1e-12)

    # an early ring (positive error) must lower vctrl, a late one raise it
    assert np.sign(vctrl[1] - vctrl[0]) == -np.sign(step)

    # the first correction against the filter's and ring's own numbers
    assert errors[1] - errors[0] == pytest.approx(first_correction(fit, step), rel=0.1)

    # settled on the sampler's null, with lock declared
    assert abs(errors[-1] - fit["sampler"]["null"]) < 1e-12
    assert result["cycle"][-1]["locked"] == 1


@needs_icarus
def test_a_run_past_its_cycle_limit_fails(tmp_path):
    with pytest.raises(ModelError, match="limit of 20 reference cycles"):
        model_run.run(hand_fit(), STEP_TB, tmp_path, {"cycle_limit": 20})


@needs_icarus
def test_a_missing_testbench_fails(tmp_path):
    with pytest.raises(ModelError, match="no testbench"):
        model_run.run(hand_fit(), tmp_path / "absent_tb.sv", tmp_path)


def test_a_fit_with_a_missing_key_fails(tmp_path):
    fit = copy.deepcopy(hand_fit())
    del fit["filter"]["leak"]
    from model.params import FitError
    with pytest.raises(FitError, match="leak"):
        model_run.run(fit, STEP_TB, tmp_path)
