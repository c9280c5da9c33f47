import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure import stability

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def grid():
    return skrf.Frequency(0.1, 10.0, 991, unit="GHz")


def network(s11, s21, s12, s22, frequency=None):
    frequency = grid() if frequency is None else frequency
    s = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, z0=50)


def attenuator(mu):
    """Matched attenuator whose mu is 1 / a^2."""
    loss = 1 / np.sqrt(mu)
    return network(0, loss, loss, 0)


def dipped(least, at, floor=2.0):
    """mu of floor with a notch of the given depth at one frequency."""
    frequency = grid().f
    return np.where(np.abs(frequency - at) < 1e3, least, floor)


def run_cli(*paths):
    return subprocess.run(
        [sys.executable, "-m", "measure.stability", *map(str, paths)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# CLOSED FORMS

def test_matched_attenuator():
    mu = stability.edwards_sinsky(network(0, 0.5, 0.5, 0))
    assert mu == pytest.approx(np.full(991, 4.0), abs=1e-12)


def test_active_two_port_in_both_orders():
    # Delta = 0.5 * 0.2 - 0.3 * 2 = -0.5
    forward = stability.edwards_sinsky(network(0.5, 2.0, 0.3, 0.2))
    assert forward == pytest.approx(np.full(991, 0.75 / (0.45 + 0.6)), abs=1e-12)
    reverse = stability.edwards_sinsky(network(0.2, 0.3, 2.0, 0.5))
    assert reverse == pytest.approx(np.full(991, 0.96 / (0.6 + 0.6)), abs=1e-12)


# LEAST VALUE AND WHERE

def test_minimum_and_its_frequency():
    mu = np.minimum(dipped(1.2, 0.2e9), dipped(1.5, 3.7e9))
    result = stability.figures(attenuator(mu), attenuator(np.full(991, 3.0)))
    assert result["mu_hg_min"] == pytest.approx(1.2, abs=1e-9)
    assert result["mu_hg_min_ghz"] == pytest.approx(0.2, abs=1e-6)
    assert result["mu_hg_upper_min"] == pytest.approx(1.5, abs=1e-9)
    assert result["mu_hg_upper_ghz"] == pytest.approx(3.7, abs=1e-6)
    assert result["mu_lg_min"] == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("high_least, low_least", [(0.9, 1.4), (1.4, 0.9)])
def test_worse_mode_in_both_orders(high_least, low_least):
    high = attenuator(dipped(high_least, 2.5e9))
    low = attenuator(dipped(low_least, 6.0e9))
    result = stability.figures(high, low)
    assert result["mu_hg_min"] == pytest.approx(high_least, abs=1e-9)
    assert result["mu_lg_min"] == pytest.approx(low_least, abs=1e-9)
    assert result["mu_min"] == pytest.approx(0.9, abs=1e-9)
    assert result["mu_hg_min_ghz"] == pytest.approx(2.5, abs=1e-6)
    assert result["mu_lg_min_ghz"] == pytest.approx(6.0, abs=1e-6)


def test_match_and_gain_read_in_band_only():
    frequency = grid().f
    in_band = (frequency >= 1.8e9 - 1e3) & (frequency <= 2.1e9 + 1e3)
    high = network(np.where(in_band, 0.3, 0.9), np.where(in_band, 5.0, 0.5), 0.01, 0.1)
    low = network(np.where(in_band, 0.2, 0.9), 1.0, 0.01, 0.1)
    result = stability.figures(high, low)
    assert result["s11_hg_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-9)
    assert result["s11_lg_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    assert result["s21_hg_min_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-9)


# NGSPICE PAD THROUGH THE COMMAND LINE

def test_cli_on_ngspice_pad(tmp_path):
    completed = subprocess.run(
        ["ngspice", "-b", str(CASES / "pad_sparameters.sp")],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode == 0, completed.stderr
    completed = run_cli(tmp_path / "pad.s2p", tmp_path / "pad.s2p")
    assert completed.returncode == 0, completed.stderr
    printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(printed["mu_min"]) == pytest.approx(4.0, abs=1e-4)
    assert float(printed["s21_hg_min_db"]) == pytest.approx(-6.02, abs=0.005)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    completed = run_cli(tmp_path / "absent.s2p", tmp_path / "absent.s2p")
    assert completed.returncode != 0
    assert "error" in completed.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 garbled 0 0\n")
    completed = run_cli(path, path)
    assert completed.returncode != 0
    assert "error" in completed.stderr


def test_one_port_fails(tmp_path):
    frequency = grid()
    skrf.Network(frequency=frequency, s=np.zeros(len(frequency.f)), z0=50).write_touchstone(str(tmp_path / "one"))
    completed = run_cli(tmp_path / "one.s1p", tmp_path / "one.s1p")
    assert completed.returncode != 0
    assert "2-port" in completed.stderr


def test_grids_differ():
    other = skrf.Frequency(0.1, 10.0, 1981, unit="GHz")
    with pytest.raises(MeasureError):
        stability.figures(attenuator(np.full(991, 2.0)), network(0, 0.5, 0.5, 0, other))


# BAND 40

@pytest.mark.parametrize("high_least, low_least", [(0.95, 1.3), (1.3, 0.95)])
def test_band_40_mu_per_mode(high_least, low_least):
    result = stability.band40_figures(attenuator(dipped(high_least, 3.0e9)), attenuator(dipped(low_least, 7.0e9)))
    assert result["mu_hg_b40_min"] == pytest.approx(high_least, abs=1e-9)
    assert result["mu_lg_b40_min"] == pytest.approx(low_least, abs=1e-9)
    assert result["mu_hg_b40_min_ghz"] == pytest.approx(3.0, abs=1e-6)
    assert result["mu_lg_b40_min_ghz"] == pytest.approx(7.0, abs=1e-6)


def test_band_40_match_and_gain_read_in_band_40_only():
    frequency = grid().f
    in_band = (frequency >= 2.3e9 - 1e3) & (frequency <= 2.4e9 + 1e3)
    high = network(np.where(in_band, 0.25, 0.9), np.where(in_band, 4.0, 0.5), 0.01, 0.1)
    low = network(np.where(in_band, 0.125, 0.9), 1.0, 0.01, 0.1)
    result = stability.band40_figures(high, low)
    assert result["s11_hg_b40_max_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-9)
    assert result["s11_lg_b40_max_db"] == pytest.approx(20 * np.log10(0.125), abs=1e-9)
    assert result["s21_hg_b40_min_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-9)


def test_missing_band_40_file_fails(tmp_path):
    completed = subprocess.run(
        ["ngspice", "-b", str(CASES / "pad_sparameters.sp")],
        cwd=tmp_path, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode == 0, completed.stderr
    pad = tmp_path / "pad.s2p"
    completed = run_cli(pad, pad, "--band40", pad, tmp_path / "absent.s2p")
    assert completed.returncode != 0
    assert completed.stdout == ""
    completed = run_cli(pad, pad, "--band40", pad, pad)
    assert completed.returncode == 0, completed.stderr
    printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(printed["mu_lg_b40_min"]) == pytest.approx(4.0, abs=1e-4)
