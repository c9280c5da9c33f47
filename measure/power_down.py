import argparse

import numpy as np

from measure import MeasureError, read_table, report, run
from measure.tran import average, column

OFF_DELAY = 5e-6  # currents in power-down are read no sooner after ENABLE falls
OFF_WINDOW = 0.4e-6
OFF_MARGIN = 10e-9  # each window ends this long before its ENABLE edge
FINAL_WINDOW = 100e-9  # the final value is the mean over the record's last 100 ns
WAKE_RECORD = 1.5e-6  # least record after ENABLE rises
SETTLED = 0.05  # within 5 % of the final value
STEADY = 0.01  # largest change of the final value over the record's last 200 ns


def edges(time, drive):
    """Times at which the ENABLE drive falls through, and then rises through, half its peak."""
    half = 0.5 * np.max(drive)
    if half <= 0:
        raise MeasureError("the ENABLE drive is never high")
    high = drive > half
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if not len(falls):
        raise MeasureError("ENABLE never falls")
    rises = np.flatnonzero(~high[:-1] & high[1:])
    rises = rises[rises > falls[0]]
    if not len(rises):
        raise MeasureError("ENABLE never rises after it falls")
    return time[falls[0] + 1], time[rises[0] + 1]


def wake_time(time, signal, rise, name):
    """Time from rise until signal stays within SETTLED of its final value."""
    end = time[-1]
    final = average(time, signal, end - FINAL_WINDOW, end)
    earlier = average(time, signal, end - 2 * FINAL_WINDOW, end - FINAL_WINDOW)
    if final == 0 or abs(earlier / final - 1) > STEADY:
        raise MeasureError(f"the {name} has not settled by the end of the record")
    after = time >= rise
    outside = np.flatnonzero(after & (np.abs(signal / final - 1) > SETTLED))
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError(f"the {name} is still outside its final band at the end of the record")
    # Linear crossing of the band's edge between the last point outside and the first inside.
    edge = final * (1 + SETTLED * np.sign(signal[last] - final))
    t0, t1, v0, v1 = time[last], time[last + 1], signal[last], signal[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(crossing - rise, 0.0)


def figures(table):
    time = column(table, "time")
    drive = column(table, "v(enable_drive)", "enable_drive")
    supply = -column(table, "i(vsupply)")
    buffer = column(table, "i(vbuffer)")
    core = column(table, "i(l.xls.l1)")
    gate = column(table, "v(xcore.g1)", "xcore.g1")
    pin = column(table, "i(vpin)")

    fall, rise = edges(time, drive)
    if rise - fall < OFF_DELAY + OFF_WINDOW + OFF_MARGIN:
        raise MeasureError(f"ENABLE is low for {1e6 * (rise - fall):.2f} us, under {1e6 * (OFF_DELAY + OFF_WINDOW + OFF_MARGIN):.2f} us")
    if time[-1] - rise < WAKE_RECORD:
        raise MeasureError(f"the record runs {1e6 * (time[-1] - rise):.2f} us after ENABLE rises, under {1e6 * WAKE_RECORD:.1f} us")

    window = (rise - OFF_MARGIN - OFF_WINDOW, rise - OFF_MARGIN)
    result = {
        "idd_on_ma": 1e3 * average(time, supply, max(time[0], fall - OFF_MARGIN - 50e-9), fall - OFF_MARGIN),
        "idd_off_ua": 1e6 * average(time, supply, *window),
        "ibias_off_ua": 1e6 * average(time, pin, *window),
        "core_off_ua": 1e6 * average(time, core, *window),
    }

    wakes = {"core": wake_time(time, core, rise, "core current"),
             "buffer": wake_time(time, buffer, rise, "buffer current"),
             "gate": wake_time(time, gate, rise, "M1 gate")}
    for name, value in wakes.items():
        result[f"wake_{name}_ns"] = 1e9 * value
    result["wake_ns"] = 1e9 * max(wakes.values())
    result["core_ma"] = 1e3 * average(time, core, time[-1] - FINAL_WINDOW, time[-1])
    result["buffer_ma"] = 1e3 * average(time, buffer, time[-1] - FINAL_WINDOW, time[-1])
    return result


def main():
    parser = argparse.ArgumentParser(description="Currents in power-down and the wake-up after ENABLE rises")
    parser.add_argument("path", help="record of the power-down bench")
    args = parser.parse_args()
    report(figures(read_table(args.path)))


if __name__ == "__main__":
    run(main)
