import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent / "cases" / "bhv_divider.sp"
PERIOD_PS = 250.0
RATIO = 16
CASES = 5   # releases 3 ps before, 3 ps after, 60 ps either side of a clk rising edge, and after its fall

# TRANSISTOR DIVIDER AT TT
# benches/divider.sp on commit 20b2a84, N = 16 at 4 GHz, from the releasing reference edge
TRANSISTOR = {"first_ps": 233.7, "grid_ps": 4095.1, "clk_to_div_ps": 71.4}

LINE = re.compile(r"^case( [a-z_]+=\S+)+$")


class DeckError(Exception):
    pass


def parse(text):
    """Case figures, failed measures and cases run of the deck's output; anything missing fails."""
    cases, totals = [], {}
    for line in text.splitlines():
        if line.startswith("case "):
            if not LINE.match(line):
                raise DeckError(f"unparsed case line: {line!r}")
            record = {}
            for pair in line.split()[1:]:
                key, _, value = pair.partition("=")
                try:
                    record[key] = float(value)
                except ValueError:
                    raise DeckError(f"unparsed value in {line!r}") from None
            cases.append(record)
        for key in ("failed_measures", "cases_run"):
            if line.startswith(f"{key} = "):
                try:
                    totals[key] = int(line.split("=")[1])
                except ValueError:
                    raise DeckError(f"unparsed {key}: {line!r}") from None
    if set(totals) != {"failed_measures", "cases_run"}:
        raise DeckError("the deck did not reach its end")
    if totals["failed_measures"]:
        raise DeckError(f"{totals['failed_measures']} cases had a failed measure")
    if len(cases) != totals["cases_run"]:
        raise DeckError(f"{len(cases)} case lines for {totals['cases_run']} cases run")
    return cases


def run_deck(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DeckError("ngspice is not installed or not on PATH")
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return parse(result.stdout)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    found = run_deck(tmp_path_factory.mktemp("bhv_divider"))
    assert len(found) == CASES
    for index, case in enumerate(found):
        against = ", transistor {first_ps} and {grid_ps} ps".format(**TRANSISTOR) if index < 4 else ""
        print(f"release {case['release_after_clk_ps']:+.1f} ps from the clk edge at {case['clk_ps']:.1f} ps: "
              f"first div edge {case['first_ps']:.1f} ps ({case['first_periods']:.3f} periods), grid edge "
              f"{case['grid_ps']:.1f} ps ({case['grid_periods']:.3f} periods){against}, "
              f"clk to div {case['clk_to_div_ps']:.1f} ps")
    return found


# RESTART RULE
def test_release_either_side_of_a_rising_edge_keeps_the_transistor_grid(cases):
    near = cases[:4]
    for case in near:
        assert case["grid_ps"] == pytest.approx(TRANSISTOR["grid_ps"], abs=1.0)
        assert case["grid_clk_periods"] == RATIO
    assert max(case["grid_ps"] for case in near) - min(case["grid_ps"] for case in near) < 0.1


def test_release_after_the_falling_edge_counts_the_next_rising_edge(cases):
    assert cases[4]["grid_ps"] == pytest.approx(TRANSISTOR["grid_ps"] + PERIOD_PS, abs=1.0)


def test_grid_spacing_is_n_periods(cases):
    for case in cases:
        assert case["spacing_periods"] == pytest.approx(RATIO, abs=0.005)
        assert case["clk_to_div_ps"] == pytest.approx(TRANSISTOR["clk_to_div_ps"], abs=0.5)


def test_first_edge_follows_the_falling_edge(cases):
    # half a period and the grid delay after the clk edge, plus the model's clock inverter (5 ps)
    for case in cases:
        after = case["first_ps"] - case["clk_ps"]
        assert after == pytest.approx(PERIOD_PS / 2 + case["clk_to_div_ps"] + 5.0, abs=1.0)
    # The transistor's longer release path puts its first edge 8.8 to 20.1 ps later after the falling
    # edge than a grid edge after a rising one, so the model is early here by about 8.6 ps.
    assert 0.0 < TRANSISTOR["first_ps"] - cases[0]["first_ps"] < 15.0


# BAD OUTPUT
GOOD = ("case release_after_clk_ps=-1.9 clk_ps=23.6 first_ps=225.0 grid_ps=4095.0\n"
        "failed_measures = 0\ncases_run = 1\n")


def test_parse_reads_a_case():
    assert parse(GOOD)[0]["grid_ps"] == 4095.0


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("grid_ps=4095.0", "grid_ps=late"), "unparsed value"),
    (GOOD.replace("grid_ps=4095.0", "grid_ps 4095.0"), "unparsed case line"),
    (GOOD.replace("failed_measures = 0", "failed_measures = 1"), "failed measure"),
    (GOOD.replace("cases_run = 1\n", ""), "did not reach its end"),
    (GOOD.replace("cases_run = 1", "cases_run = 2"), "2 cases run"),
    ("", "did not reach its end"),
])
def test_parse_refuses_garbled_or_missing_output(text, message):
    with pytest.raises(DeckError, match=message):
        parse(text)
