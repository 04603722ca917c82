import subprocess
import sys

import pytest

from measure import loop_figures
from signals import ROOT_FOLDER, write_loop_table

COLUMNS = ["--ref", "v(ref)", "--clock", "v(ck0)", "--ring-p", "v(ph0p)", "--ring-n", "v(ph0n)",
           "--vctrl", "v(vctrl)", "--supply", "i(vdd)"]
OPTIONS = ["--n", "16", "--f-ref", "250e6", "--kvco", "1.2e9", "--vdd", "0.7"] + COLUMNS


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return str(write_loop_table(tmp_path_factory.mktemp("loop") / "loop.txt"))


def run(capsys, argv):
    status = loop_figures.main(argv)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_known_loop(table, capsys):
    status, figures, _ = run(capsys, [table] + OPTIONS)
    assert status == 0
    assert list(figures) == ["lock_err_ps", "count_err", "spur_dbc", "edge_spur_dbc", "power_mw"]
    assert figures["lock_err_ps"] == pytest.approx(1.70, abs=0.005)
    assert figures["count_err"] == 0
    assert figures["spur_dbc"] == pytest.approx(-38.42, abs=0.02)
    assert figures["edge_spur_dbc"] == pytest.approx(-42.45, abs=0.05)
    assert figures["power_mw"] == pytest.approx(8.40, abs=0.002)


def test_options_reach_the_figures(table, capsys):
    _, figures, _ = run(capsys, [table] + OPTIONS + ["--slope", "falling"])
    assert figures["lock_err_ps"] == pytest.approx(125.0 - 1.70, abs=0.02)

    _, figures, _ = run(capsys, [table] + OPTIONS + ["--sample-clock", "v(xcore.sclk)"])
    assert figures["lock_err_ps"] == pytest.approx(30.0 + 1.70, abs=0.005)

    _, figures, _ = run(capsys, [table] + OPTIONS + ["--n", "15", "--kvco", "2.4e9"])
    assert figures["count_err"] == 1
    assert figures["spur_dbc"] == pytest.approx(-38.42 + 6.02, abs=0.02)

    _, figures, _ = run(capsys, [table] + OPTIONS + ["--vdd", "0.735"])
    assert figures["power_mw"] == pytest.approx(8.82, abs=0.002)


def test_start_up_counts_only_with_more_cycles(table, capsys):
    _, figures, _ = run(capsys, [table] + OPTIONS + ["--cycles", "23"])
    assert figures["lock_err_ps"] == pytest.approx(37.32, abs=0.01)
    assert figures["power_mw"] > 8.9


def test_command_line(table):
    done = subprocess.run([sys.executable, "-m", "measure.loop_figures", table] + OPTIONS,
                          cwd=ROOT_FOLDER, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "count_err = 0\n" in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run(
        [sys.executable, "-m", "measure.loop_figures", str(tmp_path / "absent.txt")] + OPTIONS,
        cwd=ROOT_FOLDER, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot read table" in done.stderr
    assert done.stdout == ""


def test_missing_column_fails(table, capsys):
    status, figures, error = run(capsys, [table] + OPTIONS + ["--vctrl", "v(xfilter.vctrl)"])
    assert status != 0 and not figures
    assert "no column 'v(xfilter.vctrl)'" in error


def test_garbled_row_fails(table, tmp_path, capsys):
    lines = open(table).read().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    status, figures, error = run(capsys, [str(garbled)] + OPTIONS)
    assert status != 0 and not figures
    assert "line 5001 has non-numeric field" in error


def test_short_run_fails(tmp_path, capsys):
    short = str(write_loop_table(tmp_path / "short.txt", cycles=12))
    status, figures, error = run(capsys, [short] + OPTIONS)
    assert status != 0 and not figures
    assert "11 whole reference cycles, 20 needed" in error


def test_missing_option_fails(table):
    with pytest.raises(SystemExit) as stop:
        loop_figures.main([table] + OPTIONS[2:])
    assert stop.value.code != 0


def test_held_sides_go_together(table, capsys):
    status, figures, error = run(capsys, [table] + OPTIONS + ["--held-p", "v(ph0p)"])
    assert status != 0 and not figures
    assert "--held-p and --held-n go together" in error


def test_held_value_reaches_the_lock_figure(table, capsys):
    # The ring itself read 50 ps after each sample stands in for a held value: that point lies
    # 50 ps on along the slope, so the error grows by exactly that.
    _, figures, _ = run(capsys, [table] + OPTIONS + ["--held-p", "v(ph0p)", "--held-n", "v(ph0n)"])
    assert figures["lock_err_ps"] == pytest.approx(50.0 + 1.70, abs=0.3)
