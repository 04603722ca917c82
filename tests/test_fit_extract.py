import json
from pathlib import Path

import numpy as np
import pytest

from model import fit as fitting
from model.params import FitError, check, load

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


# SAMPLER
def held_table(null, amplitude, points=16, sign=1.0):
    zeros = np.arange(90) * PERIOD + 1e-9
    samples = 1e-9 + 2 * PERIOD + np.arange(points) * (4 * PERIOD + PERIOD / points)
    errors = []
    for sample in samples:
        zero = zeros[np.argmin(np.abs(zeros - sample))]
        errors.append(sample - zero)
    held = sign * amplitude * np.sin(2 * np.pi * (np.array(errors) - null) / PERIOD)
    return samples, zeros, held


@pytest.mark.parametrize("null", [3e-12, -7e-12])
def test_sampler_null_and_slope(null):
    samples, zeros, held = held_table(null, 0.2)
    table = fitting.sampler_transfer(samples, zeros, held)
    assert len(table) == 16
    assert table[0][0] < 0 < table[-1][0]
    found, slope = fitting.null_and_slope(table, PERIOD)
    assert found == pytest.approx(null, abs=0.3e-12)
    assert slope == pytest.approx(0.2 * 2 * np.pi / PERIOD, rel=0.01)


def test_sampler_falling_held_value_fails():
    samples, zeros, held = held_table(25e-12, 0.2, sign=-1.0)
    table = fitting.sampler_transfer(samples, zeros, held)
    with pytest.raises(FitError, match="inverted"):
        fitting.null_and_slope(table, PERIOD)


def test_sampler_short_or_repeated_input_fails():
    samples, zeros, held = held_table(0.0, 0.2)
    with pytest.raises(FitError):
        fitting.sampler_transfer(samples[:3], zeros, held[:3])
    with pytest.raises(FitError):
        fitting.sampler_transfer([samples[0], samples[0], samples[1], samples[2]], zeros, held[:4])
    with pytest.raises(FitError):
        fitting.null_and_slope([[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.3]], PERIOD)


# PUMP
def test_pump_gain_known_answer():
    gm, pulse = 88e-6, 159e-12
    held = np.linspace(-0.3, 0.3, 21)
    # compression away from zero must not reach the small-signal fit
    charge = -gm * pulse * 0.25 * np.tanh(held / 0.25)
    assert fitting.pump_gain(list(zip(held, charge)), pulse) == pytest.approx(gm, rel=0.02)
    assert fitting.pump_gain(list(zip(held, charge)), 2 * pulse) == pytest.approx(gm / 2, rel=0.02)


def test_pump_gain_wrong_sense_or_few_points_fails():
    held = np.linspace(-0.03, 0.03, 7)
    with pytest.raises(FitError, match="rises"):
        fitting.pump_gain(list(zip(held, 1e-14 * held)), 159e-12)
    with pytest.raises(FitError, match="fewer than three"):
        fitting.pump_gain([(-0.2, 1e-15), (0.0, 0.0), (0.2, -1e-15)], 159e-12)


# RING
@pytest.mark.parametrize("slopes", [(1.5e9, 1.6e9, 1.8e9, 1.7e9), (1.8e9, 1.7e9, 1.6e9, 1.5e9)])
def test_kvco_max_picks_the_largest_slope(slopes):
    levels = [0.30, 0.325, 0.35, 0.375, 0.40]
    frequency = [4e9]
    for step, slope in zip(np.diff(levels), slopes):
        frequency.append(frequency[-1] + slope * step)
    # points outside the reach must not count
    curve = list(zip(levels, frequency)) + [(0.5, frequency[-1] + 5e9 * 0.1)]
    assert fitting.kvco_max(curve, 0.35, 0.05) == pytest.approx(1.8e9, rel=1e-6)


def test_kvco_max_short_or_falling_curve_fails():
    with pytest.raises(FitError, match="reach"):
        fitting.kvco_max([(0.33, 4.0e9), (0.35, 4.03e9), (0.37, 4.06e9)], 0.35, 0.05)
    with pytest.raises(FitError, match="rise"):
        fitting.kvco_max([(0.30, 4.0e9), (0.35, 4.1e9), (0.40, 4.05e9)], 0.35, 0.05)
    with pytest.raises(FitError):
        fitting.kvco_max([(0.35, 4.0e9)], 0.35, 0.05)


