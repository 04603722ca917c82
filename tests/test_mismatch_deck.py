import math
import sys

import pytest

from signals import ROOT_FOLDER

sys.path.insert(0, str(ROOT_FOLDER / "benches"))
from mismatch import LATCHES, BenchError, annotate, flatten, nodesets, saved_only, seeded_header, solver_usage  # noqa: E402

CELLS = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ pull-down
Np y a vdd vdd pmos_lvt l=20n
+ nfin=8
.ends
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
Ntail m vdd vss vss nmos_rvt l=40n nfin=4
.ends pair
"""
TOP = "xa in out vdd 0 pair\nxb out in2 vdd 0 inv\n"


def test_every_device_draws_with_its_own_sigma():
    text, changed = annotate(CELLS)
    assert changed == 3
    assert "nfin=2 delvtrand={agauss(0, vt_sigma_2fin*sqrt(2/2), 1)} $ pull-down" in text
    assert "+ nfin=8 delvtrand={agauss(0, vt_sigma_2fin*sqrt(2/8), 1)}" in text
    assert "sqrt(2/4)" in text


def test_flattened_names():
    text, _ = annotate(CELLS)
    devices = flatten(text + TOP)
    assert devices == [("n.xa.ntail", 4.0, True), ("n.xa.x1.nn", 2.0, True), ("n.xa.x1.np", 8.0, True),
                       ("n.xa.x2.nn", 2.0, True), ("n.xa.x2.np", 8.0, True), ("n.xb.nn", 2.0, True),
                       ("n.xb.np", 8.0, True)]


def test_blocks_limit_the_draw():
    text, changed = annotate(CELLS, blocks={"pair"})
    assert changed == 1
    drawn = {name for name, _, draws in flatten(text + TOP) if draws}
    assert drawn == {"n.xa.ntail"}
    text, changed = annotate(CELLS, blocks={"inv.nn"})
    assert changed == 1
    assert {name for name, _, draws in flatten(text + TOP) if draws} == {"n.xa.x1.nn", "n.xa.x2.nn", "n.xb.nn"}


@pytest.mark.parametrize("line, message", [
    ("Nbad y a 0 0 nmos_lvt l=20n", "no plain nfin"),
    ("Nbad y a 0 0 nmos_lvt l=20n nfin={2*k}", "no plain nfin"),
    ("Nbad y a 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01", "already sets"),
    ("Mbad y a 0 0 nmos_lvt l=20n nfin=2", "M device"),
])
def test_bad_device_fails(line, message):
    with pytest.raises(BenchError, match=message):
        annotate(CELLS + line + "\n")


def test_unknown_subcircuit_fails():
    with pytest.raises(BenchError, match="no subcircuit nokit_inv"):
        flatten(CELLS + "xc a b vdd 0 nokit_inv\n")


def test_seed_replaced(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 \n.param vt_sigma_2fin=0.01\n")
    assert seeded_header(header, 17).splitlines()[1].strip() == ".option seed=17"
    header.write_text("* tt\n.param vt_sigma_2fin=0.01\n")
    assert seeded_header(header, 17).rstrip().endswith(".option seed=17")


def test_ring_share_from_zero_crossings(tmp_path):
    import numpy as np

    from measure.quadrature import quadrature
    from measure.waveform import read_table
    from mismatch import ring_edges
    from signals import random_grid, write_table

    # stage 2 lags stage 0 by 92 deg, and stage 0 crosses 1% of its swing high
    frequency = 4e9
    time = random_grid(3e-9, 0.5e-12, 7)
    phase = 2 * np.pi * frequency * time
    columns = {"time": time,
               "v(xcore.ph0p)": 0.45 + 0.125 * np.sin(phase) - 0.0025, "v(xcore.ph0n)": 0.45 - 0.125 * np.sin(phase),
               "v(xcore.ph2p)": 0.45 + 0.125 * np.sin(phase - np.radians(92)),
               "v(xcore.ph2n)": 0.45 - 0.125 * np.sin(phase - np.radians(92))}
    table = read_table(write_table(tmp_path / "ring.txt", list(columns), list(columns.values())))
    result = quadrature(ring_edges(table, 0.5e-9))
    # 2.5 mV against 0.25 V of differential swing moves both crossings of stage 0 by 0.57 deg
    late = np.degrees(np.arcsin(0.0025 / 0.25))
    assert result["spacing_err_deg"][("ck0", "ck90")] == pytest.approx(2.0 - late, abs=0.02)
    assert result["spacing_err_deg"][("ck90", "ck180")] == pytest.approx(-2.0 - late, abs=0.02)
    assert result["spacing_err_deg"][("ck180", "ck270")] == pytest.approx(2.0 + late, abs=0.02)
    shift = 100 * late / 180
    assert result["duty_pct"]["ck0"] == pytest.approx(50 - shift, abs=0.02)
    assert result["duty_pct"]["ck180"] == pytest.approx(50 + shift, abs=0.02)


def test_devices_by_subcircuit():
    from mismatch import devices_by_subcircuit

    assert devices_by_subcircuit(CELLS + TOP) == [("inv", "nn"), ("inv", "np"), ("pair", "ntail")]


OP_FILE = """* Intermediate Transient Solution
* Circuit: * boxelder-quad loop at ff
* Recorded at simulation time: 2.128e-12
.ic v(vdd_pll) = 0.735
.ic v(xcore.ph0p) = 0.52
.ic v(vctrl) = 0.3675
.ic v(xcore.xbuf90.dp) = 0.41
.ic v(xcore.xvco.band_sum) = -1.5e-05
"""


def test_nodesets_from_the_operating_point_file():
    lines = nodesets(OP_FILE).splitlines()
    assert lines[:3] == [".nodeset v(vdd_pll)=0.735", ".nodeset v(xcore.ph0p)=0.52",
                         ".nodeset v(xcore.xvco.band_sum)=-1.5e-05"]
    # the forced vctrl and the latches held by .ic take no nodeset
    assert not [line for line in lines if "vctrl" in line or (".nodeset" in line and "xbuf90.dp" in line)]
    assert lines[-1] == LATCHES


@pytest.mark.parametrize("text", ["", "* Intermediate Transient Solution\n", ".ic v(a) 0.3\n"])
def test_nodesets_fail_without_node_voltages(text):
    with pytest.raises(BenchError, match="no node voltages"):
        nodesets(text)


RUSAGE = """Total iterations = 3077
Transient iterations = 1992
Transient timepoints = 575
Rejected timepoints = 4
Total analysis time (seconds) = 17.0761
Transient analysis time = 11.6985
"""


def test_solver_usage_splits_the_operating_point_from_the_transient():
    op_iterations, tran_iterations, points, rejected, op_s, tran_s = solver_usage("Note: first attempt\n" + RUSAGE)
    assert (op_iterations, tran_iterations, points, rejected) == (1085, 1992, 575, 4)
    assert op_s == pytest.approx(5.3776) and tran_s == pytest.approx(11.6985)
    assert all(math.isnan(value) for value in solver_usage("Circuit: * boxelder-quad loop\n"))


CONTROL = """.control
set num_threads=1
stop when time > 2e-12
tran 1p 2e-09 0 2p
wrnodev op_nodes.txt
option rshunt=1e+20
delete all
resume
wrdata table.txt v(ck0) v(xcore.ph0p)
.endc
"""


def test_only_the_written_vectors_are_kept():
    lines = saved_only(CONTROL).splitlines()
    assert lines[2:4] == ["save v(ck0) v(xcore.ph0p)", "stop when time > 2e-12"]
    assert saved_only(CONTROL.replace("stop when time > 2e-12\n", "")).splitlines()[2] == "save v(ck0) v(xcore.ph0p)"


@pytest.mark.parametrize("text", [CONTROL.replace("wrdata table.txt v(ck0) v(xcore.ph0p)\n", ""),
                                  CONTROL.replace("stop when time > 2e-12\ntran 1p 2e-09 0 2p\n", "")])
def test_deck_without_its_table_or_its_run_fails(text):
    with pytest.raises(BenchError, match="no wrdata or no tran"):
        saved_only(text)
