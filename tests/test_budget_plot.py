import numpy as np
import pytest

from budget import plot
from measure import MeasureError

NAMES = ("f_hz", "ring_free", "ring_white_shaped", "ring_flicker_shaped", "sampler_shaped", "pump_shaped", "total")


def table_text(rows):
    return "# phase noise estimate\n" + " ".join(NAMES) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n"


def good_rows():
    f = np.geomspace(1e4, 1e8, 5)
    ring = 1e-3 / f ** 2
    return [(x, r, r / 2, r / 4, 1e-14, 1e-15, r / 2 + r / 4 + 1.1e-14) for x, r in zip(f, ring)]


def test_table_reads_and_draws(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text(table_text(good_rows()))
    table = plot.read(path)
    assert table["ring_shaped"][0] == pytest.approx(0.75 * 1e-3 / 1e8)
    out = tmp_path / "plot.png"
    plot.draw(table, out, "test")
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("case", ["missing", "garbled", "negative", "column"])
def test_bad_table_fails(tmp_path, case):
    path = tmp_path / "phase_noise.txt"
    rows = good_rows()
    if case == "garbled":
        path.write_text(table_text(rows).replace("e-14", "e-1x", 1))
    elif case == "negative":
        rows[2] = tuple(-value if index == 4 else value for index, value in enumerate(rows[2]))
        path.write_text(table_text(rows))
    elif case == "column":
        path.write_text(table_text(rows).replace("pump_shaped", "pump"))
    with pytest.raises(MeasureError):
        plot.read(path)
