import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import read_table
from signals import CASES

TABLE = CASES / "wrdata_rc.txt"


def test_reads_ngspice_table():
    table = read_table(TABLE)
    assert table.names == ["time", "v(ref)", "v(out)", "i(vdd)"]
    time, current = table.columns("time", "i(vdd)")
    assert time.size == 1226
    assert time[0] == 0.0 and time[-1] == pytest.approx(6e-9)
    assert np.all(current == pytest.approx(-1e-4))
    assert table.column("V(REF)").max() == pytest.approx(0.7)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(MeasureError, match=r"no column 'v\(ck0\)'"):
        read_table(TABLE).column("v(ck0)")


def test_missing_time_column():
    with pytest.raises(MeasureError, match="no column 'tim'"):
        read_table(TABLE, time="tim")


def garble(tmp_path, change):
    lines = TABLE.read_text().splitlines()
    change(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def drop_field(lines):
    lines[100] = " ".join(lines[100].split()[:-1])


def add_field(lines):
    lines[100] += " 1.0"


def text_field(lines):
    fields = lines[200].split()
    fields[2] = "1.0e-3x"
    lines[200] = " ".join(fields)


def nan_field(lines):
    fields = lines[300].split()
    fields[1] = "nan"
    lines[300] = " ".join(fields)


def repeat_row_changed(lines):
    fields = lines[400].split()
    fields[1] = repr(float(fields[1]) + 0.1)
    lines.insert(400, " ".join(fields))


def step_back(lines):
    fields = lines[400].split()
    fields[0] = repr(float(fields[0]) - 1e-12)
    lines[401] = " ".join([fields[0], *lines[401].split()[1:]])


def swap_rows(lines):
    lines[500], lines[501] = lines[501], lines[500]


def drop_header(lines):
    del lines[0]


def header_only(lines):
    del lines[1:]


def one_row(lines):
    del lines[2:]


def empty(lines):
    lines.clear()


def repeated_name(lines):
    lines[0] = lines[0].replace("v(out)", "v(ref)")


@pytest.mark.parametrize("change, message", [
    (drop_field, "line 101 has 3 fields"),
    (add_field, "line 101 has 5 fields"),
    (text_field, "line 201 has non-numeric field '1.0e-3x'"),
    (nan_field, "line 301 holds a value that is not finite"),
    (repeat_row_changed, "line 402 repeats the time of the line before with other values"),
    (step_back, "time does not increase at line 402"),
    (swap_rows, "time does not increase"),
    (drop_header, "not a header"),
    (header_only, "fewer than two rows"),
    (one_row, "fewer than two rows"),
    (empty, "empty file"),
    (repeated_name, "repeated column name"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        read_table(garble(tmp_path, change))


def test_repeated_breakpoint_row_is_merged(tmp_path):
    plain = read_table(garble(tmp_path, lambda lines: None))
    merged = read_table(garble(tmp_path, lambda lines: lines.insert(400, lines[400])))
    assert merged.data.shape == plain.data.shape
    assert np.array_equal(merged.data, plain.data)


def test_repeated_breakpoint_row_keeps_the_last(tmp_path):
    def resolved(lines):
        fields = lines[400].split()
        fields[1] = repr(float(fields[1]) * 1.002)
        lines.insert(401, " ".join(fields))

    plain = read_table(garble(tmp_path, lambda lines: None))
    merged = read_table(garble(tmp_path, resolved))
    assert merged.data.shape == plain.data.shape
    assert merged.data[399, 1] == pytest.approx(plain.data[399, 1] * 1.002)
