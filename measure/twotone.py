import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, report, run
from measure.intercept import available_dbm
from measure.spectrum import period_phasors, read
from measure.tone import vector

MODES = ("hg", "lg")
LEVELS = (1, 2)  # increasing drive
LOAD = 50.0  # ohm
SETTLED_DB = 0.05  # largest change of any line between the last two common periods
EQUAL_TONES_DB = 0.1
MINIMUM_STEP_DB = 1.0  # least drive step for the IM3 slope
DRIVE_AT_TONES = 0.9  # least share of the EMF's power in the two tones


@dataclass(frozen=True)
class Tones:
    low: float
    high: float

    @property
    def spacing(self):
        return self.high - self.low

    @property
    def period(self):
        return 1 / self.spacing

    @property
    def im3_low(self):
        return 2 * self.low - self.high

    @property
    def im3_high(self):
        return 2 * self.high - self.low

    @property
    def lines(self):
        return (self.im3_low, self.low, self.high, self.im3_high)


def tone_plan(low, high):
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise MeasureError(f"tones {low:g} and {high:g} Hz must be positive and increasing")
    tones = Tones(float(low), float(high))
    harmonic = tones.low / tones.spacing
    if tones.im3_low <= 0 or abs(harmonic - round(harmonic)) > 1e-6:
        raise MeasureError(f"{low:g} Hz is not a whole multiple of the tone spacing, so the tones share no period")
    return tones


def power_dbm(phasor, resistance):
    magnitude = np.abs(phasor)
    if np.any(magnitude == 0):
        raise MeasureError("a spectral line is exactly zero")
    return 10 * np.log10(magnitude**2 / (2 * resistance) / 1e-3)


@dataclass(frozen=True)
class Level:
    pin_low_dbm: float  # available from the source, the tone at the lower frequency
    pin_high_dbm: float
    fund_low_dbm: float  # into the load
    fund_high_dbm: float
    im3_low_dbm: float
    im3_high_dbm: float

    @property
    def pin_dbm(self):
        return (self.pin_low_dbm + self.pin_high_dbm) / 2

    @property
    def iip3_low_dbm(self):
        return self.pin_low_dbm + (self.fund_low_dbm - self.im3_low_dbm) / 2

    @property
    def iip3_high_dbm(self):
        return self.pin_high_dbm + (self.fund_high_dbm - self.im3_high_dbm) / 2


def two_tone_level(path, tones, start):
    table = read(path)
    if "time" not in table:
        raise MeasureError(f"{path}: no time column")
    time = table["time"]
    try:
        source = vector(table, "emf", path)
        drive = period_phasors(time, source, tones.period, tones.lines, start)
        output = period_phasors(time, vector(table, "rf_out", path), tones.period, tones.lines, start)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error

    # drive, from the EMF of a 50 ohm source
    # The EMF across a matched source is twice the incident wave.
    emf = drive.mean(axis=0)
    if np.any(emf[1:3] == 0):
        raise MeasureError(f"{path}: no drive at one of the tones")

    # The deck and the post name the tones apart, so the tones must carry the drive.
    inside = time >= time[-1] - len(drive) * tones.period
    power = np.trapezoid(source[inside] ** 2, time[inside]) / (time[inside][-1] - time[inside][0])
    share = np.sum(np.abs(emf[1:3]) ** 2) / 2 / power
    if share < DRIVE_AT_TONES:
        raise MeasureError(
            f"{path}: the tones at {tones.low / 1e9:g} and {tones.high / 1e9:g} GHz carry {100 * share:.0f} % "
            f"of the drive, so the deck ran other tones"
        )
    pin_low, pin_high = available_dbm(np.abs(emf[1:3]) / 2)
    if abs(pin_low - pin_high) > EQUAL_TONES_DB:
        raise MeasureError(f"{path}: tones of {pin_low:.2f} and {pin_high:.2f} dBm are not equal")

    # settling, last common period against the one before
    try:
        last, previous = power_dbm(output[-1], LOAD), power_dbm(output[-2], LOAD)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error
    moved = np.abs(last - previous)
    if moved.max() > SETTLED_DB:
        line = tones.lines[int(np.argmax(moved))]
        raise MeasureError(
            f"{path}: the {line / 1e9:g} GHz line moves {moved.max():.3f} dB between the last two periods, "
            f"so the run has not settled"
        )

    im3_low, fund_low, fund_high, im3_high = power_dbm(output.mean(axis=0), LOAD)
    return Level(pin_low, pin_high, fund_low, fund_high, im3_low, im3_high)


def im3_slopes(weak, strong):
    """Rise of each IM3 line in dB per dB of drive, lower side first."""
    step_low = strong.pin_low_dbm - weak.pin_low_dbm
    step_high = strong.pin_high_dbm - weak.pin_high_dbm
    if min(step_low, step_high) < MINIMUM_STEP_DB:
        raise MeasureError(f"drive rises by {min(step_low, step_high):.2f} dB between levels, need {MINIMUM_STEP_DB:g}")
    return (
        (strong.im3_low_dbm - weak.im3_low_dbm) / step_low,
        (strong.im3_high_dbm - weak.im3_high_dbm) / step_high,
    )


def label(frequency):
    return f"{frequency / 1e6:.0f}"


def mode_figures(folder, mode, tones, start):
    levels = [two_tone_level(Path(folder) / f"twotone_{mode}_{level}.txt", tones, start) for level in LEVELS]
    figures = {}
    for number, level in zip(LEVELS, levels):
        key = f"{mode}_{number}"
        figures[f"pin_{key}_dbm"] = level.pin_dbm
        figures[f"pout_{label(tones.low)}_{key}_dbm"] = level.fund_low_dbm
        figures[f"pout_{label(tones.high)}_{key}_dbm"] = level.fund_high_dbm
        figures[f"pim3_{label(tones.im3_low)}_{key}_dbm"] = level.im3_low_dbm
        figures[f"pim3_{label(tones.im3_high)}_{key}_dbm"] = level.im3_high_dbm
        figures[f"iip3_lower_{key}_dbm"] = level.iip3_low_dbm
        figures[f"iip3_upper_{key}_dbm"] = level.iip3_high_dbm
    slope_low, slope_high = im3_slopes(*levels)
    figures[f"im3_slope_lower_{mode}"] = slope_low
    figures[f"im3_slope_upper_{mode}"] = slope_high
    return figures


def main():
    parser = argparse.ArgumentParser(description="Two-tone IM3 and input intercept per gain mode and drive level.")
    parser.add_argument("folder", help="folder with twotone_hg_N.txt and twotone_lg_N.txt")
    parser.add_argument("--tones", type=float, nargs=2, required=True, metavar="HZ", help="lower and upper tone")
    parser.add_argument("--start", type=float, required=True, help="settling time before the DFT, s")
    arguments = parser.parse_args()

    tones = tone_plan(*arguments.tones)
    figures = {}
    for mode in MODES:
        figures.update(mode_figures(arguments.folder, mode, tones, arguments.start))
    report(figures)


if __name__ == "__main__":
    run(main)
