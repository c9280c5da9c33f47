import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.compression import compression_point, level_gain

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2e9
A1 = 7.0
P1DB_DBM = -19.0


def incident_for(dbm):
    return np.sqrt(10 ** (dbm / 10) * 1e-3 * 2 * 50)


def cubic_gain(incident, p1db_dbm=P1DB_DBM, sign=-1):
    # A compressive cubic is 1 dB down where (3/4) |a3| A^2 = (1 - 10^(-1/20)) a1.
    a3 = (1 - 10 ** (-1 / 20)) * A1 / (0.75 * incident_for(p1db_dbm) ** 2)
    return np.abs(A1 + sign * 0.75 * a3 * np.asarray(incident) ** 2)


LEVELS = incident_for(np.arange(-44.0, 2.0, 3.0))


def test_known_compression_point():
    small, p1db = compression_point(LEVELS, cubic_gain(LEVELS))
    assert small == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert p1db == pytest.approx(P1DB_DBM, abs=0.1)


def test_stronger_cubic_compresses_earlier():
    _, low = compression_point(LEVELS, cubic_gain(LEVELS, p1db_dbm=-22.0))
    _, high = compression_point(LEVELS, cubic_gain(LEVELS, p1db_dbm=-16.0))
    assert low == pytest.approx(-22.0, abs=0.1) and high == pytest.approx(-16.0, abs=0.1)


def test_level_order_does_not_matter():
    reverse = LEVELS[::-1]
    assert compression_point(reverse, cubic_gain(reverse)) == pytest.approx(compression_point(LEVELS, cubic_gain(LEVELS)))


def test_crossing_at_either_end_of_the_sweep():
    # 1 dB down at the third and last of three levels, then at the last of the sweep
    first = compression_point(LEVELS[:3], A1 * 10 ** (-np.array([0.0, 0.01, 1.5]) / 20))[1]
    assert -41.0 < first < -38.0
    gain = cubic_gain(LEVELS, p1db_dbm=0.0)
    assert compression_point(LEVELS, gain)[1] == pytest.approx(0.0, abs=0.1)


def test_expansion_is_no_compression():
    with pytest.raises(MeasureError, match="falls by at most"):
        compression_point(LEVELS[:10], cubic_gain(LEVELS[:10], sign=+1))


def test_sweep_that_starts_compressed_fails():
    with pytest.raises(MeasureError, match="start lower"):
        compression_point(LEVELS[9:], cubic_gain(LEVELS[9:]))


def write_record(path, incident, gain, settle=0.0):
    time = np.arange(0, 10e-9, 2.5e-12)
    omega = 2 * np.pi * FREQUENCY
    emf = 2 * incident * np.sin(omega * time)
    out = gain * incident * (1 + settle * time / 10e-9) * np.sin(omega * time + 1.0)
    rows = [" time v(emf) v(rf_out)"] + [f" {t:.8e} {e:.8e} {o:.8e}" for t, e, o in zip(time, emf, out)]
    path.write_text("\n".join(rows) + "\n")


def run_cli(folder):
    return subprocess.run(
        [sys.executable, "-m", "measure.compression", str(folder), "--frequency", str(FREQUENCY), "--start", "8e-9"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_command_line_reads_both_modes(tmp_path):
    levels = LEVELS
    for mode, p1db in (("hg", -19.0), ("lg", -9.0)):
        for incident, gain in zip(levels, cubic_gain(levels, p1db_dbm=p1db)):
            write_record(tmp_path / f"compression_{mode}_{incident:.4g}.txt", incident, gain)
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["p1db_in_hg_dbm"] == pytest.approx(-19.0, abs=0.2)
    assert figures["p1db_in_lg_dbm"] == pytest.approx(-9.0, abs=0.2)


def test_command_line_fails_without_low_gain(tmp_path):
    for incident, gain in zip(LEVELS, cubic_gain(LEVELS)):
        write_record(tmp_path / f"compression_hg_{incident:.4g}.txt", incident, gain)
    done = run_cli(tmp_path)
    assert done.returncode != 0 and "compression_lg" in done.stderr


def test_command_line_fails_on_garbled_file(tmp_path):
    (tmp_path / "compression_hg_1m.txt").write_text(" time v(emf) v(rf_out)\n 0 1e-3 nan-ish\n")
    done = run_cli(tmp_path)
    assert done.returncode != 0 and "error" in done.stderr


def test_level_gain_reads_known_gain(tmp_path):
    path = tmp_path / "compression_hg_1.txt"
    write_record(path, 0.01, 7.0)
    incident, gain = level_gain(path, FREQUENCY, 8e-9)
    assert incident == pytest.approx(0.01, rel=1e-4) and gain == pytest.approx(7.0, rel=1e-4)


def test_unsettled_level_fails(tmp_path):
    path = tmp_path / "compression_hg_1.txt"
    write_record(path, 0.01, 7.0, settle=0.05)
    with pytest.raises(MeasureError, match="not settled"):
        level_gain(path, FREQUENCY, 8e-9)


def test_start_past_the_record_fails(tmp_path):
    path = tmp_path / "compression_hg_1.txt"
    write_record(path, 0.01, 7.0)
    with pytest.raises(MeasureError, match="periods"):
        level_gain(path, FREQUENCY, 30e-9)
