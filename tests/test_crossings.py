import pytest

from corner import MeasurementError
from crossings import read_values, read_verdicts

PRINTED = """signoff sim build/crossings/crossings.toml ac tia_loop --corner slow_cold
ac slow_cold: trim_code=28, gain_dbohm=120.86..120.93
row gain, met on the schematic: 120.93 dBOhm (at least 118, at most 122) at slow_cold; 3 values from 120.86 to 120.93
row tia_stability, missed on the schematic: 41.2 deg (at least 45) at slow_cold; 8 values from 41.2 to 66.9, 2 outside
row cmfb_stability, not measured: 1 of 1 runs gave no value: at slow_cold, ngspice: measure failed
"""


def test_verdicts_as_signoff_printed_them():
    verdicts = read_verdicts(PRINTED, ["gain", "tia_stability", "cmfb_stability"])
    assert verdicts == {"gain": "met", "tia_stability": "missed", "cmfb_stability": "not measured"}


def test_missing_verdict_fails():
    with pytest.raises(MeasurementError, match="startup"):
        read_verdicts(PRINTED, ["gain", "startup"])


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        read_verdicts("", ["gain"])


def test_values_by_row_and_crossing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain,slow_cold,120.93,dBOhm,schematic\n"
                    "gain,slow_cold,120.86,dBOhm,schematic\n"
                    "startup,fast_hot code=31,44.8,us,schematic\n")
    values = read_values(path)
    assert sorted(values[("gain", "slow_cold")]) == [120.86, 120.93]
    assert values[("startup", "fast_hot")] == [44.8]


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,slow_cold,12O.9,dBOhm,schematic\n")
    with pytest.raises(MeasurementError):
        read_values(path)
