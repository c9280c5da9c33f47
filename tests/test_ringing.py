import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import ringing

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-9
TIME = np.arange(0, 12001) * 1e-12


def after(shape):
    elapsed = np.maximum(TIME - STEP, 0)
    return np.where(TIME > STEP, shape(elapsed), 0.0)


def decaying(tau=2e-9):
    return after(lambda t: 10e-3 * np.exp(-t / tau))


def ringing_down(frequency=0.7e9, tau=3e-9):
    """Damped sine on a slower tail of the same sign, as the output coupling gives."""
    return after(lambda t: 10e-3 * np.exp(-t / tau) * np.sin(2 * np.pi * frequency * t) + 3e-3 * np.exp(-t / 5e-9))


def record(path, output):
    lines = ["time v(rf_out)"] + [f"{t:.6e} {v:.9e}" for t, v in zip(TIME, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(high, low):
    return subprocess.run(
        [sys.executable, "-m", "measure.ringing", str(high), str(low), "--step", str(STEP)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def parse(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# KNOWN RECORDS

def test_exponential_decays_without_ringing(tmp_path):
    result = ringing.figures(record(tmp_path / "step.txt", decaying()), STEP, "hg")
    assert result["step_peak_hg_mv"] == pytest.approx(10, rel=1e-3)
    assert result["step_decay_hg_db"] == pytest.approx(20 * np.log10(np.exp(-4)), abs=0.02)
    assert result["step_ring_hg_ghz"] == 0
    assert result["step_ring_end_hg_ns"] == pytest.approx(0, abs=0.01)


def test_damped_sine_on_a_tail(tmp_path):
    result = ringing.figures(record(tmp_path / "step.txt", ringing_down()), STEP, "lg")
    assert result["step_ring_lg_ghz"] == pytest.approx(0.7, rel=0.02)
    assert result["step_decay_lg_db"] < -20
    assert result["step_ring_end_lg_ns"] > 5


def test_growing_ring_reads_positive(tmp_path):
    growing = after(lambda t: 1e-3 * np.exp(t / 10e-9) * np.sin(2 * np.pi * 1e9 * t))
    result = ringing.figures(record(tmp_path / "step.txt", growing), STEP, "hg")
    assert result["step_decay_hg_db"] > 5
    assert result["step_ring_hg_ghz"] == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_modes_follow_their_files(tmp_path, swap):
    quiet = record(tmp_path / "quiet.txt", decaying())
    ringer = record(tmp_path / "ringer.txt", ringing_down())
    high, low = (ringer, quiet) if swap else (quiet, ringer)
    completed = run_cli(high, low)
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    ringing_mode, quiet_mode = ("hg", "lg") if swap else ("lg", "hg")
    assert printed[f"step_ring_{ringing_mode}_ghz"] == pytest.approx(0.7, rel=0.02)
    assert printed[f"step_ring_{quiet_mode}_ghz"] == 0


# BAD INPUT

def test_missing_file_fails(tmp_path):
    completed = run_cli(tmp_path / "absent.txt", tmp_path / "absent.txt")
    assert completed.returncode != 0
    assert "error" in completed.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(rf_out)\n0 0\n1e-12 garbled\n")
    completed = run_cli(path, path)
    assert completed.returncode != 0
    assert "error" in completed.stderr


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "step.txt", decaying())
    path.write_text("\n".join(path.read_text().splitlines()[:5001]) + "\n")
    with pytest.raises(MeasureError):
        ringing.figures(path, STEP, "hg")


def test_flat_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        ringing.figures(record(tmp_path / "step.txt", np.zeros(len(TIME))), STEP, "hg")
