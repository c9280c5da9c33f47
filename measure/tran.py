import argparse

import numpy as np

from measure import MeasureError, read_table, report, run
from measure.spectrum import fundamental

FREQUENCY = 2e9
IDLE_WINDOW = 100e-9  # at the end of power-up
GAIN_PERIODS = 20
SETTLED = 0.05  # envelope within 5 % of its final value
STEADY = 0.01, 5e-9  # largest drift of the final value over the record's last 5 ns
IDLE_DRIFT = 0.01  # largest change of the supply current across the idle window, and to the tone record


def column(table, *names):
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"no column {' or '.join(names)}")


def average(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[inside][-1] - time[inside][0] < 0.9 * (stop - start):
        raise MeasureError(f"too few points from {start:g} to {stop:g} s")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def phasor(time, signal, stop, periods, frequency):
    """Fundamental over the whole periods that end at stop."""
    last = min(np.searchsorted(time, stop), len(time) - 1) + 1
    return fundamental(time[:last], signal[:last], frequency, stop - periods / frequency)


def tone_start(time, emf):
    peak = np.max(np.abs(emf))
    if peak <= 0:
        raise MeasureError("the source never carries a tone")
    return time[np.argmax(np.abs(emf) > 0.01 * peak)]


def falling_edge(time, drive):
    half = 0.5 * np.max(drive)
    high = drive > half
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if half <= 0 or not len(falls):
        raise MeasureError("the gain drive never falls")
    return time[falls[0] + 1]


def settling(time, output, switch, frequency):
    """Time from switch until the two-period envelope stays within SETTLED of its last value."""
    period = 1 / frequency
    ends = np.arange(switch + 2 * period, time[-1] + 1e-15, period / 2)
    if len(ends) < 8:
        raise MeasureError("too little record after the mode change")
    envelope = np.array([abs(phasor(time, output, end, 2, frequency)) for end in ends])
    final = envelope[-1]
    drift, span = STEADY
    if ends[-1] - ends[0] < 2 * span or abs(envelope[ends >= ends[-1] - span][0] / final - 1) > drift:
        raise MeasureError("the output has not settled by the end of the record")
    outside = np.flatnonzero(np.abs(envelope / final - 1) > SETTLED)
    if not len(outside):
        return ends[0] - period - switch
    return ends[outside[-1] + 1] - period - switch


def figures(ramp, table, frequency=FREQUENCY):
    time = column(table, "time")
    emf = column(table, "v(emf)", "emf")
    output = column(table, "v(rf_out)", "rf_out")
    drive = column(table, "v(gain_drive)", "gain_drive")
    supply = column(table, "i(vdd)")

    start = tone_start(time, emf)
    switch = falling_edge(time, drive)
    if not start + 2 * GAIN_PERIODS / frequency < switch < time[-1] - 2 * GAIN_PERIODS / frequency:
        raise MeasureError("the mode change leaves too little tone on either side")

    # IDLE CURRENTS AFTER POWER-UP
    ramp_time = column(ramp, "time")
    ramp_supply = column(ramp, "i(vdd)")
    ramp_core = column(ramp, "i(l.xdut.xls.l1)")
    end = ramp_time[-1]
    idle = (end - IDLE_WINDOW, end)
    fifth = IDLE_WINDOW / 5
    early, late = average(ramp_time, ramp_supply, idle[0], idle[0] + fifth), average(ramp_time, ramp_supply, end - fifth, end)
    if abs(late / early - 1) > IDLE_DRIFT:
        raise MeasureError(f"the supply current still moves by {100 * abs(late / early - 1):.1f} % at the end of power-up")
    result = {"idd_ma": -1e3 * average(ramp_time, ramp_supply, *idle),
              "core_ma": 1e3 * average(ramp_time, ramp_core, *idle)}

    # The tone record starts from the operating point, which must be the powered-up state.
    resting = -1e3 * average(time, supply, 0, start)
    if abs(resting / result["idd_ma"] - 1) > IDLE_DRIFT:
        raise MeasureError(f"the operating point draws {resting:.3f} mA against {result['idd_ma']:.3f} mA after power-up")

    # GAIN PER MODE
    # The incident wave is half the source EMF, since the source is matched.
    for mode, stop in (("hg", switch), ("lg", time[-1])):
        incident = abs(phasor(time, emf, stop, GAIN_PERIODS, frequency)) / 2
        result[f"gain_{mode}_db"] = 20 * np.log10(abs(phasor(time, output, stop, GAIN_PERIODS, frequency)) / incident)

    result["settle_ns"] = 1e9 * settling(time, output, switch, frequency)
    return result


def main():
    parser = argparse.ArgumentParser(description="Idle currents, tone gain per mode and settling of the mode change")
    parser.add_argument("ramp", help="power-up record")
    parser.add_argument("path", help="tone record from the operating point")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    args = parser.parse_args()
    report(figures(read_table(args.ramp), read_table(args.path), args.frequency))


if __name__ == "__main__":
    run(main)
