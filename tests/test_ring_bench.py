import math
import os
import sys

import numpy as np
import pytest

from tests.conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

WINDOW = (0.2, 0.5)


def fake_bands(frequency):
    """run_all stand-in: band b at vctrl v runs at frequency(b, v) GHz."""
    calls = []

    def run_all(env, jobs):
        calls.extend(jobs)
        return [({"f_ghz": frequency(band, vctrl), "power_mw": 1.0}, 1.0, 1) for band, vctrl, *_ in jobs]
    return run_all, calls


def geometric(band, vctrl):
    return 3.0 * 1.05 ** band * (1.12 if vctrl == WINDOW[1] else 1.0)


# BAND TABLE
def test_band_table_extends_to_bracket_the_range(monkeypatch):
    run_all, calls = fake_bands(geometric)
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, table = ring.band_table(None, WINDOW, [6], 0.0, "test", [])
    bands = [band for band, _, _ in rows]
    # band 0 tops out at 3.36 GHz (below 3.5) and band 9 starts at 4.65 GHz, band 10 at 4.89, so
    # bands 0 and 10 close the sweep with one end each
    assert bands == list(range(1, 10))
    assert list(table[0]) == [WINDOW[1]] and table[0][WINDOW[1]]["f_ghz"] < ring.LOW_GHZ <= rows[0][2]
    assert list(table[10]) == [WINDOW[0]] and table[10][WINDOW[0]]["f_ghz"] > ring.HIGH_GHZ >= rows[-1][1]
    assert len(calls) == 2 * len(bands) + 2


def test_band_table_stops_below_at_a_band_under_the_range(monkeypatch):
    run_all, _ = fake_bands(lambda band, vctrl: geometric(band + 4, vctrl))
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, table = ring.band_table(None, WINDOW, [5], 0.0, "test", [])
    assert [band for band, _, _ in rows] == list(range(0, 6))
    assert list(table[6]) == [WINDOW[0]]


def test_band_table_reuses_cached_runs(monkeypatch):
    run_all, calls = fake_bands(geometric)
    monkeypatch.setattr(ring, "run_all", run_all)
    cache = {0: {WINDOW[0]: {"f_ghz": 3.0}, WINDOW[1]: {"f_ghz": 3.36}}}
    ring.band_table(None, WINDOW, [2], 0.0, "test", [], cache)
    assert 0 not in {band for band, *_ in calls}


def test_band_table_runs_one_end_of_the_outer_bands_first(monkeypatch):
    run_all, calls = fake_bands(geometric)
    monkeypatch.setattr(ring, "run_all", run_all)
    ring.band_table(None, WINDOW, [1, 2, 3, 4, 5, 6, 7, 8, 9, 10], 0.0, "test", [])
    # band 1 reaches the range at its top (3.53 GHz), so its bottom follows; band 10 does not
    ends = [job[:2] for job in calls]
    assert ends[0] == (1, WINDOW[1])
    assert ends[-1] == (1, WINDOW[0])
    assert (10, WINDOW[0]) in ends and (10, WINDOW[1]) not in ends


def test_band_table_refuses_a_band_below_its_neighbour(monkeypatch):
    run_all, _ = fake_bands(lambda band, vctrl: geometric(band if band != 5 else 1, vctrl))
    monkeypatch.setattr(ring, "run_all", run_all)
    with pytest.raises(ring.BenchError, match="does not reach above"):
        ring.band_table(None, WINDOW, [4, 5, 6], 0.0, "test", [])


def test_predicted_bands_move_with_the_current():
    rows = [(0, 3.0, 3.3), (1, 3.2, 3.45), (2, 4.9, 5.4), (3, 5.1, 5.7)]
    # 12% more current moves frequency by 1.12 ** 0.7 = 1.083: band 1 reaches, band 2 does not, and 12% less brings band 3 down to 4.66 GHz
    assert ring.predicted_bands(rows, 1.0) == []
    assert ring.predicted_bands(rows, 1.12) == [0, 1]
    assert ring.predicted_bands(rows, 0.88) == [2, 3]


