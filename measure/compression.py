from pathlib import Path

import numpy as np

from measure import MeasureError, report, run
from measure.intercept import available_dbm
from measure.tone import tone_arguments, tone_level

MODES = ("hg", "lg")
COMPRESSION_DB = 1.0
FLAT_DB = 0.05  # the two weakest levels must agree this closely to give the small-signal gain


def level_gain(path, frequency, start):
    """Incident amplitude and voltage gain of one tone record."""
    incident, output = tone_level(path, frequency, start)
    return incident, abs(output) / incident


def compression_point(incident, gain):
    """Small-signal gain in dB and the available input power in dBm where the gain is 1 dB down."""
    incident = np.asarray(incident, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if incident.shape != gain.shape or len(incident) < 3:
        raise MeasureError("need at least 3 levels with a gain each")
    if np.any(incident <= 0) or np.any(gain <= 0):
        raise MeasureError("level or gain not positive")
    order = np.argsort(incident)
    power, gain_db = available_dbm(incident[order]), 20 * np.log10(gain[order])
    if np.any(np.diff(power) == 0):
        raise MeasureError("repeated drive level")
    if abs(gain_db[1] - gain_db[0]) > FLAT_DB:
        raise MeasureError("the weakest levels already differ in gain, so the sweep must start lower")

    # first level 1 dB down, interpolated in dB against the level below it
    small = gain_db[0]
    down = small - gain_db
    beyond = np.flatnonzero(down >= COMPRESSION_DB)
    if not len(beyond):
        raise MeasureError(f"the gain falls by at most {down.max():.2f} dB within the sweep")
    upper = beyond[0]
    lower = upper - 1
    fraction = (COMPRESSION_DB - down[lower]) / (down[upper] - down[lower])
    return small, power[lower] + fraction * (power[upper] - power[lower])


def main():
    arguments = tone_arguments(
        "Input 1 dB compression per gain mode from single-tone runs.",
        "folder with compression_hg_*.txt and compression_lg_*.txt",
    )

    figures = {}
    for mode in MODES:
        paths = sorted(Path(arguments.folder).glob(f"compression_{mode}_*.txt"))
        if not paths:
            raise MeasureError(f"{arguments.folder}: no compression_{mode}_*.txt")
        levels = [level_gain(path, arguments.frequency, arguments.start) for path in paths]
        small, p1db = compression_point(*zip(*levels))
        figures[f"gain_{mode}_db"] = small
        figures[f"p1db_in_{mode}_dbm"] = p1db
    report(figures)


if __name__ == "__main__":
    run(main)
