import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.quadrature import CLOCKS, PAIRS
from measure.shares import GROUPS, check_groups, group_figures, group_of, members, shares_table
from signals import ROOT_FOLDER

# the groups of the first buffer design, so the tests do not follow the design's device names
TABLE = (
    ("d2c_buffer input pair", "d2c_buffer", ("nin",)),
    ("d2c_buffer loads", "d2c_buffer", ("npd", "npx")),
    ("d2c_buffer squaring inverters", "d2c_buffer", ("nsn", "nsp")),
    ("d2c_buffer cross-coupled inverters", "d2c_buffer", ("nkn", "nkp")),
    ("d2c_buffer drivers", "d2c_buffer", ("ndn", "ndp")),
    ("ring_stage", "ring_stage", None),
    ("ring_vco", "ring_vco", None),
    ("bias", "bias", None),
)

BUFFER = [("d2c_buffer", name) for name in ("nin1", "nin2", "ntail", "npd1", "npx2", "nsn1", "nsp2", "nkn1", "nkp2",
                                             "ndn1", "ndp2")]
OTHERS = [("ring_stage", "nmain1"), ("ring_vco", "nib"), ("bias", "ncore1"), ("sampler", "nsw1")]


@pytest.mark.parametrize("subcircuit, device, group", [
    ("d2c_buffer", "Nin1", "d2c_buffer input pair"),
    ("d2c_buffer", "npx2", "d2c_buffer loads"),
    ("d2c_buffer", "nkp1", "d2c_buffer cross-coupled inverters"),
    ("D2C_BUFFER", "ndn2", "d2c_buffer drivers"),
    ("d2c_buffer", "ntail", "d2c_buffer other devices"),
    ("d2c_buffer", "nfeedback1", "d2c_buffer other devices"),
    ("ring_stage", "nload2", "ring_stage"),
    ("ring_vco", "nfine3", "ring_vco"),
    ("bias", "nout_ring", "bias"),
    ("sampler", "nin1", None),
])
def test_group_of(subcircuit, device, group):
    assert group_of(subcircuit, device, TABLE) == group


def test_design_groups_are_consistent():
    check_groups(GROUPS)


def test_members_in_table_order_with_other_devices_last():
    found = members(BUFFER + OTHERS, TABLE)
    assert list(found) == [name for name, _, _ in TABLE] + ["d2c_buffer other devices"]
    assert found["d2c_buffer input pair"] == [("d2c_buffer", "nin1"), ("d2c_buffer", "nin2")]
    assert found["d2c_buffer other devices"] == [("d2c_buffer", "ntail")]
    assert sum(len(pairs) for pairs in found.values()) == len(BUFFER) + len(OTHERS) - 1


def test_renamed_buffer_device_leaves_a_group_empty():
    renamed = [(owner, "ninput1" if name == "nin1" else name) for owner, name in BUFFER if name != "nin2"]
    found = members(renamed + OTHERS, TABLE)
    assert found["d2c_buffer input pair"] == [("d2c_buffer", "ninput1")]
    with pytest.raises(MeasureError, match="no device falls in d2c_buffer input pair"):
        members([pair for pair in BUFFER if not pair[1].startswith("nin")] + OTHERS, TABLE)


def test_overlapping_groups_fail():
    groups = TABLE + (("d2c_buffer first stage", "d2c_buffer", ("ni",)),)
    with pytest.raises(MeasureError, match="falls in d2c_buffer input pair and d2c_buffer first stage"):
        group_of("d2c_buffer", "nin1", groups)
    with pytest.raises(MeasureError, match="taken whole and in parts"):
        group_of("bias", "ncore1", TABLE + (("bias core", "bias", ("ncore",)),))


def sample(errors, duties):
    return {"spacing_err_deg": dict(zip(PAIRS, errors)), "duty_pct": dict(zip(CLOCKS, duties))}


@pytest.mark.parametrize("order", [1, -1])
def test_group_figures_in_both_orders(order):
    samples = [sample([0.5, -2.5, 1.0, 1.0], [50.2, 49.6, 50.0, 50.2]),
               sample([1.5, -0.5, -0.5, -0.5], [48.0, 50.0, 52.0, 50.0]),
               sample([2.0, -1.0, -0.5, -0.5], [50.0, 50.0, 50.0, 50.0])][::order]
    result = group_figures(samples)
    spacings = [0.5, -2.5, 1.0, 1.0, 1.5, -0.5, -0.5, -0.5, 2.0, -1.0, -0.5, -0.5]
    duties = [50.2, 49.6, 50.0, 50.2, 48.0, 50.0, 52.0, 50.0, 50.0, 50.0, 50.0, 50.0]
    assert result["spacing_sigma_deg"] == pytest.approx(np.std(spacings, ddof=1))
    assert result["worst_deg"] == pytest.approx(-2.5)
    assert result["duty_sigma_pct"] == pytest.approx(np.std(duties, ddof=1))
    assert (result["duty_min_pct"], result["duty_max_pct"]) == (48.0, 52.0)


def test_group_figures_need_two_finite_samples():
    with pytest.raises(MeasureError, match="1 samples"):
        group_figures([sample([0.1, 0.1, -0.1, -0.1], [50.0] * 4)])
    with pytest.raises(MeasureError, match="not finite"):
        group_figures([sample([0.1, 0.1, -0.1, float("nan")], [50.0] * 4), sample([0.1] * 4, [50.0] * 4)])


def test_shares_table():
    figures = {"spacing_sigma_deg": 2.02, "worst_deg": -4.9, "duty_sigma_pct": 0.66, "duty_min_pct": 48.43,
               "duty_max_pct": 51.67}
    table = shares_table([("d2c_buffer input pair", 16, 6, 0, figures), ("bias", 13, 4, 2, None)])
    lines = table.splitlines()
    assert lines[2] == "| d2c_buffer input pair | 16 | 6 | 2.02 | -4.90 | 0.66 | 48.43 to 51.67 |"
    assert lines[3] == "| bias | 13 | 4 (2 failed) | no figures | no figures | no figures | no figures |"


def test_shares_table_refuses_garbled_rows():
    with pytest.raises(MeasureError, match="no devices"):
        shares_table([("bias", 0, 6, 0, None)])
    figures = {"spacing_sigma_deg": float("nan"), "worst_deg": 1.0, "duty_sigma_pct": 0.1, "duty_min_pct": 49.0,
               "duty_max_pct": 51.0}
    with pytest.raises(MeasureError, match="not a finite number"):
        shares_table([("bias", 13, 6, 0, figures)])


def test_design_groups_take_devices_of_the_design():
    sys.path.insert(0, str(ROOT_FOLDER / "benches"))
    from mismatch import devices_by_subcircuit

    text = "\n".join(path.read_text() for path in sorted((ROOT_FOLDER / "analog").glob("*.sp")))
    found = members(devices_by_subcircuit(text))
    assert all(found[name] for name, _, _ in GROUPS)
