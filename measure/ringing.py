import argparse

import numpy as np

from measure import MeasureError, read_table, report, run

WINDOW = 2e-9
LATE = 8e-9  # start of the late window after the step
SWING = 0.01  # of the early peak, the least swing that counts as ringing
LAST_TURNS = 4  # turning points that set the ring frequency, the last ones in the record


def window_peak(time, signal, start, length):
    inside = (time >= start) & (time <= start + length)
    if inside.sum() < 10 or time[inside][-1] - time[inside][0] < 0.9 * length:
        raise MeasureError(f"too few points from {start:g} to {start + length:g} s")
    return np.max(np.abs(signal[inside]))


def swings(signal, threshold):
    """Indices of the turning points after which the signal moves back by more than threshold."""
    turns = []
    direction = 0
    high = low = 0
    for index in range(1, len(signal)):
        if direction >= 0:
            if signal[index] > signal[high]:
                high = index
            if signal[high] - signal[index] > threshold:
                turns.append(high)
                direction, low = -1, index
                continue
        if direction <= 0:
            if signal[index] < signal[low]:
                low = index
            if signal[index] - signal[low] > threshold:
                turns.append(low)
                direction, high = 1, index
    return turns


def ringing(time, signal, threshold):
    """Ring frequency from the last swings larger than threshold (0 with too few), and when they end.

    The output also carries a slow tail through the output coupling, which can hold the ringing
    on one side of zero, so turning points are counted rather than zero crossings.
    """
    turns = swings(signal, threshold)
    if not turns:
        return 0.0, time[0]
    last = time[turns[-LAST_TURNS:]]
    if len(turns) < LAST_TURNS:
        return 0.0, last[-1]
    return (LAST_TURNS - 1) / (2 * (last[-1] - last[0])), last[-1]


def figures(path, step, mode):
    table = read_table(path)
    if "time" not in table or "v(rf_out)" not in table:
        raise MeasureError(f"{path}: needs columns time and v(rf_out)")
    time, output = table["time"], table["v(rf_out)"]
    if time[-1] < step + LATE + WINDOW:
        raise MeasureError(f"{path}: record ends at {time[-1]:g} s, before the late window")

    # Deviation from the level before the step
    before = output[time <= step]
    if len(before) == 0:
        raise MeasureError(f"{path}: no record before the step")
    deviation = output - before[-1]

    early = window_peak(time, deviation, step, WINDOW)
    late = window_peak(time, deviation, step + LATE, WINDOW)
    if early == 0:
        raise MeasureError(f"{path}: the output does not move after the step")

    # Swings counted from the first peak, so that the edge of the step itself is not ringing
    peak = np.flatnonzero((time >= step) & (np.abs(deviation) == early))[0]
    frequency, end = ringing(time[peak:], deviation[peak:], SWING * early)
    return {
        f"step_peak_{mode}_mv": early * 1e3,
        f"step_decay_{mode}_db": 20 * np.log10(max(late, 1e-15 * early) / early),
        f"step_ring_{mode}_ghz": frequency / 1e9,
        f"step_ring_end_{mode}_ns": (end - step) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description="Ring-down of RF_OUT after a supply step, in both gain modes.")
    parser.add_argument("high", help="high-gain record, columns time and v(rf_out)")
    parser.add_argument("low", help="low-gain record, columns time and v(rf_out)")
    parser.add_argument("--step", type=float, required=True, help="time of the supply step, s")
    arguments = parser.parse_args()
    result = figures(arguments.high, arguments.step, "hg")
    result.update(figures(arguments.low, arguments.step, "lg"))
    report(result)


if __name__ == "__main__":
    run(main)