def test_band_table_interpolates_a_parabola_exactly():
    def ends(band):
        return (2.5e9 + 0.1e9 * band + 1e6 * band ** 2, 2.8e9 + 0.12e9 * band + 1e6 * band ** 2)

    table = fitting.band_table({band: ends(band) for band in (0, 8, 16, 24, 31)})
    assert len(table) == 32
    for band in range(32):
        assert table[band] == pytest.approx(list(ends(band)), rel=1e-9)


def test_band_table_needs_both_end_codes_and_rising_bands():
    with pytest.raises(FitError, match="include 0"):
        fitting.band_table({8: (3e9, 3.3e9), 16: (4e9, 4.4e9), 31: (6e9, 6.6e9)})
    with pytest.raises(FitError, match="rise"):
        fitting.band_table({0: (3e9, 2.9e9), 16: (4e9, 4.4e9), 31: (6e9, 6.6e9)})


def test_temperature_step_stays_in_range():
    assert fitting.temperature_step(25.0) == 55.0
    assert fitting.temperature_step(-40.0) == -10.0
    assert fitting.temperature_step(125.0) == 95.0


# OTHER BLOCKS
def test_comparator_threshold_between_levels():
    levels = [2e-3, -2e-3, 1e-3, -1e-3, 0.5e-3, -0.5e-3, 0.25e-3, -0.25e-3]
    decisions = [level > 0.6e-3 for level in levels]
    assert fitting.comparator_threshold(levels, decisions) == pytest.approx(0.75e-3)
    decisions = [level > -0.8e-3 for level in levels]
    assert fitting.comparator_threshold(levels, decisions) == pytest.approx(-0.75e-3)
    with pytest.raises(FitError, match="one decision"):
        fitting.comparator_threshold(levels, [True] * len(levels))
    with pytest.raises(FitError, match="decides high"):
        fitting.comparator_threshold([-1e-3, 0.0, 1e-3], [True, False, True])


def test_filter_values_from_the_netlist():
    text = (Path(fitting.ROOT) / "analog" / "loop_filter.sp").read_text()
    values = fitting.filter_values(text, 1.2, 0.8)
    assert values["r"] == pytest.approx(8.7e3 * 1.2)
    assert values["c1"] == pytest.approx(10e-12 * 0.8)
    assert values["c2"] == pytest.approx(0.2e-12 * 0.8)
    with pytest.raises(FitError, match="c2"):
        fitting.filter_values(text.replace("C2 vctrl", "Cx vctrl"), 1.0, 1.0)
    with pytest.raises(FitError):
        fitting.passive_value("8.7 kohm")


def test_printed_figures_are_parsed_and_checked():
    figures = fitting.parse_figures("noise\nheld_0 = 1.5e-3\ncharge_0 = nan\nrun_done = 1\n")
    assert figures["held_0"] == 1.5e-3
    with pytest.raises(fitting.FitRunError, match="no held_1"):
        fitting.need(figures, ["held_0", "held_1"], "deck")
    with pytest.raises(fitting.FitRunError, match="non-finite"):
        fitting.need(figures, ["charge_0"], "deck")


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fitting.FitRunError, match="not run by signoff"):
        fitting.environment()


# FIT FILE
def test_known_fit_loads():
    fit = load(CASES / "fit_known.json")
    assert fit["ring"]["band_used"] == 10


@pytest.mark.parametrize("edit", ["drop", "garble", "bands", "measured"])
def test_broken_fit_fails(edit):
    fit = json.loads((CASES / "fit_known.json").read_text())
    if edit == "drop":
        del fit["pump"]["start"]
    elif edit == "garble":
        fit["sampler"]["slope"] = "6e9"
    elif edit == "bands":
        fit["ring"]["bands"] = fit["ring"]["bands"][:31]
    else:
        fit["ring"]["bands_measured"] = [31, 0]
    with pytest.raises(FitError):
        check(fit)


