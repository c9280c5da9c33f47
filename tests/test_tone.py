import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2e9
START = 7e-9
STOP = 10e-9
LEVELS = (0.005, 0.012, 0.02)  # incident wave, V peak
INPUT_PHASES = (0.0, 50.0, -70.0)  # deg, one a level


def cubic_for(a1, iip3_dbm, phase_deg):
    """a3 at phase_deg from a1, sized for the intercept in dBm."""
    magnitude = (4 / 3) * abs(a1) / (10 ** (iip3_dbm / 10) * 1e-3 * 100)
    return magnitude * np.exp(1j * (np.angle(a1) + np.radians(phase_deg)))


MODES = {
    "hg": {"a1": 7.5 * np.exp(-1j * np.radians(100)), "iip3_dbm": -9.0, "phase_deg": 56.0},
    "lg": {"a1": 10 ** (7.5 / 20) * np.exp(-1j * np.radians(80)), "iip3_dbm": -11.0, "phase_deg": -150.0},
}


def write_tone(path, incident, input_phase_deg, a1, a3, a5=0.0, names=("v(emf)", "v(rf_out)")):
    steps = (1 / FREQUENCY / 200) * np.random.default_rng(int(incident * 1e4)).uniform(0.6, 1.4, 5000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= STOP]
    omega = 2 * np.pi * FREQUENCY
    drive = np.exp(1j * np.radians(input_phase_deg))
    gain = a1 + 0.75 * a3 * incident**2 + 0.625 * a5 * incident**4
    emf = np.real(2 * incident * drive * np.exp(1j * omega * time)) + 0.01 * incident * np.cos(3 * omega * time)
    out = np.real(incident * gain * drive * np.exp(1j * omega * time)) + 0.02 * incident * np.cos(2 * omega * time) + 1e-3
    rows = ["time".ljust(16) + "".join(name.ljust(16) for name in names)]
    rows += [f" {t:.8e}  {e: .8e}  {o: .8e}" for t, e, o in zip(time, emf, out)]
    path.write_text("\n".join(rows) + "\n")


def build(folder, fifth=None, names=("v(emf)", "v(rf_out)")):
    for mode, setting in MODES.items():
        a1 = setting["a1"]
        a3 = cubic_for(a1, setting["iip3_dbm"], setting["phase_deg"])
        a5 = -0.3 * a3 / max(LEVELS) ** 2 if mode == fifth else 0.0
        for level, (incident, phase) in enumerate(zip(LEVELS, INPUT_PHASES), 1):
            write_tone(folder / f"tone_{mode}_{level}.txt", incident, phase, a1, a3, a5, names)
    return folder


def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.tone", str(folder), "--frequency", str(FREQUENCY), "--start", str(START)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def parse(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# SYNTHETIC CUBIC

@pytest.mark.parametrize("names", [("v(emf)", "v(rf_out)"), ("EMF", "RF_OUT")], ids=["node-voltages", "plain-names"])
def test_printed_figures(tmp_path, names):
    completed = run_cli(build(tmp_path, names=names))
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    assert len(printed) == 10
    for mode, setting in MODES.items():
        a1 = setting["a1"]
        assert printed[f"tone_gain_{mode}_db"] == pytest.approx(20 * np.log10(abs(a1)), abs=0.01)
        assert printed[f"cubic_{mode}"] == pytest.approx(abs(cubic_for(a1, setting["iip3_dbm"], 0)), rel=0.01)
        assert printed[f"cubic_phase_{mode}_deg"] == pytest.approx(setting["phase_deg"], abs=0.5)
        assert printed[f"cubic_check_{mode}_pct"] == pytest.approx(0, abs=0.5)
        assert printed[f"iip3_est_{mode}_dbm"] == pytest.approx(setting["iip3_dbm"], abs=0.01)
    assert printed["tone_gain_hg_db"] == pytest.approx(17.50, abs=0.01)
    assert printed["tone_gain_lg_db"] == pytest.approx(7.50, abs=0.01)


def expected_check_pct(a3, a5):
    """A gain a1 + b s + c s^2 in s = A^2, fitted through the outer levels, misses the middle one
    by c (s - s1)(s - s3) and predicts a compression of (b + c (s1 + s3)) s there."""
    low, middle, high = np.square(LEVELS)
    b, c = 0.75 * a3, 0.625 * a5
    return 100 * abs(c * (middle - low) * (middle - high)) / abs((b + c * (low + high)) * middle)


@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_fifth_order_fails(tmp_path, mode):
    completed = run_cli(build(tmp_path, fifth=mode))
    assert completed.returncode != 0
    printed = parse(completed.stdout)
    setting = MODES[mode]
    a3 = cubic_for(setting["a1"], setting["iip3_dbm"], setting["phase_deg"])
    expected = expected_check_pct(a3, -0.3 * a3 / max(LEVELS) ** 2)
    assert expected == pytest.approx(18.00, abs=0.01)
    assert printed[f"cubic_check_{mode}_pct"] == pytest.approx(expected, rel=0.01)
    other = "lg" if mode == "hg" else "hg"
    assert printed[f"cubic_check_{other}_pct"] < 0.5
    assert mode in completed.stderr and "10 %" in completed.stderr


# BAD FOLDER

def test_missing_file_fails(tmp_path):
    (build(tmp_path) / "tone_lg_3.txt").unlink()
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert "tone_lg_3.txt" in completed.stderr


def test_garbled_line_fails(tmp_path):
    path = build(tmp_path) / "tone_hg_2.txt"
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000][:20] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert "tone_hg_2.txt" in completed.stderr


def test_missing_vector_fails(tmp_path):
    build(tmp_path)
    write_tone(tmp_path / "tone_hg_1.txt", LEVELS[0], 0.0, 1.0, 1.0, names=("v(emf)", "v(rf_in)"))
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert "rf_out" in completed.stderr
