import struct
import subprocess
import sys

import pytest

from measure import plot_lock
from signals import ROOT_FOLDER, write_loop_table

OPTIONS = ["--title", "loop tt N=16", "--vdd", "0.7", "--ref", "v(ref)", "--ring-p", "v(ph0p)",
           "--ring-n", "v(ph0n)", "--vctrl", "v(vctrl)"]


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return str(write_loop_table(tmp_path_factory.mktemp("plot") / "loop.txt", cycles=22))


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot(table, tmp_path):
    out = tmp_path / "lock_tt.png"
    done = subprocess.run(
        [sys.executable, "-m", "measure.plot_lock", table, "--out", str(out)] + OPTIONS,
        cwd=ROOT_FOLDER, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (800, 500)


def test_missing_column_fails(table, tmp_path, capsys):
    out = tmp_path / "lock.png"
    status = plot_lock.main([table, "--out", str(out)] + OPTIONS + ["--ring-n", "v(ph2n)"])
    assert status != 0
    assert "no column 'v(ph2n)'" in capsys.readouterr().err
    assert not out.exists()


def test_missing_table_fails(tmp_path, capsys):
    out = tmp_path / "lock.png"
    status = plot_lock.main([str(tmp_path / "absent.txt"), "--out", str(out)] + OPTIONS)
    assert status != 0
    assert "cannot read table" in capsys.readouterr().err
    assert not out.exists()


def test_missing_title_fails(table, tmp_path):
    with pytest.raises(SystemExit) as stop:
        plot_lock.main([table, "--out", str(tmp_path / "lock.png")] + OPTIONS[2:])
    assert stop.value.code != 0


def test_held_sides_go_together(table, tmp_path):
    status = plot_lock.main([table, "--out", str(tmp_path / "held.png"), "--held-p", "v(ph0p)"] + OPTIONS)
    assert status != 0
    assert not (tmp_path / "held.png").exists()


def test_start_drops_the_early_rows(table, tmp_path):
    out = tmp_path / "late.png"
    assert plot_lock.main([table, "--out", str(out), "--start", "40e-9"] + OPTIONS) == 0
    assert png_size(out) == (800, 500)


def test_start_past_the_run_fails(table, tmp_path, capsys):
    out = tmp_path / "none.png"
    assert plot_lock.main([table, "--out", str(out), "--start", "1"] + OPTIONS) != 0
    assert not out.exists()
