import pytest

from corner import MeasurementError
from datasheet_rows import BEGIN, END, read_values, table, worst, write_block

TWO_SIDED = {"name": "gain", "min": 118.0, "max": 122.0}
UPPER = {"name": "thd", "max": 3.0}
LOWER = {"name": "tia_stability", "min": 45.0}


@pytest.mark.parametrize("row, values, expected", [
    (TWO_SIDED, [119.0, 121.5], 121.5),
    (TWO_SIDED, [121.5, 119.0], 121.5),
    (TWO_SIDED, [118.2, 121.5], 118.2),
    (TWO_SIDED, [121.5, 118.2], 118.2),
    (UPPER, [0.3, 1.2], 1.2),
    (UPPER, [1.2, 0.3], 1.2),
    (LOWER, [52.0, 48.0], 48.0),
    (LOWER, [48.0, 52.0], 48.0),
    (UPPER, [3.5, 1.0], 3.5),
])
def test_worst_is_nearest_a_bound_in_either_order(row, values, expected):
    assert worst(values, row) == expected


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,120.1,dBOhm,schematic\ngain,slow temp=0,120.8,dBOhm,schematic\n"
                    "gain,tt,119.9,dBOhm,schematic\n")
    assert read_values(path) == {"gain": {"tt": [120.1, 119.9], "slow": [120.8]}}


@pytest.mark.parametrize("text", [
    "row,where,value\ngain,tt,high\n",
    "row,where,value\ngain,tt,nan\n",
    "row,where,value\ngain,,120\n",
    "row,value\ngain,120\n",
])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "values.csv")


def test_a_row_missing_at_a_corner_fails():
    limits = {"spec": [dict(TWO_SIDED)]}
    with pytest.raises(MeasurementError):
        table(limits, {"gain": {"tt": [120.0], "slow": [120.5]}}, "a run")


def test_a_row_named_at_fewer_corners_says_so():
    limits = {"spec": [{"name": "idd", "max": 150.0, "unit": "uA", "corners": ["tt"]}]}
    text = table(limits, {"idd": {"tt": [60.5]}}, "a run")
    assert "60.5" in text and text.count("not specified") == 2


def test_the_block_between_the_markers_is_replaced(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text(f"Head\n\n{BEGIN}\n\nold table\n\n{END}\n\nTail\n")
    write_block(path, "new table\n")
    text = path.read_text()
    assert "old table" not in text and "new table" in text and text.startswith("Head") and text.endswith("Tail\n")


def test_a_document_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text("Head\n")
    with pytest.raises(MeasurementError):
        write_block(path, "new table\n")
