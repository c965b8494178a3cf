"""Tables written by ngspice's wrdata, tone amplitudes and THD of transients."""

import math

import numpy as np

from corner import MeasurementError


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is one complex vector (real, imaginary).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")

    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a non-finite value")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def _uniform_window(time, signal, frequency, periods):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 16:
        raise MeasurementError("a transient needs matching time and signal vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("transient holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not (frequency > 0 and periods >= 1):
        raise MeasurementError("tone frequency and window must be positive")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError("record is shorter than the analysis window")
    points = 64 * int(periods) * 16
    grid = time[-1] - span + span * np.arange(points) / points
    return np.interp(grid, time, signal), points


def tone_phasor(time, signal, frequency, periods=1):
    """Complex amplitude of one tone over the last whole periods of a record."""
    samples, points = _uniform_window(time, signal, frequency, periods)
    phase = 2.0 * math.pi * periods * np.arange(points) / points
    return 2.0 * np.mean(samples * np.exp(-1j * phase))


def thd_percent(time, signal, frequency, periods=2, harmonics=9):
    """Total harmonic distortion over the last whole periods, in percent of the fundamental."""
    samples, points = _uniform_window(time, signal, frequency, periods)
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) / points
    bins = [periods * order for order in range(1, harmonics + 1) if periods * order < spectrum.size]
    if len(bins) < 3:
        raise MeasurementError("too few harmonics inside the record's bandwidth")
    fundamental = spectrum[bins[0]]
    if fundamental < 0.5 * math.sqrt(np.sum(spectrum[1:] ** 2)):
        raise MeasurementError("the record is not dominated by its fundamental")
    return 100.0 * math.sqrt(sum(spectrum[b] ** 2 for b in bins[1:])) / fundamental