# CURRENT SHIFT
def fake_current(monkeypatch, ratio_of_shift):
    def simulate(env, band, vctrl, tag, shift=0.0, analysis="tran", long_run=False):
        assert analysis == "op"
        return {"ring_current": 5e-3 * ratio_of_shift(shift), "reference_drop": 0.06}, 0.1, 1
    monkeypatch.setattr(ring, "simulate", simulate)


@pytest.mark.parametrize("ratio", [0.88, 1.12])
def test_shift_gives_the_asked_ratio(monkeypatch, ratio):
    # a mirror at gm/ID = 11 /V: a positive shift lowers the current
    fake_current(monkeypatch, lambda shift: math.exp(-11 * shift))
    shift, measured = ring.find_shift(None, 0.35, 5e-3, ratio, "test", [])
    assert measured == pytest.approx(ratio, abs=ring.SHIFT_TOLERANCE)
    assert shift == pytest.approx(-math.log(ratio) / 11, rel=0.03)
    assert (shift > 0) == (ratio < 1)


def test_shift_that_moves_nothing_fails(monkeypatch):
    fake_current(monkeypatch, lambda shift: 1.0)
    with pytest.raises(ring.BenchError, match="no threshold shift"):
        ring.find_shift(None, 0.35, 5e-3, 0.88, "test", [])


def test_shifted_copy_marks_only_the_input_mirror(tmp_path):
    path = ring.shifted_ring(tmp_path, 0.0125)
    text = path.read_text()
    assert text.count("delvtrand=") == 1
    assert [line for line in text.splitlines() if "delvtrand=0.0125" in line][0].startswith("Nib ")


