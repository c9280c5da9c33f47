import numpy as np

from measure import MeasureError, read_table

MINIMUM_PERIODS = 2
MINIMUM_POINTS = 50  # simulator points a period
RESAMPLE = 512  # uniform points a period


def read(path):
    return read_table(path)


def cubic_resample(time, signal, points):
    """Four-point Lagrange interpolation, accurate to the fourth order on a non-uniform grid."""
    first = np.clip(np.searchsorted(time, points, side="right") - 2, 0, len(time) - 4)
    stencil = first[:, None] + np.arange(4)
    nodes = time[stencil]
    values = signal[stencil]
    result = np.zeros(len(points))
    for node in range(4):
        weight = np.ones(len(points))
        for other in range(4):
            if other != node:
                weight *= (points - nodes[:, other]) / (nodes[:, node] - nodes[:, other])
        result += weight * values[:, node]
    return result


def fundamental(time, signal, frequency, start):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1 or len(time) != len(signal):
        raise MeasureError(f"time ({time.shape}) and signal ({signal.shape}) differ in length")
    if len(time) < 4:
        raise MeasureError("record too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time not increasing")
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not positive")
    if not np.isfinite(start):
        raise MeasureError(f"start {start} is not finite")

    # whole periods ending at the last point
    period = 1 / frequency
    begin = max(start, time[0])
    count = int(np.floor((time[-1] - begin) / period * (1 + 1e-12)))  # exact fit counts
    if count < MINIMUM_PERIODS:
        raise MeasureError(f"{(time[-1] - begin) / period:.2f} periods after {start:g} s, need {MINIMUM_PERIODS}")
    begin = time[-1] - count * period
    edges = begin + period * np.arange(count + 1)
    edges[-1] = time[-1]
    held = np.diff(np.searchsorted(time, edges, side="left"))
    if held.min() < MINIMUM_POINTS:
        raise MeasureError(f"a period holds {held.min()} points, need {MINIMUM_POINTS}")

    # DFT on a uniform grid
    # The simulator's steps are uneven, so the record is resampled by a cubic first.
    # At 200 points a period this keeps the phasor error near 1e-7.
    points = begin + period / RESAMPLE * np.arange(count * RESAMPLE)
    values = cubic_resample(time, signal, points)
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * points))
