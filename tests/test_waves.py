import math

import numpy as np
import pytest

from conftest import CASES
from corner import MeasurementError
from waves import read_table, thd_percent, tone_phasor


def record(frequency=1e3, periods=4, points=4001):
    return np.linspace(0.0, periods / frequency, points)


def test_tone_amplitude_beside_a_second_tone():
    time = record(points=40001)
    signal = 0.9 + 0.1 * np.sin(2 * math.pi * 1e3 * time) + 0.05 * np.sin(2 * math.pi * 30e3 * time)
    assert abs(tone_phasor(time, signal, 1e3)) == pytest.approx(0.1, rel=1e-3)
    assert abs(tone_phasor(time, signal, 30e3, periods=30)) == pytest.approx(0.05, rel=2e-3)


def test_tone_sign_flips_phase_not_amplitude():
    time = record()
    plus = tone_phasor(time, np.sin(2 * math.pi * 1e3 * time), 1e3)
    minus = tone_phasor(time, -np.sin(2 * math.pi * 1e3 * time), 1e3)
    assert abs(minus) == pytest.approx(abs(plus), rel=1e-6)
    assert abs(plus + minus) < 1e-6


def test_tone_at_twice_the_frequency_is_not_counted():
    time = record()
    assert abs(tone_phasor(time, np.sin(2 * math.pi * 2e3 * time), 1e3)) < 1e-3


def test_thd_of_known_harmonics():
    time = record()
    phase = 2 * math.pi * 1e3 * time
    signal = np.sin(phase) + 0.02 * np.sin(2 * phase) - 0.01 * np.cos(3 * phase)
    assert thd_percent(time, signal, 1e3) == pytest.approx(math.sqrt(5.0), rel=1e-3)


def test_thd_does_not_depend_on_harmonic_sign():
    time = record()
    phase = 2 * math.pi * 1e3 * time
    plus = thd_percent(time, np.sin(phase) + 0.03 * np.sin(2 * phase), 1e3)
    minus = thd_percent(time, np.sin(phase) - 0.03 * np.sin(2 * phase), 1e3)
    assert plus == pytest.approx(3.0, rel=1e-3)
    assert minus == pytest.approx(plus, rel=1e-6)


def test_thd_of_clean_sine_is_small():
    time = record()
    assert thd_percent(time, 0.5 + np.sin(2 * math.pi * 1e3 * time), 1e3) < 1e-3


def test_thd_at_wrong_fundamental_is_not_a_clean_figure():
    time = record()
    phase = 2 * math.pi * 2e3 * time
    assert thd_percent(time, np.sin(phase) + 0.01 * np.sin(2 * phase), 2e3) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        thd_percent(time, np.sin(phase), 1e3)


@pytest.mark.parametrize(
    "time, signal",
    [
        (np.linspace(0, 1e-3, 10), np.zeros(10)),
        (np.linspace(0, 1e-4, 100), np.zeros(100)),
        (np.linspace(1e-3, 0, 100), np.zeros(100)),
        (np.linspace(0, 2e-3, 100), np.full(100, math.nan)),
        (np.linspace(0, 2e-3, 100), np.zeros(99)),
    ],
)
def test_garbled_transient_fails(time, signal):
    with pytest.raises(MeasurementError):
        tone_phasor(time, signal, 1e3)


def test_read_table_complex_and_real_columns():
    table = read_table(CASES / "table_ac.dat")
    assert list(table) == ["frequency", "v(out)", "v(in)"]
    assert table["v(out)"][1] == pytest.approx(0.5 - 0.5j)
    assert table["v(in)"].dtype.kind == "f"


@pytest.mark.parametrize("name", ["table_garbled.dat", "table_short_row.dat", "table_header_only.dat", "missing.dat"])
def test_read_table_refuses_bad_file(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name)
