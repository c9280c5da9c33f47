import argparse
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, report, run
from measure.intercept import cubic_fit
from measure.spectrum import fundamental, read

MODES = ("hg", "lg")
LEVELS = (1, 2, 3)
SPREAD_LIMIT = 0.10


def vector(table, name, path):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise MeasureError(f"{path}: no vector {name}")


def tone_level(path, frequency, start):
    """Incident amplitude and output phasor of one tone record, referred to the phase of the drive."""
    table = read(path)
    if "time" not in table:
        raise MeasureError(f"{path}: no time column")

    # The source EMF across a matched 50 ohm source is twice the incident wave.
    emf = fundamental(table["time"], vector(table, "emf", path), frequency, start)
    if emf == 0:
        raise MeasureError(f"{path}: no drive at {frequency:g} Hz")
    out = fundamental(table["time"], vector(table, "rf_out", path), frequency, start)
    return abs(emf) / 2, out * np.exp(-1j * np.angle(emf))


def mode_fit(folder, mode, frequency, start):
    levels = [tone_level(Path(folder) / f"tone_{mode}_{level}.txt", frequency, start) for level in LEVELS]
    incident, output = zip(*levels)
    return cubic_fit(incident, output)


def tone_arguments(description, folder):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", help=folder)
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--start", type=float, required=True, help="settling time before the DFT, s")
    return parser.parse_args()


def main():
    arguments = tone_arguments(
        "Gain and cubic coefficient per gain mode from single-tone runs.", "folder with tone_hg_N.txt and tone_lg_N.txt"
    )

    fits = {mode: mode_fit(arguments.folder, mode, arguments.frequency, arguments.start) for mode in MODES}
    figures = {}
    for mode, fit in fits.items():
        figures[f"tone_gain_{mode}_db"] = fit.gain_db
        figures[f"cubic_{mode}"] = abs(fit.a3)
        figures[f"cubic_phase_{mode}_deg"] = fit.phase_deg
        figures[f"cubic_spread_{mode}_pct"] = 100 * fit.spread
        figures[f"iip3_est_{mode}_dbm"] = fit.iip3_dbm
    report(figures)

    wide = [mode for mode, fit in fits.items() if fit.spread > SPREAD_LIMIT]
    if wide:
        for mode in wide:
            print(
                f"error: cubic coefficients of the {mode} level pairs differ by {100 * fits[mode].spread:.1f} %, "
                f"above {100 * SPREAD_LIMIT:.0f} %",
                file=sys.stderr,
            )
        sys.exit(1)


if __name__ == "__main__":
    run(main)
