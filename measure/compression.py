from pathlib import Path

import numpy as np

from measure import MeasureError, report, run
from measure.intercept import available_dbm
from measure.spectrum import period_phasors, read
from measure.tone import tone_arguments, vector

MODES = ("hg", "lg")
COMPRESSION_DB = 1.0
FLAT_DB = 0.05  # the two weakest levels must agree this closely to give the small-signal gain
SETTLED_DB = 0.05  # gain of the first and last period after the start


def level_gain(path, frequency, start):
    """Incident amplitude and voltage gain of one tone record, over its whole periods after start."""
    table = read(path)
    if "time" not in table:
        raise MeasureError(f"{path}: no time column")
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency} is not positive")
    period = 1 / frequency

    # The source EMF across a matched 50 ohm source is twice the incident wave.
    emf = period_phasors(table["time"], vector(table, "emf", path), period, [frequency], start)[:, 0]
    if np.any(emf == 0):
        raise MeasureError(f"{path}: no drive at {frequency:g} Hz")
    out = period_phasors(table["time"], vector(table, "rf_out", path), period, [frequency], start)[:, 0]
    gain = np.abs(out) / np.abs(emf) * 2
    if np.any(gain <= 0):
        raise MeasureError(f"{path}: no output at {frequency:g} Hz")

    # A record cut before the tone settles must fail. Deep in compression the bias still drifts
    # by about 0.02 dB over the last four periods of 10 ns, which the limit lets pass.
    drift = abs(20 * np.log10(gain[-1] / gain[0]))
    if drift > SETTLED_DB:
        raise MeasureError(f"{path}: gain moves by {drift:.3f} dB over the periods after {start:g} s, not settled")
    return float(np.mean(np.abs(emf)) / 2), float(np.mean(np.abs(out)) / (np.mean(np.abs(emf)) / 2))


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

    # first level 1 dB down
    small = gain_db[0]
    down = small - gain_db
    beyond = np.flatnonzero(down >= COMPRESSION_DB)
    if not len(beyond):
        raise MeasureError(f"the gain falls by at most {down.max():.2f} dB within the sweep")
    upper = beyond[0]
    lower = upper - 1

    # The loss of gain bends sharply near 1 dB, so a straight line between levels 3 dB apart
    # reads up to 0.5 dB early. A quadratic through the bracketing pair and the neighbour
    # nearer the crossing holds to about 0.1 dB. It crosses 1 dB exactly once between the pair.
    if upper + 1 < len(power) and down[upper] - COMPRESSION_DB < COMPRESSION_DB - down[lower]:
        points = [lower, upper, upper + 1]
    else:
        points = [lower - 1, lower, upper]
    fit = np.polyfit(power[points], down[points] - COMPRESSION_DB, 2)
    roots = np.roots(fit)
    roots = roots[np.isreal(roots)].real
    inside = roots[(roots >= power[lower]) & (roots <= power[upper])]
    if len(inside) != 1:
        raise MeasureError("no single 1 dB crossing between the bracketing levels")
    return small, float(inside[0])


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
