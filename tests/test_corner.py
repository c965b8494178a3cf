import math

import numpy as np
import pytest

from corner import (
    MeasurementError,
    check_passband,
    corner_frequency,
    error_percent,
    first_order_corner,
)


def first_order(frequency, corner_hz, gain=1.0):
    return gain / (1.0 + 1j * frequency / corner_hz)


def sweep(points_per_decade=20):
    return np.logspace(0, 6, 6 * points_per_decade + 1)


@pytest.mark.parametrize("corner_hz", [3e3, 20e3, 100e3, 17.3e3])
def test_first_order_corner_found(corner_hz):
    frequency = sweep()
    found = corner_frequency(frequency, first_order(frequency, corner_hz))
    assert found == pytest.approx(corner_hz, rel=2e-4)


def test_corner_misplaced_by_two_is_caught():
    frequency = sweep()
    found = corner_frequency(frequency, first_order(frequency, 10e3))
    assert found == pytest.approx(10e3, rel=2e-4)
    assert error_percent(found, 20e3) == pytest.approx(-50.0, abs=0.05)


def test_sign_of_gain_does_not_matter():
    frequency = sweep()
    found = corner_frequency(frequency, -first_order(frequency, 20e3, gain=1e6))
    assert found == pytest.approx(20e3, rel=2e-4)


def test_high_pass_is_refused():
    frequency = sweep()
    high_pass = 1j * frequency / 20e3 / (1.0 + 1j * frequency / 20e3)
    with pytest.raises(MeasurementError):
        corner_frequency(frequency, high_pass)


def test_passband_point_moves_the_reference():
    frequency = sweep()
    response = first_order(frequency, 20e3) * (1.0 + 0.5 / (1.0 + (frequency / 10.0) ** 2))
    found = corner_frequency(frequency, response, passband_hz=1e3)
    assert found == pytest.approx(math.sqrt(20e3 ** 2 + 2 * 1e3 ** 2), rel=2e-4)
    assert corner_frequency(frequency, response) < 10e3


@pytest.mark.parametrize(
    "frequency, magnitude",
    [
        ([1.0, 2.0], [1.0, 0.5]),
        ([1.0, 2.0, 3.0], [1.0, 0.5]),
        ([1.0, 3.0, 2.0], [1.0, 0.9, 0.1]),
        ([1.0, 2.0, 3.0], [1.0, math.nan, 0.1]),
        ([0.0, 2.0, 3.0], [1.0, 0.9, 0.1]),
        ([1.0, 2.0, 3.0], [1.0, 0.0, 0.1]),
        ([1.0, 2.0, 3.0], [1.0, 0.9, 0.8]),
    ],
)
def test_garbled_sweep_fails(frequency, magnitude):
    with pytest.raises(MeasurementError):
        corner_frequency(frequency, magnitude)


def test_passband_outside_sweep_fails():
    frequency = sweep()
    with pytest.raises(MeasurementError):
        corner_frequency(frequency, first_order(frequency, 20e3), passband_hz=0.1)


@pytest.mark.parametrize("corner_hz", [15e3, 20e3, 26e3])
def test_two_tone_estimate_is_exact_for_one_pole(corner_hz):
    ratio = abs(first_order(20e3, corner_hz)) / abs(first_order(1e3, corner_hz))
    assert first_order_corner(ratio, 20e3, 1e3) == pytest.approx(corner_hz, rel=1e-9)


def test_two_tone_estimate_keeps_reference_loss():
    corner_hz = 20e3
    ratio_without_reference = abs(first_order(20e3, corner_hz))
    assert first_order_corner(ratio_without_reference, 20e3, 1e3) < corner_hz * 0.999


@pytest.mark.parametrize("ratio", [1.0, 1.2, 0.0, -0.5, math.nan, 0.01])
def test_two_tone_estimate_refuses_impossible_ratio(ratio):
    with pytest.raises(MeasurementError):
        first_order_corner(ratio, 20e3, 1e3)


def test_error_percent_sign():
    assert error_percent(20.8e3, 20e3) == pytest.approx(4.0)
    assert error_percent(19.2e3, 20e3) == pytest.approx(-4.0)


@pytest.mark.parametrize("magnitude", [1.02e6, 0.87e6, 1.15e6])
def test_passband_of_a_working_channel_passes(magnitude):
    check_passband("20k", magnitude)


@pytest.mark.parametrize("magnitude", [1.8e4, 5e6, 0.0, math.nan])
def test_passband_of_a_false_operating_point_fails(magnitude):
    with pytest.raises(MeasurementError):
        check_passband("20k", magnitude)
