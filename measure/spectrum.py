import numpy as np

from measure import MeasureError, read_table

MINIMUM_PERIODS = 2
MINIMUM_POINTS = 50  # simulator points a cycle of the fastest line
RESAMPLE = 512  # uniform points a cycle of the fastest line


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


def period_phasors(time, signal, period, frequencies, start):
    """Phasor of each line in each whole period after start, the periods ending at the last point."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.ndim != 1 or signal.ndim != 1 or len(time) != len(signal):
        raise MeasureError(f"time ({time.shape}) and signal ({signal.shape}) differ in length")
    if len(time) < 4:
        raise MeasureError("record too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds values that are not finite")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time not increasing")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period} is not positive")
    if frequencies.ndim != 1 or not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError(f"frequencies {frequencies} are not all positive")
    if not np.isfinite(start):
        raise MeasureError(f"start {start} is not finite")

    # whole periods ending at the last point
    begin = max(start, time[0])
    count = int(np.floor((time[-1] - begin) / period * (1 + 1e-12)))  # exact fit counts
    if count < MINIMUM_PERIODS:
        raise MeasureError(
            f"{(time[-1] - begin) / period:.2f} periods of {period * 1e9:g} ns after {start:g} s, need {MINIMUM_PERIODS}"
        )
    begin = time[-1] - count * period
    cycles = max(1, int(round(frequencies.max() * period)))  # of the fastest line in a period
    edges = begin + period / cycles * np.arange(count * cycles + 1)
    edges[-1] = time[-1]
    held = np.diff(np.searchsorted(time, edges, side="left"))
    if held.min() < MINIMUM_POINTS:
        raise MeasureError(
            f"a period of {frequencies.max() / 1e9:g} GHz holds {held.min()} points, need {MINIMUM_POINTS}"
        )

    # DFT of each period on a uniform grid
    # The simulator's steps are uneven, so the record is resampled by a cubic first.
    # Lines that are whole multiples of 1/period fall in no other line's bin.
    offsets = period * np.arange(RESAMPLE * cycles) / (RESAMPLE * cycles)
    phasors = np.empty((count, len(frequencies)), dtype=complex)
    for index in range(count):
        points = begin + index * period + offsets
        values = cubic_resample(time, signal, points)
        phasors[index] = 2 * np.mean(values * np.exp(-2j * np.pi * frequencies[:, None] * points), axis=1)
    return phasors


def fundamental(time, signal, frequency, start):
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not positive")
    return period_phasors(time, signal, 1 / frequency, [frequency], start).mean(axis=0)[0]
