import sys

import pytest

from signals import ROOT_FOLDER

sys.path.insert(0, str(ROOT_FOLDER / "benches"))
import mismatch  # noqa: E402
from mismatch import BenchError, Nominal, retune, sample_line  # noqa: E402

TARGET = 4.0e9
VDD = 0.7
RATIO = {1: 1.0, 2: 1.05, 3: 0.4, 4: 0.97, 5: 1.003, 6: 1.05}
BAND_ERROR = {2: 0.03, 6: 0.003}   # the band DAC's own error on the band a sample moves to
CONFIRM_OFFSET = {4: 30e6}     # a confirming run that lands 30 MHz off


def nominal_frequency(band, vctrl):
    return (3.0e9 + 0.16e9 * band) * (1 + 0.35 * (vctrl - 0.35) - 0.4 * (vctrl - 0.35) ** 2)


class FakeRuns:
    def __init__(self):
        self.vdd = VDD
        self.calls = []

    def parallel(self, jobs):
        return [job() for job in jobs]

    def frequency(self, draw, seed, band, vctrl, name, confirm=False):
        self.calls.append((name, seed, band, round(vctrl, 4)))
        frequency = nominal_frequency(band, vctrl)
        if seed is not None:
            frequency *= RATIO[seed] * (1 + (BAND_ERROR.get(seed, 0.0) if band != 6 else 0.0))
            frequency += CONFIRM_OFFSET.get(seed, 0.0) if confirm else 0.0
        if frequency < 1e9:
            raise BenchError("no crossings")
        return {"frequency": frequency, "band": band, "vctrl": vctrl, "seed": seed, "log": f"run {name}"}

    def confirm(self, draw, seed, band, vctrl, name):
        return self.frequency(draw, seed, band, vctrl, name, confirm=True)


def test_retune_decides_every_sample():
    runs = FakeRuns()
    nominal = Nominal(runs, None)
    band, vctrl = nominal.preset(TARGET)
    assert band == 6
    assert nominal_frequency(band, vctrl) == pytest.approx(TARGET, abs=0.5e6)
    records = retune(runs, nominal, (band, vctrl), None, sorted(RATIO), TARGET, TARGET, "")

    # the prediction from the first run lands: one confirming run, accepted
    for seed in (1, 5):
        assert "failed" not in records[seed] and records[seed]["runs"] == []
        assert records[seed]["band"] == 6
        assert abs(records[seed]["error"]) < 1e6
    # a fast sample moves down a band, where the DAC's own 0.3% still lands within the tolerance
    assert records[6]["band"] == 5 and records[6]["runs"] == [] and "failed" not in records[6]
    assert records[6]["error"] == pytest.approx(0.003 * TARGET, abs=2e6)
    # with 3% the first confirming run on the new band misses, and its own point brings the second in
    assert records[2]["band"] == 5 and len(records[2]["runs"]) == 1 and "failed" not in records[2]
    assert records[2]["runs"][0]["frequency"] == pytest.approx(1.03 * TARGET, rel=2e-3)
    assert abs(records[2]["error"]) < 1e6
    # a confirming run 30 MHz off is retuned from its own point, the next lands
    assert len(records[4]["runs"]) == 1 and "failed" not in records[4]
    assert records[4]["runs"][0]["frequency"] == pytest.approx(TARGET + 30e6, abs=1e6)
    assert abs(records[4]["error"]) < 1e6
    # no band reaches a sample at 0.4 of nominal
    assert records[3]["failed"].startswith("no band brings it to 4.000 GHz")
    assert "error" not in records[3]
    assert "FAILED" in sample_line(records[3]) and "FAILED" not in sample_line(records[1])
    assert "missed with 4.03" in sample_line(records[4])
    assert sorted(records) == sorted(RATIO)
    # seed 3 never gets a confirming run
    assert not [call for call in runs.calls if call[0].startswith("sample_seed3")]


def test_confirming_runs_are_limited(monkeypatch):
    monkeypatch.setattr(mismatch, "CONFIRM_RUNS", 1)
    runs = FakeRuns()
    nominal = Nominal(runs, None)
    band, vctrl = nominal.preset(TARGET)
    records = retune(runs, nominal, (band, vctrl), None, [1, 2], TARGET, TARGET, "")
    assert records[2]["failed"].startswith("1 confirming runs miss the target, the last 4.1")
    assert records[2]["error"] == pytest.approx(0.03 * TARGET, rel=0.1)
    assert "failed" not in records[1]
    assert "FAILED" in sample_line(records[2])


def test_failed_frequency_run_is_a_failed_sample():
    runs = FakeRuns()
    nominal = Nominal(runs, None)
    band, vctrl = nominal.preset(TARGET)
    RATIO[9] = 0.2
    try:
        records = retune(runs, nominal, (band, vctrl), None, [1, 9], TARGET, TARGET, "")
    finally:
        del RATIO[9]
    assert records[9]["failed"].startswith("frequency run at band 6")
    assert "failed" not in records[1]
