import argparse
import warnings
from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError, band_index, grid_index, report, run

BAND = (1.8e9, 2.1e9)
BAND_40 = (2.3e9, 2.4e9)
CENTRE = 2.0e9
SPAN = (0.1e9, 10e9)
TOLERANCE = 1e3  # Hz, grid match

# A perfect match has |S11| of exactly zero, so magnitudes are floored at -300 dB.
FLOOR = 1e-15


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports}-port, expected a 2-port")
    if len(network.f) == 0:
        raise MeasureError(f"{path}: no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: S-parameter not finite")
    if not np.all(np.diff(network.f) > 0):
        raise MeasureError(f"{path}: frequency not increasing")
    return network


def decibel(values):
    return 20 * np.log10(np.maximum(np.abs(values), FLOOR))


def rollett(network):
    s11, s12, s21, s22 = (network.s[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12 S21 is zero, so Rollett K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def figures(high, low, band=BAND, tag=""):
    """Figures over a band, named with the band's tag after the mode (s21_hg_b40_min_db)."""
    if high.nports != 2 or low.nports != 2:
        raise MeasureError("figures need two 2-port networks")
    frequency = high.f
    if len(low.f) != len(frequency) or np.any(np.abs(low.f - frequency) > TOLERANCE):
        raise MeasureError("high-gain and low-gain frequency grids differ")
    if frequency[0] > SPAN[0] + TOLERANCE or frequency[-1] < SPAN[1] - TOLERANCE:
        raise MeasureError(
            f"grid {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz does not span "
            f"{SPAN[0] / 1e9:g} to {SPAN[1] / 1e9:g} GHz"
        )
    inside = band_index(frequency, *band, TOLERANCE)
    span = (frequency >= SPAN[0] - TOLERANCE) & (frequency <= SPAN[1] + TOLERANCE)

    s21_high = decibel(high.s[:, 1, 0])
    s21_low = decibel(low.s[:, 1, 0])
    step = s21_high[inside] - s21_low[inside]
    result = {
        f"s21_hg{tag}_min_db": s21_high[inside].min(),
        f"s21_lg{tag}_min_db": s21_low[inside].min(),
        f"s11_hg{tag}_max_db": decibel(high.s[inside, 0, 0]).max(),
        f"s11_lg{tag}_max_db": decibel(low.s[inside, 0, 0]).max(),
        f"step{tag}_min_db": step.min(),
        f"step{tag}_max_db": step.max(),
        f"k_hg{tag}_min": rollett(high)[span].min(),
        f"k_lg{tag}_min": rollett(low)[span].min(),
    }
    if not tag:
        centre = grid_index(frequency, CENTRE, TOLERANCE)
        result.update({
            "s21_hg_2g_db": s21_high[centre],
            "s21_lg_2g_db": s21_low[centre],
            "s22_hg_2g_db": decibel(high.s[centre, 1, 1]),
            "s22_lg_2g_db": decibel(low.s[centre, 1, 1]),
        })
    return result


def main():
    parser = argparse.ArgumentParser(description="Reduce high-gain and low-gain Touchstone files to figures.")
    parser.add_argument("high", help="high-gain 2-port Touchstone file")
    parser.add_argument("low", help="low-gain 2-port Touchstone file")
    parser.add_argument("--band40", nargs=2, metavar=("HIGH", "LOW"),
                        help="high-gain and low-gain files with BAND_HI high, judged over 2.3 to 2.4 GHz")
    arguments = parser.parse_args()
    result = figures(read(arguments.high), read(arguments.low))
    if arguments.band40:
        high, low = (read(path) for path in arguments.band40)
        result.update(figures(high, low, BAND_40, "_b40"))
    report(result)


if __name__ == "__main__":
    run(main)
