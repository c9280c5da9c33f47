import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure import touchstone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PAD_S21_DB = 20 * np.log10(0.5)


def grid(start=0.1, stop=10.0, points=991):
    return skrf.Frequency(start, stop, points, unit="GHz")


def network(frequency, s11, s21, s12, s22):
    s = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, z0=50)


def pad(frequency):
    return network(frequency, 0, 0.5, 0.5, 0)


def shaped(frequency, s21_db, s11_db, k):
    """Network with the given S21, S11 and Rollett K, S22 held at zero."""
    s21 = 10 ** (s21_db / 20) * np.exp(-1j * frequency.f / 1e9)
    s11 = 10 ** (s11_db / 20)
    loop = k - np.sqrt(k**2 - (1 - s11**2))  # |S12 S21| for this K with S22 = 0
    return network(frequency, s11, s21, loop / np.abs(s21), 0)


def across(frequency, low, high, below, above):
    """Straight line from low at 1.8 GHz to high at 2.1 GHz, with worse values outside the band."""
    line = low + (high - low) * (frequency.f - 1.8e9) / 0.3e9
    return np.select([frequency.f < 1.8e9 - 1e3, frequency.f > 2.1e9 + 1e3], [below, above], line)


def bowl(frequency, least, centre):
    return least + 0.5 * ((frequency.f - centre) / 1e9) ** 2


def ramp_down(frequency, least):
    return least + 0.2 * (10e9 - frequency.f) / 1e9


