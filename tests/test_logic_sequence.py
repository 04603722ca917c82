import math
import shutil
import subprocess

import pytest

from benches.logic import ROOT

TESTBENCH = ROOT / "tests" / "logic" / "sequence_tb.sv"
WINDOW = 256
MARGIN = WINDOW / 32


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is required for the logic tests"
    path = tmp_path_factory.mktemp("sequence") / "sequence_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "sequence_tb", "-o", str(path),
                             *map(str, sources), str(TESTBENCH)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


class Log:
    def __init__(self, text):
        self.changes = []    # (signal, value, edge)
        self.marks = {}      # write, release and outside marks: name -> [edges]
        self.reads = {}      # name -> (value, edge)
        for line in text.splitlines():
            words = line.split()
            if not words or line.startswith("VCD") or "$finish called" in line:
                continue
            if words[0] == "change":
                value = int(words[2]) if words[2].isdigit() else words[2]
                self.changes.append((words[1], value, int(words[3])))
            elif words[0] == "write":
                self.marks.setdefault(words[1], []).append(int(words[2]))
            elif words[0] == "read":
                self.reads[words[1]] = (int(words[2]), int(words[3]))
            elif words[0] in ("release", "end", "outside_low", "outside_high", "hits_start", "nulls_start", "null_high"):
                self.marks.setdefault(words[0], []).append(int(words[1]))
            else:
                raise AssertionError(f"unexpected line from the testbench: {line!r}")
        assert "end" in self.marks, "the testbench did not reach its end"

    def mark(self, name, index=0):
        return self.marks[name][index]

    def edges(self, signal, value, after=0):
        """Edges at which signal took value, after the given edge."""
        return [edge for name, new, edge in self.changes if name == signal and new == value and edge > after]

    def first(self, signal, value, after=0):
        found = self.edges(signal, value, after)
        assert found, f"{signal} never became {value} after edge {after}"
        return found[0]

    def values(self, signal, after=0, before=math.inf):
        return [new for name, new, edge in self.changes if name == signal and after < edge < before]


