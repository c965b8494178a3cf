"""Variance of a long record against its prediction from an input PSD and a |H|^2 table."""

import math
from collections import namedtuple

import numpy as np

from corner import MeasurementError

# four standard errors, so a record that matches its prediction misses about once in 16000 comparisons
COVERAGE = 4.0

# below this many samples a variance says nothing about a channel
MINIMUM_SAMPLES = 64

# a time step may wander this much, relative, from the record's mean step before rows count as lost
STEP_SPREAD = 1e-3

Variance = namedtuple("Variance", "value samples seconds")
Prediction = namedtuple("Prediction", "variance bandwidth_hz")
Comparison = namedtuple("Comparison", "channel measured predicted difference tolerance met")


def read_record(path):
    """Notes and columns of a record.

    A record opens with optional note lines `# name value`, then a header line naming the columns,
    then one row of numbers per sample.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    notes = {}
    index = 0
    while index < len(lines) and lines[index][0].startswith("#"):
        words = " ".join(lines[index]).lstrip("#").split(maxsplit=1)
        if len(words) != 2:
            raise MeasurementError(f"{path} has a note without a name and a value")
        notes[words[0]] = words[1]
        index += 1
    if index >= len(lines):
        raise MeasurementError(f"{path} has no header")

    header, rows = lines[index], lines[index + 1:]
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path} names a column twice")
    if not rows:
        raise MeasurementError(f"{path} holds no data")

    data = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows):
        if len(row) != len(header):
            raise MeasurementError(f"{path} row {number + 1} has {len(row)} values for {len(header)} columns")
        try:
            data[number] = [float(value) for value in row]
        except ValueError:
            raise MeasurementError(f"{path} row {number + 1} is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a non-finite value")
    return notes, {name: data[:, column] for column, name in enumerate(header)}


def channel_variances(path, channels, settle_seconds, time_column="time"):
    """Notes of a record and each channel's variance over the record less its settling head."""
    notes, columns = read_record(path)
    for name in (time_column, *channels):
        if name not in columns:
            raise MeasurementError(f"{path} has no column {name}")
    if not (math.isfinite(settle_seconds) and settle_seconds >= 0):
        raise MeasurementError("the settling head must be a finite time, zero or more")

    time = columns[time_column]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} time does not rise")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if np.max(np.abs(steps - step)) > STEP_SPREAD * step:
        raise MeasurementError(f"{path} is not evenly sampled, so rows are lost")

    kept = time >= time[0] + settle_seconds
    samples = int(np.count_nonzero(kept))
    if samples < MINIMUM_SAMPLES:
        raise MeasurementError(
            f"{path} keeps {samples} samples after its {settle_seconds:g} s settling head, fewer than {MINIMUM_SAMPLES}"
        )
    seconds = samples * step
    variances = {
        channel: Variance(float(np.var(columns[channel][kept], ddof=1)), samples, seconds) for channel in channels
    }
    return notes, variances


def _checked_table(frequency, values, band_hz):
    frequency = np.asarray(frequency, dtype=float)
    values = [np.asarray(value, dtype=float) for value in values]
    if frequency.ndim != 1 or frequency.size < 2 or any(value.shape != frequency.shape for value in values):
        raise MeasurementError("a table needs a frequency vector and values of its length")
    if not all(np.all(np.isfinite(vector)) for vector in (frequency, *values)):
        raise MeasurementError("table holds a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("table frequencies must be positive and rising")
    if any(np.any(value < 0) for value in values):
        raise MeasurementError("a power table holds a negative value")

    low, high = band_hz
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasurementError("a band needs 0 < low < high")
    # the last point is often written at the Nyquist frequency itself, so rounding must not refuse it
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(
            f"table spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of the band {low:g} to {high:g} Hz"
        )
    return frequency, values


def _band_integral(frequency, density, band_hz):
    # trapezoids in log frequency, where a table written on a log grid is even
    position = np.log(frequency)
    low, high = np.log(band_hz[0]), np.log(band_hz[1])
    inside = (position > low) & (position < high)
    points = np.concatenate(([low], position[inside], [high]))
    return float(np.trapezoid(np.interp(points, position, density * frequency), points))


def band_power(frequency, density, band_hz):
    """Integral of a one-sided PSD table over a band, on the table's grid."""
    frequency, (density,) = _checked_table(frequency, [density], band_hz)
    return _band_integral(frequency, density, band_hz)


def predicted_variance(frequency, response_sq, input_psd, band_hz, added_psd=None):
    """Variance and equivalent bandwidth of an output, from its |H|^2 table and a one-sided input PSD.

    input_psd(f) is evaluated on the table's grid. added_psd, on the same grid, is a PSD that appears
    at the output on its own (a channel's own noise). The band is where the record holds power, from
    1/T (its mean removes the rest) to the Nyquist frequency, and the table must span it.
    The bandwidth B = (integral of P)^2 / (integral of P^2) of the output PSD P sets the tolerance.
    """
    extra = np.zeros_like(np.asarray(frequency, dtype=float)) if added_psd is None else added_psd
    frequency, (response_sq, extra) = _checked_table(frequency, [response_sq, extra], band_hz)
    source = np.asarray(input_psd(frequency), dtype=float)
    if source.shape != frequency.shape or not np.all(np.isfinite(source)) or np.any(source < 0):
        raise MeasurementError("the input PSD must be finite and not negative on the table's grid")

    output = source * response_sq + extra
    power = _band_integral(frequency, output, band_hz)
    if not power > 0:
        raise MeasurementError("the output holds no power in the band")
    bandwidth = power ** 2 / _band_integral(frequency, output ** 2, band_hz)
    return Prediction(power, bandwidth)


def relative_tolerance(samples, seconds, bandwidth_hz, coverage=COVERAGE):
    """Relative difference allowed between a measured and a predicted variance.

    The variance estimated from a Gaussian record of length T whose PSD has the equivalent bandwidth B
    has the relative standard error 1/sqrt(B T). A record of n samples does no better than sqrt(2/n),
    the error of n independent samples, which takes over once the samples lie further apart than 1/(2 B).
    The tolerance is coverage times the larger of the two.
    """
    if not (samples >= 2 and seconds > 0 and bandwidth_hz > 0 and coverage > 0):
        raise MeasurementError("a tolerance needs two samples or more, a length and a bandwidth")
    return coverage * math.sqrt(max(1.0 / (bandwidth_hz * seconds), 2.0 / samples))


def compare(channel, measured, prediction, coverage=COVERAGE):
    """A channel's measured variance against its prediction, met when the relative difference is within tolerance."""
    if not (math.isfinite(prediction.variance) and prediction.variance > 0):
        raise MeasurementError(f"{channel} has no positive predicted variance")
    if not (math.isfinite(measured.value) and measured.value >= 0):
        raise MeasurementError(f"{channel} has no measured variance")
    difference = (measured.value - prediction.variance) / prediction.variance
    tolerance = relative_tolerance(measured.samples, measured.seconds, prediction.bandwidth_hz, coverage)
    return Comparison(channel, measured.value, prediction.variance, difference, tolerance, abs(difference) <= tolerance)


def worst(comparisons):
    """The comparison whose difference uses the largest share of its tolerance, the first one on a tie."""
    if not comparisons:
        raise MeasurementError("no comparisons")
    return max(comparisons, key=lambda comparison: abs(comparison.difference) / comparison.tolerance)
