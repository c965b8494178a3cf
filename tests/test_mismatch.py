import pytest

from corner import MeasurementError
from mismatch import parse_log, read_corner, statistics, write_csv, write_rst

GOOD_LOG = """search step 1: code 16, 20 kHz channel corner 19536.0 Hz
trim_code = 17
trimmed_fc_hz_3k = 3004.3
trim_err_pct = 0.144
trimmed_fc_hz_20k = 19919.2
trim_err_pct = -0.404
trimmed_fc_hz_100k = 99938.9
trim_err_pct = -0.061
trimmed_fc_hz_500 = 501.2
trim_err_pct = 0.240
"""


def trim_log(code, errors):
    lines = [f"trim_code = {code}"] + [f"trim_err_pct = {error}" for error in errors]
    return "\n".join(lines) + "\n"


def write_runs(folder, corner, logs):
    for draw, text in logs.items():
        run = folder / "spec" / "trim" / f"{corner}_temp_27_vdd_1.8_sample_{draw}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "command.log").write_text(text)


def test_known_log():
    code, errors, failure = parse_log(GOOD_LOG)
    assert (code, failure) == (17, None)
    assert errors == {"3k": 0.144, "20k": -0.404, "100k": -0.061, "500": 0.240}


def test_known_statistics(tmp_path):
    write_runs(tmp_path, "tt", {
        50001: trim_log(16, [1.0, 0.0, -1.0, 0.5]),
        50002: trim_log(18, [3.0, 0.0, -3.0, 0.5]),
        50003: trim_log(17, [2.0, 0.0, -2.0, 0.5]),
    })
    summary = statistics(read_corner(tmp_path, "tt", 3))
    assert summary["samples"] == 3 and summary["failed"] == 0
    assert summary["codes"] == (16, 18)
    mean, sigma, low, high = summary["3k"]
    assert (mean, sigma) == (pytest.approx(2.0), pytest.approx(1.0))
    assert (low, high) == (pytest.approx(-1.0), pytest.approx(5.0))
    assert summary["100k"][0] == pytest.approx(-2.0)


def test_crashed_and_missing_runs_stay_as_failures(tmp_path):
    write_runs(tmp_path, "slow", {
        50001: trim_log(26, [0.5, -0.5, 0.1, 0.2]),
        50002: "search step 1: code 16\nbench failed: ac lin 20 1000.0 20000.0: Error: 1.68013e+159, 2 out of range for ^\n",
        50003: None,
        50004: trim_log(27, [1.5, 0.5, 0.3, 0.4]),
    })
    samples = read_corner(tmp_path, "slow", 5)
    failures = [sample.failure for sample in samples if sample.failure]
    assert len(samples) == 5 and len(failures) == 3
    assert "out of range" in failures[0]
    assert failures[1] == "the run left no log" and failures[2] == "no run folder"

    summary = statistics(samples)
    assert summary["failed"] == 3 and summary["codes"] == (26, 27)
    assert summary["3k"][0] == pytest.approx(1.0)

    write_csv(tmp_path / "table.csv", samples)
    rows = (tmp_path / "table.csv").read_text().splitlines()
    assert len(rows) == 6 and "out of range" in rows[2]
    write_rst(tmp_path / "table.rst", "table.csv", samples, "scripts/mismatch.py", 5, 5, "2026-12-21")
    assert ":file: table.csv" in (tmp_path / "table.rst").read_text()


@pytest.mark.parametrize("text", [
    "trim_code = 17\ntrim_err_pct = 0.1\ntrim_err_pct = 0.2\n",
    "trim_code = 17\ntrim_code = 18\ntrim_err_pct = 0.1\ntrim_err_pct = 0.2\ntrim_err_pct = 0.3\n",
    "trim_code = 17.5\ntrim_err_pct = 0.1\ntrim_err_pct = 0.2\ntrim_err_pct = 0.3\n",
    "trim_code = 40\ntrim_err_pct = 0.1\ntrim_err_pct = 0.2\ntrim_err_pct = 0.3\n",
    "trim_code = 17\ntrim_err_pct = 0.1\ntrim_err_pct = nan\ntrim_err_pct = 0.3\n",
    "trim_code = 17\ntrim_err_pct = 0.1\ntrim_err_pct = 0,2\ntrim_err_pct = 0.3\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(MeasurementError):
        parse_log(text)


def test_too_many_runs_fail(tmp_path):
    write_runs(tmp_path, "fast", {draw: trim_log(5, [0, 0, 0]) for draw in (1, 2, 3)})
    with pytest.raises(MeasurementError):
        read_corner(tmp_path, "fast", 2)