# RUN SLOTS
def test_gate_holds_two_runs_at_once():
    import threading
    import time

    gate = fitting.Gate(2)
    running, most = [0], [0]
    lock = threading.Lock()

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    threads = [threading.Thread(target=gate.run, args=(fitting.BLOCK, job)) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert most[0] == 2


def test_gate_lets_the_search_pass_waiting_bands():
    import threading
    import time

    gate = fitting.Gate(1)
    order = []
    release = threading.Event()
    first = threading.Thread(target=gate.run, args=(fitting.BLOCK, lambda: release.wait(5)))
    first.start()
    time.sleep(0.05)
    bands = threading.Thread(target=gate.run, args=(fitting.BANDS, lambda: order.append("bands")))
    bands.start()
    time.sleep(0.05)
    search = threading.Thread(target=gate.run, args=(fitting.SEARCH, lambda: order.append("search")))
    search.start()
    time.sleep(0.05)
    release.set()
    for thread in (first, bands, search):
        thread.join(5)
    assert order == ["search", "bands"]


def test_reference_steps_place_every_edge():
    text = fitting.reference_steps(2e-9, 1.015625e-9, 3, 25e-12, 0.7)
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    rising = [times[index] for index in range(1, len(times)) if levels[index - 1] == 0 and levels[index] == 0.7]
    assert rising == pytest.approx([2e-9 + 25e-12 + k * 1.015625e-9 for k in range(3)], abs=1e-15)
    assert all(b >= a for a, b in zip(times, times[1:]))


# PRESET FROM THE LOOP BENCH
ENV = {"SIGNOFF_VDD": "0.7", "SIGNOFF_DIR": "/nonexistent"}
POINT = {"frequency": 4.0002e9, "sample_delay": 28.2e-12, "divider_delay": 113.2e-12,
         "wave": {"amplitude": 0.249, "difference": [], "common": []}, "skew": 11e-12}
POINTS = {(8, 0.35): 4.05e9, (8, 0.322068): 4.0002e9, (8, 0.308276): 3.975e9, (4, 0.35): 3.3e9}


def preset():
    return json.loads(json.dumps(fitting.preset_record(16, 8, 0.322068, POINTS, POINT)))


def test_preset_round_trip():
    search, band, vctrl, point = fitting.preset_from(preset(), ENV, 16)
    assert (band, vctrl) == (8, 0.322068)
    assert search.points == POINTS
    assert search.at(8, 0.322068) == 4.0002e9
    assert search.curve(8) == sorted((v, f) for (b, v), f in POINTS.items() if b == 8)
    assert point["sample_delay"] == 28.2e-12 and point["divider_delay"] == 113.2e-12
    assert point["wave"]["amplitude"] == 0.249


@pytest.mark.parametrize("edit", [
    lambda r: r.pop("point"),
    lambda r: r.update(extra=1),
    lambda r: r.update(n=17),
    lambda r: r.update(band=True),
    lambda r: r.update(band=40),
    lambda r: r.update(vctrl=0.33),
    lambda r: r["points"].append([8, 0.4]),
    lambda r: r["points"].append([8, 0.4, -1.0]),
    lambda r: r["points"].append([8.0, 0.4, 4e9]),
    lambda r: r["point"].pop("amplitude"),
    lambda r: r["point"].update(sample_delay=float("nan")),
    lambda r: r["point"].update(divider_delay="113p"),
])
def test_garbled_preset_fails(edit):
    record = preset()
    edit(record)
    with pytest.raises(fitting.FitRunError):
        fitting.preset_from(record, ENV, 16)


def test_measure_needs_a_slot(tmp_path):
    with pytest.raises(fitting.FitRunError, match="slot"):
        fitting.measure({**ENV, "SIGNOFF_NETLIST": "x"}, tmp_path, processes=0)


def test_gate_holds_only_the_fits_own_runs(tmp_path, monkeypatch):
    ran, gated = [], []

    class Recorder:
        def run(self, rank, job):
            gated.append(rank)
            return job()

    monkeypatch.setattr(fitting.loop_bench, "ngspice", lambda folder, log: ran.append(Path(folder).name) or (0, 0.0))
    monkeypatch.setattr(fitting, "GATE", Recorder())
    monkeypatch.setattr(fitting, "GATED_FOLDERS", [(tmp_path / "fit").resolve()])
    fitting._gate_loop_runs()
    fitting.loop_bench.ngspice(tmp_path / "fit" / "kvco_+25mV", "log")
    assert gated == [fitting.SEARCH]
    fitting.loop_bench.ngspice(tmp_path / "transistor", "log")
    assert gated == [fitting.SEARCH]
    assert ran == ["kvco_+25mV", "transistor"]


@pytest.mark.parametrize("folder, step", [("kvco_+25mV", "tuning"), ("kvco_preset", "tuning"),
                                          ("temp_55C", "temperature"), ("sampler_transfer", "transfer"),
                                          ("pump", "pump"), ("filter_leak", "leak"), ("bands_b8_low", "bands"),
                                          ("search_b8_322.1mV", "search"), ("ring_b8_low", "other")])
def test_runs_are_counted_by_their_step(folder, step):
    assert fitting.step_of(Path("/tmp/fit") / folder) == step


def test_cost_adds_up_by_step():
    fitting.COSTS.clear()
    fitting.account("/tmp/fit/search_b4_350.0mV", 10.0, 12.0)
    fitting.account("/tmp/fit/search_b12_350.0mV", 5.5, 6.0)
    fitting.account("/tmp/fit/pump", 2.0, 2.5)
    assert fitting.COSTS["search"] == {"cpu_s": 15.5, "wall_s": 18.0, "runs": 2}
    assert fitting.COSTS["pump"]["runs"] == 1
    fitting.COSTS.clear()



BURN = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\nprint('done')"


def test_ring_runs_are_charged_their_own_cpu(tmp_path, monkeypatch):
    # two runs side by side, each charged what it used and not what the other used meanwhile
    import subprocess
    import sys
    import threading
    from types import SimpleNamespace

    def burn(command, cwd, stdout, stderr):
        seconds = float((Path(cwd) / "burn").read_text())
        return subprocess.Popen([sys.executable, "-c", BURN.format(seconds=seconds)], cwd=cwd, stdout=stdout, stderr=stderr)

    monkeypatch.setattr(fitting.ring_bench, "subprocess", SimpleNamespace(Popen=burn, STDOUT=subprocess.STDOUT))
    charged = {}

    def one(seconds):
        folder = tmp_path / f"run_{seconds}"
        folder.mkdir()
        (folder / "burn").write_text(str(seconds))
        fitting.ring_bench.RUN_CPU.cpu = 0.0
        code = fitting.ring_bench.ngspice(folder, "tune1", 1e-9)
        charged[seconds] = (fitting.ring_bench.RUN_CPU.cpu, code, (folder / "run.log").read_text())

    threads = [threading.Thread(target=one, args=(seconds,)) for seconds in (0.3, 0.8)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert 0.28 <= charged[0.3][0] <= 0.45
    assert 0.78 <= charged[0.8][0] <= 1.0
    assert charged[0.3][1:] == (0, "done\n")


# THE PRESET FIGURES FROM THE TRANSFER RUN
def transfer_traces(sample_delay, divider_delay, amplitude=0.2):
    t = np.arange(0, 8e-9, 0.5e-12)
    period = 250e-12
    phase = 2 * np.pi * t / period
    ring_p, ring_n = 0.5 + amplitude / 2 * np.sin(phase), 0.5 - amplitude / 2 * np.sin(phase)
    def square(edges, high):
        wave = np.zeros_like(t)
        for edge in edges:
            wave[(t >= edge) & (t < edge + high)] = 0.7
        return wave
    edges = 2e-9 + np.arange(5) * 1.1e-9
    reference = square(edges, 0.5e-9)
    clock = square(edges + sample_delay, 0.5e-9)
    div = square(1.5e-9 + divider_delay + np.arange(4) * 16 * period, 2e-9)
    return t, reference, clock, ring_p, ring_n, div


@pytest.mark.parametrize("sample_delay, divider_delay", [(28e-12, 61e-12), (41e-12, 17e-12)])
def test_transfer_point_known_delays(sample_delay, divider_delay):
    point = fitting.transfer_point(*transfer_traces(sample_delay, divider_delay), 0.7)
    assert point["sample_delay"] == pytest.approx(sample_delay, abs=1.5e-12)
    assert point["divider_delay"] == pytest.approx(divider_delay, abs=1.5e-12)
    assert point["wave"]["amplitude"] == pytest.approx(0.2, rel=1e-3)
    assert point["frequency"] == pytest.approx(4e9, rel=1e-4)


def test_transfer_point_without_edges_fails():
    t, reference, clock, ring_p, ring_n, div = transfer_traces(28e-12, 61e-12)
    with pytest.raises(fitting.FitRunError):
        fitting.transfer_point(t, np.zeros_like(t), clock, ring_p, ring_n, div, 0.7)
    with pytest.raises(fitting.FitRunError):
        fitting.transfer_point(t, reference, clock, ring_p, ring_n, np.zeros_like(t), 0.7)


# KVCO POINTS ON THE RING DECK
class FakeSearch:
    def __init__(self, points):
        self.points = dict(points)

    def at(self, band, vctrl):
        return self.points[(band, round(vctrl, 6))]


def ring_deck(offset_hz):
    # a straight tuning line of 1.8 GHz/V, the ring deck offset_hz above the loop deck
    def frequency(env, band, vctrl, name, rank):
        return 4.0e9 + 1.8e9 * (vctrl - 0.3) + offset_hz
    return frequency


@pytest.mark.parametrize("offset", [0.4e6, -0.7e6])
def test_kvco_points_follow_a_loop_deck_search(monkeypatch, offset):
    monkeypatch.setattr(fitting, "ring_frequency", ring_deck(offset))
    search = FakeSearch({(8, 0.3): 4.0e9})
    given, ring_preset = fitting.measure_tuning({}, search, 8, 0.3, preset_point={"given": 1})
    assert given == {"given": 1}
    assert ring_preset == pytest.approx(4.0e9 + offset)
    # every point lands on the loop deck's line, so the slope between any two is the line's
    for (band, vctrl), frequency in search.points.items():
        assert frequency == pytest.approx(4.0e9 + 1.8e9 * (vctrl - 0.3), abs=1.0)
    assert fitting.kvco_max(sorted((v, f) for (_, v), f in search.points.items()), 0.3, 0.05) == pytest.approx(1.8e9, rel=1e-6)


def test_kvco_points_of_an_own_search_are_not_moved(monkeypatch):
    monkeypatch.setattr(fitting, "ring_frequency", ring_deck(0.4e6))
    search = FakeSearch({(8, 0.3): 4.0e9 + 0.4e6})
    given, ring_preset = fitting.measure_tuning({}, search, 8, 0.3)
    assert given is None
    assert ring_preset == 4.0e9 + 0.4e6
    assert search.points[(8, 0.35)] == pytest.approx(4.0e9 + 1.8e9 * 0.05 + 0.4e6)


# BAND SEARCH FROM THE BAND TABLE
def band_curve():
    # middle frequencies 0.17 GHz a band apart, 4.0 GHz between bands 4 and 5 at the middle of the window
    def frequency(env, band, vctrl, name, rank):
        return 3.3e9 + 0.17e9 * (band + 0.3) + 1.8e9 * (vctrl - 0.35)
    def table(shift):
        return [[frequency(None, band + shift, 0.2, "", 0), frequency(None, band + shift, 0.5, "", 0)] for band in range(32)]
    return frequency, table


@pytest.mark.parametrize("shift", [0, 1, -2])
def test_band_search_from_the_table_ends_on_the_probe_search_band(monkeypatch, shift):
    frequency, table = band_curve()
    monkeypatch.setattr(fitting, "ring_frequency", frequency)
    env = {"SIGNOFF_VDD": "0.7"}
    probed = fitting.RingSearch(env, 16)
    expected = probed.band()
    guided = fitting.RingSearch(env, 16, table(shift))
    assert guided.band() == expected == 4
    if shift == 0:
        assert guided.runs == 2 < probed.runs


def test_band_search_from_the_table_fails_where_no_band_reaches(monkeypatch):
    monkeypatch.setattr(fitting, "ring_frequency", lambda env, band, vctrl, name, rank: 3.0e9 + 1e6 * band)
    search = fitting.RingSearch({"SIGNOFF_VDD": "0.7"}, 16, [[2.9e9, 3.1e9]] * 32)
    with pytest.raises(fitting.loop_bench.BenchError):
        search.band()
