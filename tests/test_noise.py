import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def pad_deck(folder, temperature):
    """Copy of the pad deck at the given temperature, including the bench's own noise path."""
    lines = []
    for line in (CASES / "pad_noise.sp").read_text().splitlines():
        if line.startswith(".temp"):
            line = f".temp {temperature}"
        elif line.startswith(".include"):
            line = f".include {ROOT / 'benches' / 'noise_path.spice'}"
        lines.append(line)
    deck = folder / "pad_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def write_spectrum(path, frequency, inoise):
    rows = [" frequency       inoise_spectrum onoise_spectrum"]
    rows += [f" {f:.8e}  {value:.8e}  {value / 4:.8e} " for f, value in zip(frequency, inoise)]
    path.write_text("\n".join(rows) + "\n")


def inoise_for(nf_db, resistance=50.0):
    return np.sqrt(4 * BOLTZMANN * 290 * resistance * 10 ** (np.asarray(nf_db) / 10))


def run_cli(path, *options):
    return subprocess.run(
        [sys.executable, "-m", "measure.noise", str(path), *map(str, options)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# MATCHED PAD

@pytest.mark.parametrize("celsius, expected", [(85, 6.7256), (-40, 5.3300)])
def test_pad_through_noise_path(tmp_path, celsius, expected):
    kelvin = celsius + 273.15
    assert 10 * np.log10(1 + 3 * kelvin / 290) == pytest.approx(expected, abs=1e-4)

    deck = pad_deck(tmp_path, celsius)
    completed = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    table = noise.read(tmp_path / "noise_spectrum.txt")
    result = noise.figures(table["frequency"], noise.noise_figure_db(table["inoise_spectrum"]))
    assert result["nf_max_db"] == pytest.approx(expected, abs=0.01)
    assert result["nf_2g_db"] == pytest.approx(expected, abs=0.01)

    completed = run_cli(tmp_path / "noise_spectrum.txt")
    assert completed.returncode == 0, completed.stderr
    printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert set(printed) == {"nf_max_db", "nf_2g_db"}
    assert float(printed["nf_max_db"]) == pytest.approx(expected, abs=0.01)


# KNOWN ANSWERS

def test_noise_figure_of_known_factor():
    # Twice the source's own noise power is 3.01 dB, 50 ohm by default.
    assert noise.noise_figure_db(inoise_for(10 * np.log10(2))) == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_figure_db(np.sqrt(4 * BOLTZMANN * 290 * 50 * 2)) == pytest.approx(3.0103, abs=1e-4)
    assert noise.noise_figure_db(np.sqrt(4 * BOLTZMANN * 290 * 200), resistance=200) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["worst-at-top", "worst-at-bottom"])
def test_worst_over_band(rising):
    frequency = 1.7e9 + 10e6 * np.arange(51)
    across = (frequency - 1.8e9) / 0.3e9
    nf_db = 2.0 + (across if rising else 1 - across)
    nf_db[(frequency < 1.8e9 - 1e3) | (frequency > 2.1e9 + 1e3)] = 9.0
    result = noise.figures(frequency, nf_db)
    assert result["nf_max_db"] == pytest.approx(3.0, abs=1e-9)
    assert result["nf_2g_db"] == pytest.approx(2 + 2 / 3 if rising else 2 + 1 / 3, abs=1e-9)


@pytest.mark.parametrize("high_db, low_db", [(1.5, 2.5), (2.5, 1.5)])
def test_low_gain_spectrum_read_apart(tmp_path, high_db, low_db):
    frequency = 1.8e9 + 10e6 * np.arange(31)
    write_spectrum(tmp_path / "high.txt", frequency, inoise_for(np.full(31, high_db)))
    write_spectrum(tmp_path / "low.txt", frequency, inoise_for(np.full(31, low_db)))
    completed = run_cli(tmp_path / "high.txt", "--low", tmp_path / "low.txt")
    assert completed.returncode == 0, completed.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}
    assert set(printed) == {"nf_max_db", "nf_2g_db", "nf_lg_max_db", "nf_lg_2g_db"}
    assert printed["nf_2g_db"] == pytest.approx(high_db, abs=1e-6)
    assert printed["nf_lg_2g_db"] == pytest.approx(low_db, abs=1e-6)


def test_missing_low_gain_spectrum_fails(tmp_path):
    frequency = 1.8e9 + 10e6 * np.arange(31)
    write_spectrum(tmp_path / "high.txt", frequency, inoise_for(np.full(31, 2.0)))
    completed = run_cli(tmp_path / "high.txt", "--low", tmp_path / "low.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read(tmp_path / "noise_spectrum.txt")
    completed = run_cli(tmp_path / "noise_spectrum.txt")
    assert completed.returncode != 0
    assert "error" in completed.stderr


def test_missing_column_fails(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" frequency       onoise_spectrum\n 2.0e9  1e-9\n")
    with pytest.raises(MeasureError):
        noise.read(path)
    assert run_cli(path).returncode != 0


@pytest.mark.parametrize(
    "text",
    [" frequency inoise_spectrum onoise_spectrum\n 2.0e9 1e-9 oops\n", " frequency inoise_spectrum\n", ""],
    ids=["garbled", "no-rows", "empty"],
)
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise.read(path)
    assert run_cli(path).returncode != 0


@pytest.mark.parametrize(
    "frequency",
    [1.81e9 + 10e6 * np.arange(30), 1.8e9 + 10e6 * np.arange(30), 1.8e9 + 7e6 * np.arange(43)],
    ids=["low-edge", "high-edge", "centre"],
)
def test_missing_grid_point_fails(frequency):
    with pytest.raises(MeasureError):
        noise.figures(frequency, np.full(len(frequency), 2.0))


@pytest.mark.parametrize("bad", [0.0, -1e-9, np.nan, np.inf])
def test_bad_noise_fails(tmp_path, bad):
    inoise = np.full(31, 1e-9)
    inoise[5] = bad
    with pytest.raises(MeasureError):
        noise.noise_figure_db(inoise)
    path = tmp_path / "noise_spectrum.txt"
    write_spectrum(path, 1.8e9 + 10e6 * np.arange(31), inoise)
    assert run_cli(path).returncode != 0


# BAND 40

@pytest.mark.parametrize("rising", [True, False])
def test_band_40_worst_over_2_3_to_2_4_ghz(tmp_path, rising):
    frequency = 1.8e9 + 10e6 * np.arange(31)
    write_spectrum(tmp_path / "high.txt", frequency, inoise_for(np.full(31, 2.0)))
    band_40 = 2.25e9 + 10e6 * np.arange(21)
    inside = (band_40 >= 2.3e9 - 1) & (band_40 <= 2.4e9 + 1)
    ramp = 2.0 + (band_40 - 2.3e9) / 0.1e9 if rising else 3.0 - (band_40 - 2.3e9) / 0.1e9
    write_spectrum(tmp_path / "band40.txt", band_40, inoise_for(np.where(inside, ramp, 5.0)))
    completed = run_cli(tmp_path / "high.txt", "--band40", tmp_path / "band40.txt")
    assert completed.returncode == 0, completed.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}
    assert printed["nf_b40_max_db"] == pytest.approx(3.0, abs=1e-6)
    assert printed["nf_max_db"] == pytest.approx(2.0, abs=1e-6)


def test_missing_band_40_spectrum_fails(tmp_path):
    frequency = 1.8e9 + 10e6 * np.arange(31)
    write_spectrum(tmp_path / "high.txt", frequency, inoise_for(np.full(31, 2.0)))
    completed = run_cli(tmp_path / "high.txt", "--band40", tmp_path / "band40.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""
