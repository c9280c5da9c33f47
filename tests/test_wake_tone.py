import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.wake_tone import figures

FREQUENCY = 2e9
EMF = 6.3246e-3
RISE = 20e-9


def record(amplitude, start, stop, rise=RISE):
    """Tone at the source from start, output of the given peak, ENABLE rising at rise."""
    time = np.arange(0, stop + 1e-15, 5e-12)
    tone = time >= start
    phase = 2 * np.pi * FREQUENCY * (time - start)
    return {
        "time": time,
        "v(emf)": np.where(tone, EMF * np.sin(phase), 0.0),
        "v(rf_out)": np.where(tone, amplitude * np.sin(phase + 1.0), 0.0),
        "v(enable_drive)": np.where(time >= rise, 1.2, 0.0),
    }


def wake(amplitude, stop=RISE + 1.01e-6):
    return record(amplitude, stop - 30e-9, stop)


def steady(amplitude):
    return record(amplitude, 2e-9, 32e-9, rise=0.0)


def gain_db(amplitude):
    return 20 * np.log10(amplitude / (EMF / 2))


def test_known_gains():
    result = figures(wake(0.018), steady(0.02))
    assert result["gain_wake_db"] == pytest.approx(gain_db(0.018), abs=0.01)
    assert result["gain_final_db"] == pytest.approx(gain_db(0.02), abs=0.01)
    assert result["gain_wake_error_db"] == pytest.approx(20 * np.log10(0.02 / 0.018), abs=0.01)


def test_error_is_a_magnitude_in_either_order():
    low = figures(wake(0.01), steady(0.02))["gain_wake_error_db"]
    high = figures(wake(0.02), steady(0.01))["gain_wake_error_db"]
    assert low == pytest.approx(20 * np.log10(2), abs=0.01)
    assert high == pytest.approx(low, abs=0.01)


def test_window_before_one_microsecond_fails():
    with pytest.raises(MeasureError, match="window opens"):
        figures(wake(0.02, stop=RISE + 0.5e-6), steady(0.02))


def test_enable_that_never_rises_fails():
    table = wake(0.02)
    table["v(enable_drive)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="never rises"):
        figures(table, steady(0.02))


def test_silent_source_fails():
    table = steady(0.02)
    table["v(emf)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no tone"):
        figures(wake(0.02), table)


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_command_line(tmp_path):
    write(tmp_path / "wake.txt", wake(0.02))
    write(tmp_path / "steady.txt", steady(0.02))
    result = subprocess.run([sys.executable, "-m", "measure.wake_tone", str(tmp_path / "wake.txt"), str(tmp_path / "steady.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "gain_wake_error_db = " in result.stdout


def test_command_line_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "wake.txt").write_text("time v(emf)\n0 x\n")
    write(tmp_path / "steady.txt", steady(0.02))
    result = subprocess.run([sys.executable, "-m", "measure.wake_tone", str(tmp_path / "wake.txt"), str(tmp_path / "steady.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
