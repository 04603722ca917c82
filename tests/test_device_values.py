import math

import numpy as np
import pytest

from measure import MeasureError
from measure.device_values import read_printed, threshold_spread
from signals import CASES

NAMES = ["n.xcore.xbuf0.nin1", "n.xcore.xbuf90.nin1", "n.xcore.xvco.xstage0.nin1", "n.xcore.xvco.xstage1.nin1"]
PARAMETERS = ("delvtrand", "nfin")


def printed():
    return (CASES / "printed_devices.log").read_text()


def test_reads_every_device():
    devices = read_printed(printed(), NAMES, PARAMETERS)
    assert devices["n.xcore.xbuf90.nin1"] == {"delvtrand": pytest.approx(-1.767766953e-3), "nfin": 32.0}
    assert devices["n.xcore.xvco.xstage0.nin1"]["delvtrand"] == pytest.approx(-0.02)


def test_normalised_spread():
    # at 10 mV for two fins the four shifts are +-0.707, -2 and +2 of their own sigma
    spread = threshold_spread(read_printed(printed(), NAMES, PARAMETERS), 0.010)
    normalised = [1.767766953e-3 / (0.010 * math.sqrt(2 / 32)), -1.767766953e-3 / (0.010 * math.sqrt(2 / 32)),
                  -2.0, 0.01 / (0.010 * 0.5)]
    assert normalised[0] == pytest.approx(0.70710678)
    assert spread["count"] == 4 and spread["distinct"] == 4 and spread["zero"] == 0
    assert spread["mean"] == pytest.approx(np.mean(normalised))
    assert spread["sigma"] == pytest.approx(np.std(normalised, ddof=1))


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="1 devices lack"):
        read_printed(printed(), NAMES + ["n.xcore.xbuf180.nin1"], PARAMETERS)


def test_missing_parameter_fails():
    text = "\n".join(line for line in printed().splitlines() if "xstage1.nin1[nfin]" not in line)
    with pytest.raises(MeasureError, match="xstage1"):
        read_printed(text, NAMES, PARAMETERS)


def test_garbled_line_fails():
    text = printed().replace("[nfin] = 2.000000000e+00", "[nfin] = 2.0000x0e+00")
    with pytest.raises(MeasureError, match="not a number"):
        read_printed(text, NAMES, PARAMETERS)
    with pytest.raises(MeasureError, match="cannot read"):
        read_printed(printed() + "@n.xcore.xbuf0.nin1[delvtrand]\n", NAMES, PARAMETERS)


def test_repeated_value_fails():
    with pytest.raises(MeasureError, match="printed twice"):
        read_printed(printed() + "@n.xcore.xbuf0.nin1[nfin] = 3.2e+01\n", NAMES, PARAMETERS)


def test_no_devices_fails():
    with pytest.raises(MeasureError, match="no devices"):
        threshold_spread({}, 0.01)