def simulate(image, scenario, **plusargs):
    arguments = [f"+scenario={scenario}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return Log(result.stdout)


def state(status):
    return status >> 4


# RING MODEL AND REFERENCE SEARCH
def window_count(f0, step, band, divn):
    """Divided cycles in one window: the divided clock against 250 MHz."""
    return WINDOW * (f0 + step * band) / (divn * 0.25)


def reference_search(f0, step, divn):
    """Trial bands, the chosen band and the failure flag of a five-step search and one extra count."""
    decided, trials, counts = 0, [], {}
    for bit in range(4, -1, -1):
        trial = decided | (1 << bit)
        trials.append(trial)
        counts[trial] = window_count(f0, step, trial, divn)
        if counts[trial] < WINDOW:
            decided = trial
    last = trials[-1]
    slow = counts[last] < WINDOW
    if slow and last == 31:
        return trials, 31, counts[31] < WINDOW - MARGIN
    other = last + 1 if slow else last - 1
    trials.append(other)
    counts[other] = window_count(f0, step, other, divn)
    chosen = min((last, other), key=lambda band: (abs(counts[band] - WINDOW), band))
    fails = (chosen == 31 and counts[31] < WINDOW - MARGIN) or (chosen == 0 and counts[0] > WINDOW + MARGIN)
    return trials, chosen, fails


def search_trials(log):
    """Bands the search tried, from its first trial (16, the reset band) on."""
    preset_on = log.first("preset", 1)
    preset_off = log.first("preset", 0, after=preset_on)
    return [16] + log.values("band", after=preset_on, before=preset_off + 1)


def test_reference_search_known_answers():
    assert reference_search(2.5, 0.129, 16) == ([16, 8, 12, 10, 11, 12], 12, False)
    assert reference_search(2.5, 0.129, 14) == ([16, 8, 4, 6, 7, 8], 8, False)
    assert reference_search(2.0, 0.05, 16) == ([16, 24, 28, 30, 31], 31, True)
    assert reference_search(4.6, 0.05, 16) == ([16, 8, 4, 2, 1, 0], 0, True)


# WARM START AND WAKE
WAKE_STEPS = {("ring_en", 1): 1, ("div_rst", 0): 2, ("iso", 0): 2, ("pump_en", 1): 2, ("locked", 1): 40}
ENTRY_STEPS = {("pump_en", 0): 1, ("iso", 1): 1, ("locked", 0): 1, ("ring_en", 0): 2, ("div_rst", 1): 2}


@pytest.fixture(scope="module")
def wake_log(image):
    return simulate(image, "wake")


def test_reset_values(wake_log):
    expected = {"band": 16, "divn": 16, "pulse": 2, "ring_en": 0, "pump_en": 0, "fll_en": 0, "iso": 1,
                "preset": 0, "div_rst": 1, "locked": 0, "cal_fail": 0}
    during_reset = {name: value for name, value, edge in wake_log.changes if edge == 1}
    assert during_reset == expected
    release = wake_log.mark("release")
    assert [change for change in wake_log.changes if 1 < change[2] <= release + 2] == []


def test_warm_start_sleeps_without_search(wake_log):
    start = wake_log.mark("warm_start")
    wake = wake_log.mark("wake")
    assert state(wake_log.reads["status_asleep"][0]) == 7
    for signal in ("ring_en", "div_rst", "iso", "pump_en", "fll_en", "preset", "locked"):
        assert wake_log.values(signal, after=start, before=wake + 1) == [], signal
    assert wake_log.values("band", after=1) == [21]


@pytest.mark.parametrize("write", ["wake", "wake_again"])
def test_wake_steps(wake_log, write):
    edge = wake_log.mark(write)
    for (signal, value), offset in WAKE_STEPS.items():
        assert wake_log.first(signal, value, after=edge) - edge == offset, (signal, value)


def test_standby_entry_from_lock(wake_log):
    edge = wake_log.mark("standby")
    for (signal, value), offset in ENTRY_STEPS.items():
        assert wake_log.first(signal, value, after=edge) - edge == offset, (signal, value)


def test_standby_raises_no_loss_and_no_preset(wake_log):
    assert wake_log.edges("preset", 1) == []
    assert wake_log.edges("fll_en", 1) == []
    relocked = wake_log.reads["status_relocked"][0]
    assert relocked & 0b111 == 0b001
    assert state(relocked) == 6


# BAND SEARCH
@pytest.mark.parametrize("divn, expected", [(16, 12), (14, 8)])
def test_search_finds_the_nearest_band(image, divn, expected):
    log = simulate(image, "search", divn=divn, f0=2.5, step=0.129)
    trials, chosen, fails = reference_search(2.5, 0.129, divn)
    assert (chosen, fails) == (expected, False)
    assert search_trials(log) == trials
    assert log.reads["band_used"][0] == expected
    status = log.reads["status_end"][0]
    assert status & 0b11 == 0b01 and state(status) == 6


def test_search_holds_preset_and_pumps_off(image):
    log = simulate(image, "search", divn=16, f0=2.5, step=0.129)
    preset_on = log.first("preset", 1)
    preset_off = log.first("preset", 0, after=preset_on)
    assert preset_on == log.first("div_rst", 0)
    assert log.first("fll_en", 1) == preset_off
    assert log.first("iso", 0) == preset_off
    assert log.first("pump_en", 1) > preset_off
    assert log.edges("preset", 1, after=preset_on) == []


@pytest.mark.parametrize("f0, step, band", [(2.0, 0.05, 31), (4.6, 0.05, 0)])
def test_unreachable_target_raises_cal_fail(image, f0, step, band):
    log = simulate(image, "search", divn=16, f0=f0, step=step)
    trials, chosen, fails = reference_search(f0, step, 16)
    assert (chosen, fails) == (band, True)
    assert search_trials(log) == trials
    fail_edge = log.first("cal_fail", 1)
    assert log.first("preset", 0, after=log.first("preset", 1)) == fail_edge
    assert log.reads["band_used"][0] == band
    status = log.reads["status_end"][0]
    assert status & 0b11 == 0b10 and state(status) == 8
    for signal in ("fll_en", "pump_en", "locked"):
        assert log.edges(signal, 1) == [], signal
    assert log.values("band", after=fail_edge) == []
    assert log.values("iso", after=fail_edge) == []


def test_end_band_within_margin_is_used(image):
    log = simulate(image, "search", divn=16, f0=2.4, step=0.05)
    assert reference_search(2.4, 0.05, 16)[1:] == (31, False)
    assert log.edges("cal_fail", 1) == []
    assert log.reads["band_used"][0] == 31
    assert log.first("fll_en", 1) > log.first("preset", 1)


# ACQUISITION
def test_handover_after_64_quiet_cycles(image):
    log = simulate(image, "acquire")
    first_low, last_low = log.marks["outside_low"]
    handover = log.first("pump_en", 1)
    assert handover > log.mark("outside_high")
    # 64 quiet samples behind the two-flop synchroniser and the sample flop
    assert handover - last_low == 67
    assert log.first("fll_en", 0, after=first_low) == handover
    assert log.edges("preset", 1) == []


def test_handover_waits_for_a_sample_off_the_null(image):
    log = simulate(image, "acquire_null")
    handover = log.first("pump_en", 1)
    # the quiet run ended long before: two synchroniser flops, done, and the state's output flops
    assert handover - log.mark("null_high") == 4
    assert log.first("fll_en", 0, after=log.mark("outside_low")) == handover


def test_acquisition_limit_restarts_search(image):
    log = simulate(image, "acquire_limit")
    acquire = log.first("fll_en", 1)
    restart = log.first("preset", 1, after=acquire)
    assert restart - acquire == 4097
    assert log.first("fll_en", 0, after=acquire) == restart
    assert log.edges("pump_en", 1) == []


# LOCK AND LOSS
def test_loss_needs_four_hits_and_a_second_loss_searches(image):
    log = simulate(image, "loss")
    assert log.reads["status_locked"][0] & 0b111 == 0b001
    assert log.reads["status_after_three"][0] & 0b111 == 0b001
    hits = log.mark("hits_start")
    lost = log.first("locked", 0, after=hits)
    assert log.first("fll_en", 1, after=hits) == lost
    assert log.first("pump_en", 0, after=hits) == lost
    assert log.edges("preset", 1, after=hits)[0] > log.mark("clear_sticky")
    assert log.reads["status_after_four"][0] & 0b111 == 0b101
    assert log.reads["status_cleared"][0] & 0b111 == 0b001
    second = log.first("locked", 0, after=log.mark("clear_sticky"))
    assert log.first("preset", 1, after=hits) == second
    assert log.edges("fll_en", 1, after=second - 1) == []


def test_wake_at_null_does_not_lock(image):
    log = simulate(image, "null")
    wake = log.mark("wake")
    assert log.edges("locked", 1) == []
    assert log.first("fll_en", 1, after=wake) - wake == 3 + 4 + 512 + 1


def test_null_in_lock_counts_toward_loss(image):
    log = simulate(image, "null_loss")
    assert log.reads["status_locked"][0] & 0b111 == 0b001
    assert log.reads["status_after_three"][0] & 0b111 == 0b001
    nulls = log.mark("nulls_start")
    lost = log.first("locked", 0, after=nulls)
    # the fourth null is driven 12 cycles after the first, then the synchroniser and the loss flop
    assert lost - nulls <= 16
    assert log.first("fll_en", 1, after=nulls) == lost
    assert log.reads["status_after_four"][0] & 0b111 == 0b100
