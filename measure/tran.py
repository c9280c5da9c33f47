import argparse

import numpy as np

from measure import MeasureError, read_table, report, run
from measure.spectrum import fundamental

FREQUENCY = 2e9
BAND40_FREQUENCY = 2.35e9
IDLE_WINDOW = 100e-9  # at the end of power-up
GAIN_PERIODS = 20
SETTLED = 0.05  # envelope within 5 % of its final value
STEADY = 0.01, 5e-9  # largest drift of the final value over the record's last 5 ns
IDLE_DRIFT = 0.01  # largest change of the supply current across the idle window, and to the tone record
QUIET = 0.01, 2e-9  # largest change of the envelope over the 2 ns before the band change


def distinct_times(table):
    """The table without rows whose time the next row repeats.

    At a breakpoint ngspice may take steps near 1e-18 s, which wrdata prints as one time."""
    time = column(table, "time")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time runs backwards")
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in table.items()}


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


def edge(time, drive, rising, name, after=None):
    """First crossing of half the drive's peak in the given sense, after the given time."""
    half = 0.5 * np.max(drive)
    high = drive > half
    crossings = np.flatnonzero(~high[:-1] & high[1:] if rising else high[:-1] & ~high[1:])
    if after is not None:
        crossings = crossings[time[crossings + 1] > after]
    if half <= 0 or not len(crossings):
        raise MeasureError(f"the {name} drive never {'rises' if rising else 'falls'}")
    return time[crossings[0] + 1]


def falling_edge(time, drive):
    return edge(time, drive, False, "gain")


def settling(time, output, switch, frequency, stop=None):
    """Time from switch until the two-period envelope stays within SETTLED of its value at stop."""
    period = 1 / frequency
    stop = time[-1] if stop is None else stop
    ends = np.arange(switch + 2 * period, stop + 1e-15, period / 2)
    if len(ends) < 8:
        raise MeasureError("too little record after the change")
    envelope = np.array([abs(phasor(time, output, end, 2, frequency)) for end in ends])
    final = envelope[-1]
    drift, span = STEADY
    if ends[-1] - ends[0] < 2 * span or abs(envelope[ends >= ends[-1] - span][0] / final - 1) > drift:
        raise MeasureError(f"the output has not settled by {1e9 * stop:.2f} ns")
    outside = np.flatnonzero(np.abs(envelope / final - 1) > SETTLED)
    if not len(outside):
        return ends[0] - period - switch
    return ends[outside[-1] + 1] - period - switch


def settled_before(time, output, change, frequency, window):
    """Settling of a change, which must be over before the gain window that ends at window starts."""
    settle = settling(time, output, change, frequency, window)
    if change + settle > window - GAIN_PERIODS / frequency:
        raise MeasureError(f"the output settles {1e9 * settle:.2f} ns after a change, within the gain window after it")
    return settle


def figures(ramp, table, frequency=FREQUENCY, band40_frequency=BAND40_FREQUENCY):
    ramp, table = distinct_times(ramp), distinct_times(table)
    time = column(table, "time")
    emf = column(table, "v(emf)", "emf")
    output = column(table, "v(rf_out)", "rf_out")
    drive = column(table, "v(gain_drive)", "gain_drive")
    band_drive = column(table, "v(band_drive)", "band_drive")
    supply = column(table, "i(vdd)")

    # TONE SCHEDULE
    # 2 GHz in high gain, the mode change to low gain, back to high gain with the band-40 tone,
    # then the band change
    start = tone_start(time, emf)
    switch = falling_edge(time, drive)
    back = edge(time, drive, True, "gain", after=switch)
    band = edge(time, band_drive, True, "band")
    window, band40_window = GAIN_PERIODS / frequency, GAIN_PERIODS / band40_frequency
    if not start + 2 * window < switch < back - 2 * window:
        raise MeasureError("the mode change leaves too little tone on either side")
    if not back + QUIET[1] < band < time[-1] - 2 * band40_window:
        raise MeasureError("the band change leaves too little tone on either side")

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

    # GAIN PER MODE AND BAND
    # The incident wave is half the source EMF, since the source is matched.
    for name, stop, tone in (("hg", switch, frequency), ("lg", back, frequency), ("hg_b40", time[-1], band40_frequency)):
        incident = abs(phasor(time, emf, stop, GAIN_PERIODS, tone)) / 2
        if incident < 0.5 * np.max(np.abs(emf)) / 2:
            raise MeasureError(f"no {tone / 1e9:g} GHz tone before {1e9 * stop:.2f} ns")
        result[f"gain_{name}_db"] = 20 * np.log10(abs(phasor(time, output, stop, GAIN_PERIODS, tone)) / incident)

    # SETTLING
    result["settle_ns"] = 1e9 * settled_before(time, output, switch, frequency, back)
    drift, span = QUIET
    before = [abs(phasor(time, output, end, 2, band40_frequency)) for end in (band - span, band)]
    if abs(before[1] / before[0] - 1) > drift:
        raise MeasureError(f"the output changes by {100 * abs(before[1] / before[0] - 1):.1f} % in the 2 ns before the band change")
    result["band_settle_ns"] = 1e9 * settled_before(time, output, band, band40_frequency, time[-1])
    return result


def main():
    parser = argparse.ArgumentParser(
        description="Idle currents, tone gain per mode and band, and settling of the mode and band changes")
    parser.add_argument("ramp", help="power-up record")
    parser.add_argument("path", help="tone record from the operating point")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="tone before the band change, Hz")
    parser.add_argument("--band40-frequency", type=float, default=BAND40_FREQUENCY, help="tone across the band change, Hz")
    args = parser.parse_args()
    report(figures(read_table(args.ramp), read_table(args.path), args.frequency, args.band40_frequency))


if __name__ == "__main__":
    run(main)
