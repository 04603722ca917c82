import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import loop_gain

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "loop_margin.py"


def known_fit():
    return json.loads((CASES / "fit_known.json").read_text())


def run(*arguments, corner=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if corner:
        env["SIGNOFF_CORNER"] = corner
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


# KNOWN ANSWER
# Well above the zero and below the C2 pole the loop is slope / (2 pi f_out) * gm pulse / T_ref * R
# * Kvco / f, so it crosses unity at that product. The zero at 1.83 MHz lifts it by about 1%.
def test_crossing_of_the_known_fit():
    fit = known_fit()
    p = loop_gain.numbers(fit)
    product = p["slope"] / (2 * np.pi * p["f_out"]) * p["gm"] * p["pulse"] / p["t_ref"] * p["r"] * p["kvco"]
    assert product == pytest.approx(12.49e6, rel=1e-3)
    bandwidth, _ = loop_gain.margin(p)
    assert bandwidth == pytest.approx(product, rel=0.04)
    sampled, margin = loop_gain.discrete_margin(p)
    assert sampled == pytest.approx(product, rel=0.06)
    assert 55 < margin < 80


def test_every_code_takes_its_own_pulse():
    fit = known_fit()
    margins = loop_gain.code_margins(fit)
    assert len(margins) == 8
    assert margins[fit["pump"]["code"]] == loop_gain.discrete_margin(loop_gain.numbers(fit))
    bandwidths = [bandwidth for bandwidth, _ in margins]
    assert all(b > a for a, b in zip(bandwidths, bandwidths[1:]))
    # pulses of 115 and 215 ps about the default 159 ps move the crossing almost in proportion
    assert bandwidths[1] / bandwidths[2] == pytest.approx(115 / 159, rel=0.06)
    assert bandwidths[3] / bandwidths[2] == pytest.approx(215 / 159, rel=0.06)


def test_the_held_slope_sets_the_gain():
    fit = known_fit()
    base, _ = loop_gain.discrete_margin(loop_gain.numbers(fit))
    fit["sampler"]["slope"] *= 0.7
    lower, _ = loop_gain.discrete_margin(loop_gain.numbers(fit))
    assert lower / base == pytest.approx(0.7, rel=0.05)


@pytest.mark.parametrize("code", [-1, 8, 2.0, True])
def test_code_outside_the_fit_fails(code):
    with pytest.raises(ValueError):
        loop_gain.numbers(known_fit(), code=code)


# LOOP_MARGIN, A CALLER ON A SAVED FIT
def test_loop_margin_prints_the_model_figures():
    done, figures = run(str(CASES / "fit_known.json"))
    assert done.returncode == 0, done.stderr
    bandwidth, margin = loop_gain.discrete_margin(loop_gain.numbers(known_fit()))
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, abs=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["bw_code2_mhz"] == figures["bw_mhz"]
    assert figures["bw_code1_mhz"] < figures["bw_code2_mhz"] < figures["bw_code3_mhz"]


def test_loop_margin_reads_the_corner_fit():
    done, figures = run(corner="tt")
    assert done.returncode == 0, done.stderr
    assert "model/fits/tt.json" in done.stderr


@pytest.mark.parametrize("edit", ["missing", "garbled", "key"])
def test_loop_margin_broken_fit_fails(tmp_path, edit):
    path = tmp_path / "fit.json"
    if edit == "garbled":
        path.write_text('{"corner": "tt", ')
    elif edit == "key":
        fit = known_fit()
        del fit["pump"]["gm"]
        path.write_text(json.dumps(fit))
    done, figures = run(str(path))
    assert done.returncode != 0
    assert "bw_mhz" not in figures


def test_loop_margin_needs_a_fit_or_a_corner():
    done, figures = run()
    assert done.returncode != 0
    assert not figures


def test_partial_fit_serves_the_loop_gain_alone():
    from model.params import FitError, check
    full = known_fit()
    partial = {"corner": "tt", "f_ref": full["f_ref"], "n": full["n"],
               "ring": {key: full["ring"][key] for key in ("band_used", "vctrl", "kvco", "kvco_max", "amplitude")},
               "sampler": {key: full["sampler"][key] for key in ("slope", "null", "delay")},
               "pump": {key: full["pump"][key] for key in ("gm", "code", "pulse", "start")},
               "filter": {key: full["filter"][key] for key in ("r", "c1", "c2")}}
    assert loop_gain.numbers(partial) == loop_gain.numbers(full)
    with pytest.raises(FitError):
        check(partial)
