import pytest

from corner import MeasurementError
from plot_thd import AMPLITUDES_UAPP, CORNERS, crossing, read_sweep
from plot_trim import HEADER, read_samples

GOOD_TABLE = ",".join(HEADER) + """
tt,1,50001,19,0.990,0.845,0.646,0.412,
tt,2,50002,,,,,,the run left no log
fast,1,50001,5,-1.076,-0.039,0.613,-0.205,
"""


def test_mismatch_table_with_a_failed_sample(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text(GOOD_TABLE)
    corners, errors, failed = read_samples(path)
    assert corners == ["tt", "fast"]
    assert errors["tt"]["20k"] == [0.845] and errors["fast"]["3k"] == [-1.076] and errors["fast"]["500"] == [-0.205]
    assert failed == {"tt": 1, "slow": 0, "fast": 0}


@pytest.mark.parametrize("change", [
    ("corner,", "corners,"),
    ("0.845", "0,845"),
    ("0.845", "nan"),
    ("tt,1", "tx,1"),
    (",19,", ",19.5,"),
    (",19,", ",32,"),
    (",the run", "0.1,the run"),
    ("0.412,", "0.412"),
])
def test_garbled_mismatch_table_fails(tmp_path, change):
    path = tmp_path / "mismatch.csv"
    path.write_text(GOOD_TABLE.replace(*change, 1))
    with pytest.raises(MeasurementError):
        read_samples(path)


def test_missing_or_empty_mismatch_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_samples(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(MeasurementError):
        read_samples(tmp_path / "empty.csv")


def write_sweep(folder, skip=None):
    for corner in CORNERS:
        for uapp in AMPLITUDES_UAPP:
            if (corner, uapp) == skip:
                continue
            run = folder / "spec" / "thd" / f"{corner}_amplitude_{uapp / 2:g}u"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"trim_code = 19\namplitude_uapp = {uapp}\n")
            values = [100 * uapp ** 2, 50 * uapp ** 2, 5 * uapp ** 2, 20 * uapp ** 2]
            (run / "post.log").write_text("".join(f"thd_pct = {value:.4f}\n" for value in values))


def test_sweep_and_its_crossings(tmp_path):
    write_sweep(tmp_path)
    table = read_sweep(tmp_path)
    assert [amplitude for amplitude, _ in table["slow"]] == list(AMPLITUDES_UAPP)
    assert crossing(table["tt"], 0) == pytest.approx(0.03 ** 0.5, rel=1e-3)
    with pytest.raises(MeasurementError):
        crossing(table["tt"], 2)


def test_sweep_with_a_missing_run_fails(tmp_path):
    write_sweep(tmp_path, skip=("fast", AMPLITUDES_UAPP[3]))
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path)


def test_sweep_with_a_run_that_printed_no_figures_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "spec" / "thd" / f"slow_amplitude_{AMPLITUDES_UAPP[0] / 2:g}u" / "post.log").write_text("")
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path)
