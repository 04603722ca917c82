import numpy as np
import pytest

from measure import MeasureError
from measure.quadrature import CLOCKS, PAIRS, table_quadrature, without_transient, worst
from measure.waveform import read_table
from signals import CASES, VDD, cmos_vertices, random_grid, write_table

F_OUT = 4.0e9
PERIOD = 1 / F_OUT
START = 0.3e-9
STOP = 3.0e-9

# ck90 is 2 deg late and ck270 1 deg early, so the pairs are off by +2, -2, -1 and +1 deg
DELAY_DEG = {"ck0": 0.0, "ck90": 92.0, "ck180": 180.0, "ck270": 269.0}
DUTY = {"ck0": 0.50, "ck90": 0.48, "ck180": 0.515, "ck270": 0.50}
SPACING_ERRORS = {("ck0", "ck90"): 2.0, ("ck90", "ck180"): -2.0, ("ck180", "ck270"): -1.0, ("ck270", "ck0"): 1.0}


def four_phase(delay=DELAY_DEG, duty=DUTY):
    edges = START + 0.05e-9 + PERIOD * np.arange(12)
    time = random_grid(STOP, 0.8e-12, 11)
    signals = {"time": time}
    for clock in CLOCKS:
        rising = edges + delay[clock] / 360 * PERIOD
        signals[f"v({clock})"] = np.interp(time, *cmos_vertices(rising, duty[clock] * PERIOD, ramp=15e-12))
    return signals


def table_of(tmp_path, signals, name="clocks.txt"):
    return read_table(write_table(tmp_path / name, list(signals), list(signals.values())))


def test_known_skew_and_duty(tmp_path):
    result = table_quadrature(table_of(tmp_path, four_phase()), VDD / 2, START)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    for pair, error in SPACING_ERRORS.items():
        assert result["spacing_err_deg"][pair] == pytest.approx(error, abs=0.02)
    for clock in CLOCKS:
        assert result["duty_pct"][clock] == pytest.approx(100 * DUTY[clock], abs=0.02)
    assert sum(result["spacing_err_deg"].values()) == pytest.approx(0.0, abs=1e-6)


def test_pairs_in_ring_order():
    assert PAIRS == (("ck0", "ck90"), ("ck90", "ck180"), ("ck180", "ck270"), ("ck270", "ck0"))


def test_swapped_clocks_show_large_error(tmp_path):
    signals = four_phase()
    signals["v(ck90)"], signals["v(ck270)"] = signals["v(ck270)"], signals["v(ck90)"]
    result = table_quadrature(table_of(tmp_path, signals), VDD / 2, START)
    assert result["spacing_err_deg"][("ck0", "ck90")] == pytest.approx(179.0, abs=0.05)


def sample(seed, errors, duties):
    return {"seed": seed, "spacing_err_deg": dict(zip(PAIRS, errors)), "duty_pct": dict(zip(CLOCKS, duties))}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    samples = [sample(3, [0.5, -2.5, 1.0, 1.0], [50.1, 49.0, 50.0, 50.5]),
               sample(4, [1.5, -0.5, -0.5, -0.5], [47.9, 50.0, 52.2, 50.0]),
               sample(5, [-0.2, 0.1, 0.1, 0.0], [50.0, 50.0, 50.0, 50.0])][::order]
    result = worst(samples)
    assert result["quad_err_deg"] == pytest.approx(2.5)
    assert result["quad_err_signed_deg"] == pytest.approx(-2.5)
    assert (result["quad_err_seed"], result["quad_err_pair"]) == (3, ("ck90", "ck180"))
    assert (result["duty_min_pct"], result["duty_min_seed"], result["duty_min_clock"]) == (47.9, 4, "ck0")
    assert (result["duty_max_pct"], result["duty_max_seed"], result["duty_max_clock"]) == (52.2, 4, "ck180")
    errors = [0.5, -2.5, 1.0, 1.0, 1.5, -0.5, -0.5, -0.5, -0.2, 0.1, 0.1, 0.0]
    assert result["spacing_sigma_deg"] == pytest.approx(np.std(errors, ddof=1))


def test_no_samples_fails():
    with pytest.raises(MeasureError, match="no samples"):
        worst([])


def test_missing_clock_column_fails(tmp_path):
    signals = four_phase()
    del signals["v(ck180)"]
    with pytest.raises(MeasureError, match="no column 'v\\(ck180\\)'"):
        table_quadrature(table_of(tmp_path, signals), VDD / 2, START)


def test_clock_without_edges_fails(tmp_path):
    signals = four_phase()
    signals["v(ck270)"] = np.full_like(signals["time"], VDD)
    with pytest.raises(MeasureError, match="ck270 has 0 rising edges"):
        table_quadrature(table_of(tmp_path, signals), VDD / 2, START)


def test_clock_at_other_frequency_fails(tmp_path):
    signals = four_phase()
    time = signals["time"]
    edges = START + 0.05e-9 + 1.1 * PERIOD * np.arange(11)
    signals["v(ck90)"] = np.interp(time, *cmos_vertices(edges, 0.5 * PERIOD, ramp=15e-12))
    with pytest.raises(MeasureError, match="ck90 runs with a period"):
        table_quadrature(table_of(tmp_path, signals), VDD / 2, START)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="non-numeric"):
        table_quadrature(read_table(CASES / "quadrature_garbled.txt"), VDD / 2, START)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "none.txt")


def test_stop_limits_the_window(tmp_path):
    table = table_of(tmp_path, four_phase())
    whole = table_quadrature(table, VDD / 2, START)
    early = table_quadrature(table, VDD / 2, START, stop=START + 0.05e-9 + 3.5 * PERIOD)
    assert (whole["cycles"], early["cycles"]) == (10, 3)
    assert early["spacing_err_deg"][("ck0", "ck90")] == pytest.approx(2.0, abs=0.02)


def test_transient_is_taken_off_each_figure():
    found = sample(7, [1.0, -0.5, 0.25, -0.75], [50.4, 49.9, 50.0, 49.7]) | {"frequency": 4e9}
    early = sample(None, [0.3, 0.1, -0.1, -0.3], [50.2, 50.0, 49.9, 50.1])
    settled = sample(None, [0.1, 0.0, 0.0, -0.1], [50.0, 50.0, 50.0, 50.0])
    result = without_transient(found, early, settled)
    assert [result["spacing_err_deg"][pair] for pair in PAIRS] == pytest.approx([0.8, -0.6, 0.35, -0.55])
    assert [result["duty_pct"][clock] for clock in CLOCKS] == pytest.approx([50.2, 49.9, 50.1, 49.6])
    assert (result["seed"], result["frequency"]) == (7, 4e9)
    assert found["spacing_err_deg"][("ck0", "ck90")] == 1.0


def test_transient_without_a_pair_fails():
    found = sample(7, [1.0, -0.5, 0.25, -0.75], [50.4, 49.9, 50.0, 49.7])
    early = sample(None, [0.3, 0.1, -0.1, -0.3], [50.2, 50.0, 49.9, 50.1])
    del early["spacing_err_deg"][("ck90", "ck180")]
    with pytest.raises(MeasureError, match="no spacing_err_deg of \\('ck90', 'ck180'\\)"):
        without_transient(found, early, found)
    del found["duty_pct"]["ck270"]
    with pytest.raises(MeasureError, match="no duty_pct of ck270"):
        without_transient(found, found, found)
