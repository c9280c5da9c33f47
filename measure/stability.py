import argparse

import numpy as np

from measure import MeasureError, band_index, report, run
from measure.touchstone import BAND, BAND_40, SPAN, TOLERANCE, decibel, read

# Near 0.1 GHz both ports are almost lossless reflections and mu sits just above 1 whatever the
# design, so the least mu above 0.5 GHz is printed too, where the margin of the design shows.
UPPER = (0.5e9, 10e9)


def edwards_sinsky(network):
    """Single-test factor mu, port 1 taken as the input."""
    s11, s12, s21, s22 = (network.s[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu is undefined where S22 - Delta S11* and S12 S21 are both zero")
    return (1 - np.abs(s11) ** 2) / denominator


def least(network, span):
    mu = edwards_sinsky(network)[span]
    index = int(np.argmin(mu))
    return mu[index], network.f[span][index]


def figures(high, low):
    frequency = high.f
    if len(low.f) != len(frequency) or np.any(np.abs(low.f - frequency) > TOLERANCE):
        raise MeasureError("high-gain and low-gain frequency grids differ")
    span = band_index(frequency, *SPAN, TOLERANCE)
    upper = band_index(frequency, *UPPER, TOLERANCE)
    band = band_index(frequency, *BAND, TOLERANCE)

    mu_high, at_high = least(high, span)
    mu_low, at_low = least(low, span)
    upper_high, upper_at_high = least(high, upper)
    upper_low, upper_at_low = least(low, upper)
    return {
        "mu_hg_min": mu_high,
        "mu_lg_min": mu_low,
        "mu_min": min(mu_high, mu_low),
        "mu_hg_min_ghz": at_high / 1e9,
        "mu_lg_min_ghz": at_low / 1e9,
        "mu_hg_upper_min": upper_high,
        "mu_lg_upper_min": upper_low,
        "mu_hg_upper_ghz": upper_at_high / 1e9,
        "mu_lg_upper_ghz": upper_at_low / 1e9,
        "s11_hg_max_db": decibel(high.s[band, 0, 0]).max(),
        "s11_lg_max_db": decibel(low.s[band, 0, 0]).max(),
        "s21_hg_min_db": decibel(high.s[band, 1, 0]).min(),
    }


def band40_figures(high, low):
    """mu and match with BAND_HI high, named with _b40 after the mode."""
    frequency = high.f
    if len(low.f) != len(frequency) or np.any(np.abs(low.f - frequency) > TOLERANCE):
        raise MeasureError("high-gain and low-gain frequency grids differ")
    span = band_index(frequency, *SPAN, TOLERANCE)
    band = band_index(frequency, *BAND_40, TOLERANCE)

    mu_high, at_high = least(high, span)
    mu_low, at_low = least(low, span)
    return {
        "mu_hg_b40_min": mu_high,
        "mu_lg_b40_min": mu_low,
        "mu_hg_b40_min_ghz": at_high / 1e9,
        "mu_lg_b40_min_ghz": at_low / 1e9,
        "s11_hg_b40_max_db": decibel(high.s[band, 0, 0]).max(),
        "s11_lg_b40_max_db": decibel(low.s[band, 0, 0]).max(),
        "s21_hg_b40_min_db": decibel(high.s[band, 1, 0]).min(),
    }


def main():
    parser = argparse.ArgumentParser(description="Stability factor mu and match of the packaged LNA in both gain modes.")
    parser.add_argument("high", help="high-gain 2-port Touchstone file")
    parser.add_argument("low", help="low-gain 2-port Touchstone file")
    parser.add_argument("--band40", nargs=2, metavar=("HIGH", "LOW"),
                        help="high-gain and low-gain files with BAND_HI high, matched over 2.3 to 2.4 GHz")
    arguments = parser.parse_args()
    result = figures(read(arguments.high), read(arguments.low))
    if arguments.band40:
        result.update(band40_figures(*(read(path) for path in arguments.band40)))
    report(result)


if __name__ == "__main__":
    run(main)
