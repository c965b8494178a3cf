"""Corner frequency of a low-pass response, from an AC sweep."""

import math

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)


class MeasurementError(ValueError):
    pass


def finite_number(text, what):
    """A printed or tabled figure as a finite float, or a MeasurementError that names it."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    return value


def _checked_sweep(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise MeasurementError("frequency and magnitude must be vectors of one length")
    if frequency.size < 3:
        raise MeasurementError("a sweep needs at least three points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("sweep holds a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    return frequency, magnitude


def corner_frequency(frequency, magnitude, passband_hz=None):
    """-3 dB frequency of a low-pass sweep against its passband.

    The passband is the first point, or the point interpolated at passband_hz.
    The corner is the first downward crossing of the passband less 3.01 dB.
    """
    frequency, magnitude = _checked_sweep(frequency, magnitude)
    level = 20.0 * np.log10(magnitude)
    log_frequency = np.log10(frequency)

    if passband_hz is None:
        reference = level[0]
    else:
        if not frequency[0] <= passband_hz <= frequency[-1]:
            raise MeasurementError("passband frequency lies outside the sweep")
        reference = float(np.interp(math.log10(passband_hz), log_frequency, level))

    threshold = reference - HALF_POWER_DB
    start = 0 if passband_hz is None else int(np.searchsorted(frequency, passband_hz))
    below = np.nonzero(level[start:] < threshold)[0]
    if below.size == 0:
        raise MeasurementError("response never falls 3 dB below its passband")
    index = start + int(below[0])
    if index == 0:
        raise MeasurementError("response starts below its own passband")

    if np.any(level[start:index] > reference + HALF_POWER_DB):
        raise MeasurementError("response rises more than 3 dB before its corner, not a low-pass")

    # 1/|H|^2 is linear in f^2 for one pole, so the crossing is exact there
    inverse_power = 10.0 ** ((reference - level[index - 1:index + 1]) / 10.0)
    squared = frequency[index - 1:index + 1] ** 2
    fraction = (2.0 - inverse_power[0]) / (inverse_power[1] - inverse_power[0])
    return float(math.sqrt(squared[0] + fraction * (squared[1] - squared[0])))


# far outside the gain row, so only a false operating point lands out here
PLAUSIBLE_DBOHM = (110.0, 130.0)


def check_passband(channel, magnitude):
    """Refuses a passband transimpedance that no working channel can have."""
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise MeasurementError(f"{channel} channel has no passband")
    level = 20.0 * math.log10(magnitude)
    if not PLAUSIBLE_DBOHM[0] <= level <= PLAUSIBLE_DBOHM[1]:
        raise MeasurementError(f"{channel} channel passes {level:.1f} dBOhm, so its operating point is false")


def first_order_corner(ratio, test_hz, reference_hz):
    """Corner of a first-order low-pass from |H(test)| / |H(reference)|.

    Exact for one real pole, so it carries the reference tone's own loss.
    """
    if not (math.isfinite(ratio) and 0.0 < ratio < 1.0):
        raise MeasurementError("ratio must lie between 0 and 1")
    if not 0.0 < reference_hz < test_hz:
        raise MeasurementError("the test tone must lie above the reference tone")
    squared = ratio * ratio
    if squared * test_hz ** 2 <= reference_hz ** 2:
        raise MeasurementError("ratio is below what one pole can give")
    return math.sqrt((reference_hz ** 2 - squared * test_hz ** 2) / (squared - 1.0))


def error_percent(measured, target):
    if not (math.isfinite(measured) and math.isfinite(target) and target != 0):
        raise MeasurementError("error needs finite values and a non-zero target")
    return 100.0 * (measured - target) / target
