import math

import numpy as np
import pytest

from conftest import CASES
from corner import MeasurementError
from variance import (
    Comparison,
    Prediction,
    Variance,
    band_power,
    channel_variances,
    compare,
    predicted_variance,
    read_record,
    relative_tolerance,
    worst,
)

SAMPLE_HZ = 1e6
CORNER_HZ = 1e4
SAMPLES = 120_000
SETTLE_SECONDS = 2e-4
SIGMA = 1e-3


def pole(corner_hz):
    return math.exp(-2.0 * math.pi * corner_hz / SAMPLE_HZ)


def first_order_sq(frequency, corner_hz):
    """|H|^2 of y[n] = a y[n-1] + (1 - a) x[n], unit gain at DC."""
    a = pole(corner_hz)
    omega = 2.0 * math.pi * np.asarray(frequency) / SAMPLE_HZ
    return (1.0 - a) ** 2 / (1.0 - 2.0 * a * np.cos(omega) + a * a)


def filtered_white_noise(corner_hz, seed):
    white = np.random.default_rng(seed).normal(0.0, SIGMA, SAMPLES)
    a = pole(corner_hz)
    gain = 1.0 - a
    output = []
    state = 0.0
    for value in white.tolist():
        state = a * state + gain * value
        output.append(state)
    return np.array(output)


def write_record(path, columns, notes=None):
    names = list(columns)
    lines = [f"# {name} {value}" for name, value in (notes or {}).items()]
    lines.append(" ".join(names))
    table = np.column_stack([columns[name] for name in names])
    lines += [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def white_density():
    return 2.0 * SIGMA ** 2 / SAMPLE_HZ


def grid():
    return np.geomspace(1.0, SAMPLE_HZ / 2, 700)


def prediction_at(corner_hz, seconds):
    frequency = grid()
    band = (1.0 / seconds, SAMPLE_HZ / 2)
    return predicted_variance(frequency, first_order_sq(frequency, corner_hz),
                              lambda f: np.full_like(f, white_density()), band)


@pytest.fixture(scope="module")
def white_record(tmp_path_factory):
    time = np.arange(SAMPLES) / SAMPLE_HZ
    path = tmp_path_factory.mktemp("record") / "white.txt"
    return write_record(path, {"time": time, "out": filtered_white_noise(CORNER_HZ, seed=11)},
                        {"sample_hz": SAMPLE_HZ, "corner_hz": CORNER_HZ})


def measured(path):
    notes, variances = channel_variances(path, ["out"], SETTLE_SECONDS)
    return variances["out"]


def test_filtered_white_noise_meets_its_prediction(white_record):
    variance = measured(white_record)
    prediction = prediction_at(CORNER_HZ, variance.seconds)
    result = compare("out", variance, prediction)
    assert result.met, result
    assert 0.02 < result.tolerance < 0.1

    closed_form = white_density() * math.pi / 2 * CORNER_HZ
    assert prediction.variance == pytest.approx(closed_form, rel=2e-3)
    assert abs(variance.value - closed_form) / closed_form <= result.tolerance
    assert prediction.bandwidth_hz == pytest.approx(math.pi * CORNER_HZ, rel=2e-2)


def test_record_notes_and_length_are_read(white_record):
    notes, variances = channel_variances(white_record, ["out"], SETTLE_SECONDS)
    assert float(notes["corner_hz"]) == CORNER_HZ
    assert variances["out"].samples == SAMPLES - round(SETTLE_SECONDS * SAMPLE_HZ)
    assert variances["out"].seconds == pytest.approx(variances["out"].samples / SAMPLE_HZ, rel=1e-9)


@pytest.mark.parametrize("corner_hz", [CORNER_HZ, SAMPLE_HZ / 10])
def test_prediction_matches_the_exact_recursion(corner_hz):
    a = pole(corner_hz)
    exact = SIGMA ** 2 * (1.0 - a) / (1.0 + a)
    frequency = grid()
    prediction = predicted_variance(frequency, first_order_sq(frequency, corner_hz),
                                    lambda f: np.full_like(f, white_density()), (frequency[0], frequency[-1]))
    assert prediction.variance == pytest.approx(exact, rel=1e-3)


def test_closed_form_fails_where_the_sample_rate_is_near():
    corner_hz = SAMPLE_HZ / 10
    frequency = grid()
    prediction = predicted_variance(frequency, first_order_sq(frequency, corner_hz),
                                    lambda f: np.full_like(f, white_density()), (frequency[0], frequency[-1]))
    closed_form = white_density() * math.pi / 2 * corner_hz
    assert prediction.variance < 0.98 * closed_form


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_corner_misplaced_by_two_is_caught(white_record, factor):
    variance = measured(white_record)
    result = compare("out", variance, prediction_at(CORNER_HZ * factor, variance.seconds))
    assert not result.met
    assert abs(result.difference) > 3 * result.tolerance


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "absent.txt")
    with pytest.raises(MeasurementError):
        channel_variances(tmp_path / "absent.txt", ["out"], 0.0)


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="not numbers"):
        channel_variances(CASES / "record_garbled.txt", ["out"], 0.0)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column out3k"):
        channel_variances(CASES / "record_short.txt", ["out3", "out3k"], 0.0)