def test_shifted_copy_needs_the_input_mirror(tmp_path, monkeypatch):
    fake_root = tmp_path / "root"
    (fake_root / "analog").mkdir(parents=True)
    (fake_root / "analog" / "ring_vco.sp").write_text(".subckt ring_vco a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setattr(ring, "ROOT", fake_root)
    with pytest.raises(ring.BenchError, match="Nib"):
        ring.shifted_ring(tmp_path, 0.01)


# SHORT WINDOW
def write_ring(path, f_hz, stop=1.9e-9):
    time = np.linspace(0, stop, 3801)
    phase = 2 * np.pi * f_hz * time
    rows = ["time v(ph0p) v(ph0n) i(vring)"]
    rows += [f"{t:.6e} {0.45 + 0.12 * np.sin(p):.6e} {0.45 - 0.12 * np.sin(p):.6e} 3e-3" for t, p in zip(time, phase)]
    path.write_text("\n".join(rows) + "\n")


def test_slow_band_in_the_short_window_asks_for_a_long_run(tmp_path):
    write_ring(tmp_path / "ring.txt", 1.8e9)
    with pytest.raises(ring.TooFewCycles):
        ring.oscillation(tmp_path / "ring.txt", 0, 0.2, 0.7)


def test_band_in_the_short_window_is_measured(tmp_path):
    write_ring(tmp_path / "ring.txt", 3.6e9)
    figures = ring.oscillation(tmp_path / "ring.txt", 0, 0.2, 0.7)
    assert figures["f_ghz"] == pytest.approx(3.6, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(2.1, rel=1e-6)


def test_preset_window_waits_out_the_start_drift(tmp_path):
    # 1% fast at the kick, falling with 0.9 ns, the slowest of the long runs at the three corners
    f_hz, tau = 4.0e9, 0.9e-9
    time = np.linspace(0, ring.PRESET_RUN[1], 20001)
    phase = 2 * np.pi * f_hz * (time + 0.01 * tau * (1 - np.exp(-time / tau)))
    rows = ["time v(ph0p) v(ph0n) i(vring)"]
    rows += [f"{t:.8e} {0.45 + 0.12 * np.sin(p):.6e} {0.45 - 0.12 * np.sin(p):.6e} 3e-3" for t, p in zip(time, phase)]
    (tmp_path / "ring.txt").write_text("\n".join(rows) + "\n")
    settled = ring.oscillation(tmp_path / "ring.txt", 4, 0.3, 0.7, ring.PRESET_RUN[0])
    early = ring.oscillation(tmp_path / "ring.txt", 4, 0.3, 0.7, ring.SETTLE, ring.STOP)
    assert settled["f_ghz"] == pytest.approx(4.0, rel=2e-4)
    assert early["f_ghz"] > 4.0 * 1.002


def test_garbled_ring_table_fails(tmp_path):
    (tmp_path / "ring.txt").write_text("time v(ph0p) v(ph0n) i(vring)\n0 0.4 0.5\n1e-12 0.4\n")
    with pytest.raises(Exception) as error:
        ring.oscillation(tmp_path / "ring.txt", 0, 0.2, 0.7)
    assert not isinstance(error.value, ring.TooFewCycles)


# EVERY OTHER BAND
def test_stride_runs_every_other_band_where_that_covers(monkeypatch):
    run_all, calls = fake_bands(geometric)
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, _ = ring.band_table(None, WINDOW, [2, 3, 4, 5, 6, 7, 8], 0.0, "test", [], stride=2)
    # two steps of 5% stay inside a 12% fine range, so the even bands cover 3.5 to 4.75 GHz, and
    # bands 0 and 10 run one end each
    assert [band for band, _, _ in rows] == [2, 4, 6, 8]
    assert len(calls) == 10


def test_coverage_sweep_stops_once_the_range_is_covered(monkeypatch):
    run_all, calls = fake_bands(geometric)
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, table = ring.band_table(None, WINDOW, [2, 3, 4, 5, 6, 7, 8], 0.0, "test", [], stride=2, bracket=False)
    # band 2 starts at 3.31 GHz and band 8 ends at 4.96 GHz, so bands 0 and 10 are not needed
    assert [band for band, _, _ in rows] == [2, 4, 6, 8]
    assert sorted(table) == [2, 4, 6, 8]
    assert len(calls) == 8
    assert ring.tuning_figures(rows)["uncovered_mhz"] == 0


def test_coverage_sweep_extends_until_the_ends_are_covered(monkeypatch):
    run_all, calls = fake_bands(geometric)
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, _ = ring.band_table(None, WINDOW, [4, 5, 6], 0.0, "test", [], bracket=False)
    # band 4 starts at 3.65 GHz and band 6 ends at 4.50 GHz, band 3 starts at 3.47 and band 8 ends at 4.96
    assert [band for band, _, _ in rows] == list(range(3, 9))
    assert ring.tuning_figures(rows)["uncovered_mhz"] == 0


def test_stride_fills_in_where_every_other_band_leaves_a_gap(monkeypatch):
    narrow = lambda band, vctrl: 3.0 * 1.05 ** band * (1.07 if vctrl == WINDOW[1] else 1.0)  # noqa: E731
    run_all, _ = fake_bands(narrow)
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, _ = ring.band_table(None, WINDOW, [2, 3, 4, 5, 6, 7, 8], 0.0, "test", [], stride=2)
    # band 1 (3.15 to 3.37 GHz) lies below the range, so the gap it would fill does not count,
    # while band 9 fills the gap between the top of band 8 (4.74 GHz) and the bottom of band 10
    assert [band for band, _, _ in rows] == list(range(2, 10))
    assert ring.tuning_figures(rows)["uncovered_mhz"] == 0


def test_gap_bands_fill_only_gaps_inside_the_range():
    rows = [(0, 3.0, 3.4), (2, 3.45, 3.8), (4, 3.85, 4.3), (6, 4.2, 4.7), (8, 4.76, 5.3), (10, 5.35, 5.9)]
    # gaps at 3.40 to 3.45 (below the range), 3.80 to 3.85, 4.70 to 4.76 and 5.30 to 5.35 (above)
    assert ring.gap_bands(rows) == {3, 7}
    assert ring.gap_bands([(0, 3.0, 3.6), (1, 3.7, 4.1)]) == set()
    # a band run at one end only still closes a gap on that end
    assert ring.gap_bands([(0, None, 3.3), (2, 3.45, 3.8), (4, 4.2, 4.74), (6, 4.9, None)]) == {3, 5}


def test_stride_follows_the_fine_range():
    def rows(step, fine):
        return [(band, 3.0 * step ** band, 3.0 * step ** band * fine) for band in range(12)]
    assert ring.band_stride(rows(1.05, 1.12)) == 2
    assert ring.band_stride(rows(1.05, 1.07)) == 1
    assert ring.band_stride(rows(1.04, 1.18)) == 4
    assert ring.band_stride(rows(1.02, 1.5)) == ring.MAX_STRIDE


def test_stride_of_three_fills_both_bands_of_a_gap(monkeypatch):
    wide = lambda band, vctrl: 3.0 * 1.04 ** band * (1.11 if vctrl == WINDOW[1] else 1.0)  # noqa: E731
    run_all, _ = fake_bands(wide)
    monkeypatch.setattr(ring, "run_all", run_all)
    rows, _ = ring.band_table(None, WINDOW, list(range(2, 14)), 0.0, "test", [], stride=3)
    # three steps of 4% (12.5%) outrun the 11% fine range, so each gap inside the range is filled,
    # and band 0 closes the sweep below without moving the bands run to its multiples of three
    assert ring.tuning_figures(rows)["uncovered_mhz"] == 0
    assert [band for band, _, _ in rows] == list(range(2, 12))


# PRESET
def test_local_slope_takes_the_points_around_vctrl():
    curve = [(0.2, 3.8), (0.3, 4.0), (0.4, 4.3)]
    assert ring.local_slope(curve, 0.25) == pytest.approx(2.0)
    assert ring.local_slope(curve, 0.35) == pytest.approx(3.0)
    assert ring.local_slope(curve, 0.1) == pytest.approx(2.0)
    assert ring.local_slope(curve, 0.45) == pytest.approx(3.0)


def fake_preset(monkeypatch, settled, drift=0.003):
    calls = []

    def simulate(env, band, vctrl, tag, shift=0.0, analysis="tran", long_run=False, preset=False):
        assert preset
        calls.append(vctrl)
        f_ghz = settled(vctrl)
        return {"f_ghz": f_ghz, "f_short_ghz": f_ghz * (1 + drift), "power_mw": 1.0}, 1.0, 1
    monkeypatch.setattr(ring, "simulate", simulate)
    return calls


def test_preset_lands_on_the_settled_target(monkeypatch):
    settled = lambda vctrl: 3.7 + 1.8 * (vctrl - 0.2) + 1.5 * (vctrl - 0.2) ** 2  # noqa: E731
    calls = fake_preset(monkeypatch, settled)
    # the sweep reads the short window, 0.3% fast
    curve = [(level, 1.003 * settled(level)) for level in np.linspace(0.23, 0.47, 9)]
    runs = []
    vctrl, figures = ring.find_preset(None, 4, curve, 0.2, 0.5, runs)
    assert abs(figures["f_ghz"] - ring.TARGET_GHZ) <= ring.PRESET_TOLERANCE_GHZ
    assert settled(vctrl) == figures["f_ghz"]
    assert len(calls) == len(runs) == 2


def test_preset_out_of_reach_returns_the_nearest_run(monkeypatch):
    settled = lambda vctrl: 3.5 + 1.0 * (vctrl - 0.2)  # noqa: E731
    calls = fake_preset(monkeypatch, settled)
    curve = [(level, 1.003 * settled(level)) for level in np.linspace(0.23, 0.47, 9)]
    vctrl, figures = ring.find_preset(None, 4, curve, 0.2, 0.5, [])
    assert vctrl == 0.5
    assert figures["f_ghz"] == pytest.approx(3.8)
    assert len(calls) == ring.PRESET_TRIES


# OPERATING POINT AND COST
ENV = {"SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
def test_band_run_keeps_only_what_it_writes():
    lines = ring.deck(ENV, 10, 0.3, "", "3p").splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert lines[tran - 1].split() == ["save", *written]


def test_run_cost_counted_by_kind(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho Total iterations = 41\nexit 3\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.setattr(ring, "COST", {})
    assert ring.ngspice(tmp_path, "sweep3", 1.9e-9) == 3
    assert ring.ngspice(tmp_path, "sweep4", 1.9e-9) == 3
    assert ring.ngspice(tmp_path, "current_minus_0", 0.0) == 3
    assert (tmp_path / "run.log").read_text() == "Total iterations = 41\n"
    assert ring.COST["sweep"][0] == 2 and ring.COST["sweep"][2] == pytest.approx(3.8e-9) and ring.COST["sweep"][3] == 82
    assert ring.COST["current"][0] == 1 and 0 <= ring.COST["current"][1] < 1


def fake_ngspice(failing):
    """ngspice stand-in whose operating point fails on decks holding any of the failing texts."""
    decks = []

    def ngspice(folder, tag, stop):
        deck = (folder / "deck.sp").read_text()
        decks.append(deck)
        failed = any(text in deck for text in failing)
        (folder / "run.log").write_text("Error: operating point could not be simulated\n" if failed else
                                        "ring_current = 0.008\nreference_drop = 0.17\nrun_end = 1\n")
        return 0
    return ngspice, decks


def test_source_stepping_first(tmp_path, monkeypatch):
    ngspice, decks = fake_ngspice([])
    monkeypatch.setattr(ring, "ngspice", ngspice)
    monkeypatch.setattr(ring, "STEPPING", {"failed": False})
    values, _, tries = ring.simulate(dict(ENV, SIGNOFF_DIR=str(tmp_path)), 8, 0.35, "current_nominal", analysis="op")
    assert values == {"ring_current": 0.008, "reference_drop": 0.17} and tries == 1
    assert ring.SOURCE_STEPPING in decks[0] and ring.NODE_SETS[0] in decks[0]


def test_failed_source_stepping_goes_to_gmin_stepping_for_good(tmp_path, monkeypatch):
    ngspice, decks = fake_ngspice([ring.SOURCE_STEPPING])
    monkeypatch.setattr(ring, "ngspice", ngspice)
    monkeypatch.setattr(ring, "STEPPING", {"failed": False})
    env = dict(ENV, SIGNOFF_DIR=str(tmp_path))
    _, _, tries = ring.simulate(env, 8, 0.35, "current_nominal", analysis="op")
    assert tries == 2 and ring.STEPPING["failed"]
    _, _, tries = ring.simulate(env, 8, 0.35, "current_minus_0", analysis="op")
    assert tries == 1 and ring.SOURCE_STEPPING not in decks[-1]


def test_operating_point_that_never_converges_fails(tmp_path, monkeypatch):
    ngspice, _ = fake_ngspice([".nodeset", ring.SOURCE_STEPPING, "vctrl vctrl"])
    monkeypatch.setattr(ring, "ngspice", ngspice)
    monkeypatch.setattr(ring, "STEPPING", {"failed": False})
    with pytest.raises(ring.BenchError, match="ngspice failed"):
        ring.simulate(dict(ENV, SIGNOFF_DIR=str(tmp_path)), 8, 0.35, "current_nominal", analysis="op")


# TEMPERATURE OF THE CORNER
def test_own_temperature_follows_the_corner_table(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\ntemp = 25\n[[corner]]\nname = "ss"\ntemp = 125\n')
    assert ring.own_temperature("tt", 25.0, limits)
    assert not ring.own_temperature("tt", 125.0, limits)
    assert ring.own_temperature("ss", 125.0, limits)
    assert not ring.own_temperature("ss", -40.0, limits)


def test_own_temperature_of_an_unknown_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\ntemp = 25\n')
    with pytest.raises(ring.BenchError):
        ring.own_temperature("nokit", 25.0, limits)
    with pytest.raises(ring.BenchError):
        ring.own_temperature("tt", 25.0, tmp_path / "missing.toml")