def run_cli(*paths):
    return subprocess.run(
        [sys.executable, "-m", "measure.touchstone", *map(str, paths)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def parse(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# SYNTHETIC PAD

def test_synthetic_pad():
    result = touchstone.figures(pad(grid()), pad(grid()))
    assert result["s21_hg_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert result["s21_lg_2g_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert result["s11_hg_max_db"] < -40
    assert result["k_hg_min"] == pytest.approx(2.125, abs=1e-9)
    assert result["k_lg_min"] == pytest.approx(2.125, abs=1e-9)
    assert result["step_min_db"] == pytest.approx(0, abs=1e-12)


# NGSPICE PAD

@pytest.fixture(scope="module")
def ngspice_pad(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    completed = subprocess.run(
        ["ngspice", "-b", str(CASES / "pad_sparameters.sp")],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode == 0, completed.stderr
    return folder / "pad.s2p"


def test_ngspice_pad(ngspice_pad):
    pad_network = touchstone.read(ngspice_pad)
    assert pad_network.nports == 2
    assert len(pad_network.f) == 991
    result = touchstone.figures(pad_network, pad_network)
    assert result["s21_hg_min_db"] == pytest.approx(-6.02, abs=0.005)
    assert result["s21_hg_2g_db"] == pytest.approx(PAD_S21_DB, abs=1e-4)
    assert result["s11_hg_max_db"] < -40
    assert result["s11_lg_max_db"] < -40
    assert result["k_hg_min"] == pytest.approx(2.125, abs=1e-6)


def test_cli_prints_figures(ngspice_pad):
    completed = run_cli(ngspice_pad, ngspice_pad)
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    assert set(printed) == {
        "s21_hg_min_db", "s21_lg_min_db", "s11_hg_max_db", "s11_lg_max_db", "step_min_db",
        "step_max_db", "k_hg_min", "k_lg_min", "s21_hg_2g_db", "s21_lg_2g_db",
        "s22_hg_2g_db", "s22_lg_2g_db",
    }
    assert printed["s21_lg_min_db"] == pytest.approx(PAD_S21_DB, abs=1e-4)
    assert printed["k_lg_min"] == pytest.approx(2.125, abs=1e-6)


# WORST OVER THE BAND

def assert_band_worst(result):
    assert result["s21_hg_min_db"] == pytest.approx(17, abs=1e-9)
    assert result["s21_lg_min_db"] == pytest.approx(7, abs=1e-9)
    assert result["s11_hg_max_db"] == pytest.approx(-15, abs=1e-9)
    assert result["s11_lg_max_db"] == pytest.approx(-12, abs=1e-9)
    assert result["step_min_db"] == pytest.approx(9, abs=1e-9)
    assert result["step_max_db"] == pytest.approx(12, abs=1e-9)


def test_worst_at_edges_rising_high_gain():
    frequency = grid()
    high = shaped(frequency, across(frequency, 17, 19, 12, 5), across(frequency, -20, -15, -3, -3), bowl(frequency, 1.6, 5e9))
    low = shaped(frequency, across(frequency, 8, 7, -2, 0), across(frequency, -12, -16, -3, -3), ramp_down(frequency, 2.4))
    result = touchstone.figures(high, low)
    assert_band_worst(result)
    assert result["k_hg_min"] == pytest.approx(1.6, abs=1e-9)
    assert result["k_lg_min"] == pytest.approx(2.4, abs=1e-9)
    assert result["s21_hg_2g_db"] == pytest.approx(17 + 4 / 3, abs=1e-9)
    assert result["s21_lg_2g_db"] == pytest.approx(8 - 2 / 3, abs=1e-9)


def test_worst_at_edges_falling_high_gain():
    frequency = grid()
    high = shaped(frequency, across(frequency, 19, 17, 12, 5), across(frequency, -15, -20, -3, -3), ramp_down(frequency, 1.7))
    low = shaped(frequency, across(frequency, 7, 8, -2, 0), across(frequency, -16, -12, -3, -3), bowl(frequency, 2.2, 3e9))
    result = touchstone.figures(high, low)
    assert_band_worst(result)
    assert result["k_hg_min"] == pytest.approx(1.7, abs=1e-9)
    assert result["k_lg_min"] == pytest.approx(2.2, abs=1e-9)


@pytest.mark.parametrize("high_s22, low_s22", [(0.1, 0.2), (0.2, 0.1)])
def test_s22_at_2ghz_per_mode(high_s22, low_s22):
    frequency = grid()
    off_centre = np.abs(frequency.f - 2e9) > 1e3
    high = network(frequency, 0, 0.5, 0.5, np.where(off_centre, 0.9, high_s22))
    low = network(frequency, 0, 0.5, 0.5, np.where(off_centre, 0.9, -1j * low_s22))
    result = touchstone.figures(high, low)
    assert result["s22_hg_2g_db"] == pytest.approx(20 * np.log10(high_s22), abs=1e-9)
    assert result["s22_lg_2g_db"] == pytest.approx(20 * np.log10(low_s22), abs=1e-9)


def test_k_beyond_span_is_ignored():
    frequency = grid(0.05, 12.0, 1196)
    k = np.where(frequency.f > 10.5e9, 1.2, 3.0)
    k[np.argmin(np.abs(frequency.f - 10e9))] = 1.9
    sample = shaped(frequency, np.full(len(k), 10.0), np.full(len(k), -20.0), k)
    result = touchstone.figures(sample, sample)
    assert result["k_hg_min"] == pytest.approx(1.9, abs=1e-9)


# BAD INPUT

@pytest.mark.parametrize(
    "content",
    [
        "",
        "# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 garbled 0 0\n",
        "# Hz S RI R 50\n1e9 0 0 0.5\n",
        "# Hz S RI R 50\n1e9 0 0\n2e9 0 0\n",
    ],
    ids=["empty", "garbled", "short", "one-port"],
)
def test_bad_file_fails(tmp_path, content):
    path = tmp_path / "bad.s2p"
    path.write_text(content)
    with pytest.raises(MeasureError):
        touchstone.read(path)
    completed = run_cli(path, path)
    assert completed.returncode != 0
    assert "error" in completed.stderr


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        touchstone.read(tmp_path / "absent.s2p")
    assert run_cli(tmp_path / "absent.s2p", tmp_path / "absent.s2p").returncode != 0


def test_one_port_fails(tmp_path):
    frequency = grid()
    skrf.Network(frequency=frequency, s=np.zeros(len(frequency.f)), z0=50).write_touchstone(str(tmp_path / "one"))
    with pytest.raises(MeasureError):
        touchstone.read(tmp_path / "one.s1p")


def test_grids_differ():
    with pytest.raises(MeasureError):
        touchstone.figures(pad(grid()), pad(grid(0.1, 10.0, 1981)))


@pytest.mark.parametrize(
    "frequency",
    [grid(0.1, 10.0, 1415), grid(1.0, 10.0, 901), grid(0.1, 5.0, 491)],
    ids=["band-edge-missing", "low-end-short", "high-end-short"],
)
def test_bad_grid_fails(frequency):
    with pytest.raises(MeasureError):
        touchstone.figures(pad(frequency), pad(frequency))


# BAND 40

def across_band_40(frequency, low, high, outside):
    """Straight line from low at 2.3 GHz to high at 2.4 GHz, with another value outside."""
    line = low + (high - low) * (frequency.f - 2.3e9) / 0.1e9
    inside = (frequency.f >= 2.3e9 - 1e3) & (frequency.f <= 2.4e9 + 1e3)
    return np.where(inside, line, outside)


@pytest.mark.parametrize("rising", [True, False])
def test_band_40_figures_read_2_3_to_2_4_ghz_only(rising):
    frequency = grid()
    ends = (16, 18) if rising else (18, 16)
    high = shaped(frequency, across_band_40(frequency, *ends, 11), -20, 3.0)
    low = shaped(frequency, across_band_40(frequency, 7, 6, 1), -14, 5.0)
    result = touchstone.figures(high, low, touchstone.BAND_40, "_b40")
    assert result["s21_hg_b40_min_db"] == pytest.approx(16, abs=1e-9)
    assert result["s21_lg_b40_min_db"] == pytest.approx(6, abs=1e-9)
    assert result["step_b40_min_db"] == pytest.approx(9 if rising else 10, abs=1e-9)
    assert result["step_b40_max_db"] == pytest.approx(12 if rising else 11, abs=1e-9)
    assert result["s11_lg_b40_max_db"] == pytest.approx(-14, abs=1e-9)
    assert result["k_hg_b40_min"] == pytest.approx(3.0, abs=1e-9)
    assert "s21_hg_2g_db" not in result


def test_cli_prints_band_40_figures_apart(ngspice_pad, tmp_path):
    frequency = grid()
    band_40 = tmp_path / "band40.s2p"
    shaped(frequency, across_band_40(frequency, 14, 14, 3), -20, 3.0).write_touchstone(str(band_40.with_suffix("")))
    completed = run_cli(ngspice_pad, ngspice_pad, "--band40", band_40, ngspice_pad)
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    assert printed["s21_hg_min_db"] == pytest.approx(PAD_S21_DB, abs=1e-4)
    assert printed["s21_hg_b40_min_db"] == pytest.approx(14, abs=1e-6)
    assert printed["s21_lg_b40_min_db"] == pytest.approx(PAD_S21_DB, abs=1e-4)
    assert printed["step_b40_min_db"] == pytest.approx(14 - PAD_S21_DB, abs=1e-4)


def test_missing_band_40_file_fails(ngspice_pad, tmp_path):
    completed = run_cli(ngspice_pad, ngspice_pad, "--band40", tmp_path / "absent.s2p", ngspice_pad)
    assert completed.returncode != 0
    assert completed.stdout == ""