def test_too_short_record_fails():
    notes, columns = read_record(CASES / "record_short.txt")
    assert list(columns) == ["time", "out3", "out20", "out100"]
    with pytest.raises(MeasurementError, match="fewer than"):
        channel_variances(CASES / "record_short.txt", ["out3", "out20", "out100"], 0.0)


def test_settling_head_longer_than_the_record_fails(white_record):
    with pytest.raises(MeasurementError, match="fewer than"):
        channel_variances(white_record, ["out"], 1.0)


@pytest.mark.parametrize(
    "text",
    [
        "time out\n0 1\n1e-6 nan\n",
        "time out\n0 1\n1e-6 inf\n",
        "time out\n0 1\n1e-6\n",
        "time out\n0 1\n# late note\n",
        "time out time\n0 1 0\n",
        "# only a note\n",
        "time out\n",
        "",
    ],
)
def test_broken_table_fails(tmp_path, text):
    path = tmp_path / "broken.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_record(path)


def test_lost_rows_fail(tmp_path):
    time = np.delete(np.arange(200) / SAMPLE_HZ, 120)
    path = write_record(tmp_path / "lost.txt", {"time": time, "out": np.sin(time * 1e5)})
    with pytest.raises(MeasurementError, match="evenly"):
        channel_variances(path, ["out"], 0.0)


def test_time_running_back_fails(tmp_path):
    time = np.arange(200) / SAMPLE_HZ
    time[50] = time[48]
    path = write_record(tmp_path / "back.txt", {"time": time, "out": np.sin(time * 1e5)})
    with pytest.raises(MeasurementError, match="rise"):
        channel_variances(path, ["out"], 0.0)


def flat(frequency):
    return np.ones_like(frequency)


@pytest.mark.parametrize(
    "frequency, band",
    [
        ([1.0, 10.0, 5.0, 100.0], (1.0, 100.0)),
        ([1.0, 10.0, 10.0, 100.0], (1.0, 100.0)),
        ([0.0, 10.0, 50.0, 100.0], (1.0, 100.0)),
        ([1.0, 10.0, 50.0, 100.0], (1.0, 200.0)),
        ([2.0, 10.0, 50.0, 100.0], (1.0, 100.0)),
        ([1.0, 10.0, 50.0, 100.0], (100.0, 1.0)),
        ([1.0, 10.0, 50.0, math.nan], (1.0, 50.0)),
    ],
)
def test_bad_grid_or_band_fails(frequency, band):
    with pytest.raises(MeasurementError):
        predicted_variance(frequency, np.ones(len(frequency)), flat, band)


