import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError, report, run
from measure.intercept import CubicFit, cubic_check, cubic_fit
from measure.spectrum import fundamental, read

MODES = ("hg", "lg")
LEVELS = (1, 2, 3)
CHECK_LIMIT = 0.10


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


@dataclass(frozen=True)
class CheckedFit:
    fit: CubicFit
    check: float  # miss at the middle level over the compression predicted there

    @property
    def expansive(self):
        return bool(np.real(self.fit.a3 / self.fit.a1) >= 0)


def checked_fit(levels):
    """Cubic through the outer two of three (incident, output phasor) levels, checked at the middle one."""
    if len(levels) != 3:
        raise MeasureError(f"{len(levels)} levels, need 3")
    (low, low_out), (middle, middle_out), (high, high_out) = sorted(levels, key=lambda level: level[0])
    fit = cubic_fit([low, high], [low_out, high_out])
    return CheckedFit(fit, cubic_check(fit, middle, middle_out))


def mode_fit(folder, mode, frequency, start):
    return checked_fit([tone_level(Path(folder) / f"tone_{mode}_{level}.txt", frequency, start) for level in LEVELS])


def tone_arguments(description, folder):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", help=folder)
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency, Hz")
    parser.add_argument("--start", type=float, required=True, help="settling time before the DFT, s")
    return parser.parse_args()


def main():
    arguments = tone_arguments(
        "Gain and cubic coefficient per gain mode from single tones at three levels.", "folder with tone_hg_N.txt and tone_lg_N.txt"
    )

    fits = {mode: mode_fit(arguments.folder, mode, arguments.frequency, arguments.start) for mode in MODES}
    figures = {}
    for mode, checked in fits.items():
        figures[f"tone_gain_{mode}_db"] = checked.fit.gain_db
        figures[f"cubic_{mode}"] = abs(checked.fit.a3)
        figures[f"cubic_phase_{mode}_deg"] = checked.fit.phase_deg
        figures[f"cubic_check_{mode}_pct"] = 100 * checked.check
        figures[f"iip3_est_{mode}_dbm"] = checked.fit.iip3_dbm
    report(figures)

    missed = [mode for mode, checked in fits.items() if checked.check > CHECK_LIMIT]
    if missed:
        for mode in missed:
            print(
                f"error: the {mode} fit misses the middle level by {100 * fits[mode].check:.1f} % of its compression there, "
                f"above {100 * CHECK_LIMIT:.0f} %",
                file=sys.stderr,
            )
        sys.exit(1)


if __name__ == "__main__":
    run(main)
