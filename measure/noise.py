import argparse

import numpy as np

from measure import MeasureError, band_index, grid_index, read_table, report, run

BOLTZMANN = 1.380649e-23
REFERENCE = 290.0  # K
BAND = (1.8e9, 2.1e9)
BAND_40 = (2.3e9, 2.4e9)
CENTRE = 2.0e9


def read(path):
    table = read_table(path)
    for name in ("frequency", "inoise_spectrum"):
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def noise_figure_db(inoise, resistance=50.0):
    inoise = np.asarray(inoise, dtype=float)
    if inoise.size == 0:
        raise MeasureError("no input noise values")
    if not np.all(np.isfinite(inoise)) or np.any(inoise <= 0):
        raise MeasureError("input noise must be positive and finite")
    if not resistance > 0:
        raise MeasureError(f"source resistance {resistance} is not positive")
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * REFERENCE * resistance))


def figures(frequency, nf_db, mode="hg"):
    frequency = np.asarray(frequency, dtype=float)
    nf_db = np.asarray(nf_db, dtype=float)
    if frequency.shape != nf_db.shape or frequency.ndim != 1:
        raise MeasureError("frequency and noise figure differ in shape")
    if not np.all(np.isfinite(nf_db)):
        raise MeasureError("noise figure not finite")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency not increasing")
    band = band_index(frequency, *BAND)
    if mode == "hg":
        return {
            "nf_max_db": nf_db[band].max(),
            "nf_2g_db": nf_db[grid_index(frequency, CENTRE)],
        }
    return {
        f"nf_{mode}_max_db": nf_db[band].max(),
        f"nf_{mode}_2g_db": nf_db[grid_index(frequency, CENTRE)],
    }


def spectrum_figures(path, mode="hg"):
    table = read(path)
    return figures(table["frequency"], noise_figure_db(table["inoise_spectrum"]), mode)


def band40_figures(path):
    table = read(path)
    frequency = np.asarray(table["frequency"], dtype=float)
    nf_db = noise_figure_db(table["inoise_spectrum"])
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency not increasing")
    return {"nf_b40_max_db": nf_db[band_index(frequency, *BAND_40)].max()}


def main():
    parser = argparse.ArgumentParser(description="Noise figure from an ngspice noise spectrum.")
    parser.add_argument("spectrum", help="high-gain wrdata file with frequency and inoise_spectrum")
    parser.add_argument("--low", help="low-gain wrdata file of the same form")
    parser.add_argument("--band40", help="high-gain wrdata file with BAND_HI high, judged over 2.3 to 2.4 GHz")
    arguments = parser.parse_args()
    results = spectrum_figures(arguments.spectrum)
    if arguments.low is not None:
        results.update(spectrum_figures(arguments.low, "lg"))
    if arguments.band40 is not None:
        results.update(band40_figures(arguments.band40))
    report(results)


if __name__ == "__main__":
    run(main)