def test_bad_tables_fail():
    frequency = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasurementError):
        predicted_variance(frequency, [1.0, -0.1, 0.5], flat, (1.0, 100.0))
    with pytest.raises(MeasurementError):
        predicted_variance(frequency, [1.0, 0.5], flat, (1.0, 100.0))
    with pytest.raises(MeasurementError):
        predicted_variance(frequency, [1.0, 0.5, 0.1], lambda f: -f, (1.0, 100.0))
    with pytest.raises(MeasurementError):
        predicted_variance(frequency, [0.0, 0.0, 0.0], flat, (1.0, 100.0))
    with pytest.raises(MeasurementError):
        predicted_variance(frequency, [1.0, 0.5, 0.1], flat, (1.0, 100.0), added_psd=[0.0, math.inf, 0.0])


def test_band_power_integrates_inside_the_band_only():
    frequency = np.geomspace(1.0, 1e4, 401)
    assert band_power(frequency, np.full_like(frequency, 2.0), (10.0, 1e3)) == pytest.approx(2.0 * 990.0, rel=1e-4)


def test_added_noise_adds_its_power():
    frequency = np.geomspace(1.0, 1e4, 401)
    response = np.full_like(frequency, 4.0)
    alone = predicted_variance(frequency, response, flat, (1.0, 1e4))
    noisy = predicted_variance(frequency, response, flat, (1.0, 1e4), added_psd=np.full_like(frequency, 1.0))
    assert noisy.variance == pytest.approx(alone.variance * 1.25, rel=1e-9)
    assert noisy.bandwidth_hz == pytest.approx(alone.bandwidth_hz, rel=1e-9)


def test_tolerance_follows_length_and_bandwidth():
    dense = relative_tolerance(1_000_000, 1.0, 1e4, coverage=1.0)
    assert dense == pytest.approx(1e-2)
    assert relative_tolerance(1_000_000, 4.0, 1e4, coverage=1.0) == pytest.approx(dense / 2)
    # one sample per 10 ms of a 10 kHz band is nearly independent
    assert relative_tolerance(100, 1.0, 1e4, coverage=1.0) == pytest.approx(math.sqrt(2 / 100))
    with pytest.raises(MeasurementError):
        relative_tolerance(1, 1.0, 1e4)
    with pytest.raises(MeasurementError):
        relative_tolerance(100, 1.0, 0.0)


def test_compare_refuses_empty_prediction():
    variance = Variance(1.0, 1000, 1.0)
    with pytest.raises(MeasurementError):
        compare("out", variance, Prediction(0.0, 1e3))
    with pytest.raises(MeasurementError):
        compare("out", Variance(math.nan, 1000, 1.0), Prediction(1.0, 1e3))


def comparison(channel, difference, tolerance):
    return Comparison(channel, 1.0 + difference, 1.0, difference, tolerance, abs(difference) <= tolerance)


@pytest.mark.parametrize(
    "first, second, expected",
    [
        (comparison("out3", 0.01, 0.05), comparison("out20", -0.03, 0.05), "out20"),
        (comparison("out20", -0.03, 0.05), comparison("out3", 0.01, 0.05), "out20"),
        (comparison("out3", 0.04, 0.02), comparison("out20", 0.05, 0.10), "out3"),
        (comparison("out20", 0.05, 0.10), comparison("out3", 0.04, 0.02), "out3"),
        (comparison("out3", 0.02, 0.05), comparison("out20", -0.02, 0.05), "out3"),
        (comparison("out20", -0.02, 0.05), comparison("out3", 0.02, 0.05), "out20"),
    ],
)
def test_worst_in_both_orders(first, second, expected):
    assert worst([first, second]).channel == expected


def test_worst_of_a_met_and_a_missed_record(white_record):
    variance = measured(white_record)
    met = compare("right", variance, prediction_at(CORNER_HZ, variance.seconds))
    missed = compare("halved", variance, prediction_at(CORNER_HZ / 2, variance.seconds))
    assert worst([met, missed]).channel == "halved"
    assert worst([missed, met]).channel == "halved"
    with pytest.raises(MeasurementError):
        worst([])
