import argparse

import numpy as np

from measure import MeasureError, read_table, report, run
from measure.tran import column, phasor

FREQUENCY = 2e9
PERIODS = 20  # the window is the record's last 20 periods
DELAY = 1e-6  # the window opens no sooner after ENABLE rises


def tone_gain(table, frequency):
    """Gain from the incident wave to RF_OUT over the record's last PERIODS periods, in dB."""
    time = column(table, "time")
    stop = time[-1]
    incident = abs(phasor(time, column(table, "v(emf)", "emf"), stop, PERIODS, frequency)) / 2
    if incident == 0:
        raise MeasureError("the source carries no tone in the window")
    output = abs(phasor(time, column(table, "v(rf_out)", "rf_out"), stop, PERIODS, frequency))
    return 20 * np.log10(output / incident)


def rising_edge(time, drive):
    """First time the ENABLE drive rises through half its peak."""
    half = 0.5 * np.max(drive)
    high = drive > half
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if half <= 0 or not len(rises):
        raise MeasureError("ENABLE never rises")
    return time[rises[0] + 1]


def figures(wake, steady, frequency=FREQUENCY):
    time = column(wake, "time")
    rise = rising_edge(time, column(wake, "v(enable_drive)", "enable_drive"))
    opens = time[-1] - PERIODS / frequency
    if opens < rise + DELAY:
        raise MeasureError(f"the window opens {1e9 * (opens - rise):.1f} ns after ENABLE rises, under {1e9 * DELAY:.0f} ns")
    woken = tone_gain(wake, frequency)
    final = tone_gain(steady, frequency)
    return {"gain_wake_db": woken, "gain_final_db": final, "gain_wake_error_db": abs(final - woken),
            "window_ns": 1e9 * (opens - rise)}


def main():
    parser = argparse.ArgumentParser(description="Tone gain 1 us after ENABLE rises against the gain from the operating point")
    parser.add_argument("wake", help="record through the wake-up, ending with the tone window")
    parser.add_argument("steady", help="record from the operating point, ending with a window of the same length")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    args = parser.parse_args()
    report(figures(read_table(args.wake), read_table(args.steady), args.frequency))


if __name__ == "__main__":
    run(main)
