import sys

import pytest

from signals import ROOT_FOLDER

sys.path.insert(0, str(ROOT_FOLDER / "benches"))
from mismatch import BenchError, annotate, flatten, seeded_header  # noqa: E402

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
