import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.power_down import figures

FALL, RISE, STOP = 100e-9, 5.6e-6, 7.6e-6
ON_SUPPLY, OFF_SUPPLY = 12.2e-3, 0.5e-6
OFF_PIN = 0.02e-6
CORE, BUFFER, GATE = 6.2e-3, 5.4e-3, 0.51


def settle(time, final, tau, delay=0.0):
    """Zero until RISE + delay, then an exponential approach to final."""
    after = np.clip(time - RISE - delay, 0, None)
    return np.where(time < RISE + delay, 0.0, final * (1 - np.exp(-after / tau)))


def record(core_tau=150e-9, buffer_tau=20e-9, gate_tau=120e-9, off_supply=OFF_SUPPLY, off_pin=OFF_PIN,
           rise=RISE, stop=STOP):
    time = np.arange(0, stop + 1e-12, 5e-9)
    off = (time > FALL) & (time < rise)
    drive = np.where(off, 0.0, 1.2)
    supply = np.where(off, off_supply, ON_SUPPLY)
    pin = np.where(off, off_pin, 50e-6)
    return {
        "time": time,
        "v(enable_drive)": drive,
        "i(vsupply)": -supply,
        "i(vbuffer)": np.where(time < FALL, BUFFER, settle(time, BUFFER, buffer_tau)),
        "i(l.xls.l1)": np.where(time < FALL, CORE, settle(time, CORE, core_tau)),
        "v(xcore.g1)": np.where(time < FALL, GATE, settle(time, GATE, gate_tau)),
        "i(vpin)": pin,
    }


def test_known_currents_in_power_down():
    result = figures(record())
    assert result["idd_off_ua"] == pytest.approx(1e6 * OFF_SUPPLY, rel=1e-6)
    assert result["ibias_off_ua"] == pytest.approx(1e6 * OFF_PIN, rel=1e-6)
    assert result["idd_on_ma"] == pytest.approx(1e3 * ON_SUPPLY, rel=1e-6)
    assert result["core_ma"] == pytest.approx(1e3 * CORE, rel=1e-3)


def test_wake_time_is_the_slowest_of_three():
    # An exponential comes within 5 % after tau * ln(20).
    result = figures(record(core_tau=150e-9, buffer_tau=20e-9, gate_tau=120e-9))
    assert result["wake_core_ns"] == pytest.approx(150 * np.log(20), abs=3)
    assert result["wake_buffer_ns"] == pytest.approx(20 * np.log(20), abs=3)
    assert result["wake_gate_ns"] == pytest.approx(120 * np.log(20), abs=3)
    assert result["wake_ns"] == pytest.approx(result["wake_core_ns"])


def test_slowest_in_either_order():
    gate_last = figures(record(core_tau=100e-9, gate_tau=200e-9))
    assert gate_last["wake_ns"] == pytest.approx(200 * np.log(20), abs=3)
    core_last = figures(record(core_tau=200e-9, gate_tau=100e-9))
    assert core_last["wake_ns"] == pytest.approx(200 * np.log(20), abs=3)


def test_twice_the_time_constant_doubles_the_wake_up():
    fast = figures(record(core_tau=100e-9))["wake_core_ns"]
    slow = figures(record(core_tau=200e-9))["wake_core_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_a_reference_still_sunk_is_read():
    assert figures(record(off_pin=50e-6))["ibias_off_ua"] == pytest.approx(50, rel=1e-6)


def test_too_short_a_power_down_fails():
    with pytest.raises(MeasureError, match="ENABLE is low"):
        figures(record(rise=4e-6))


def test_too_short_a_wake_record_fails():
    with pytest.raises(MeasureError, match="after ENABLE rises"):
        figures(record(stop=RISE + 1e-6))


def test_unsettled_current_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(record(core_tau=2e-6))


def test_enable_that_never_falls_fails():
    table = record()
    table["v(enable_drive)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(MeasureError, match="never falls"):
        figures(table)


def test_missing_column_fails():
    table = record()
    del table["i(vpin)"]
    with pytest.raises(MeasureError, match="no column"):
        figures(table)


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "measure.power_down", str(path)], capture_output=True, text=True)


def test_command_line_reads_a_record(tmp_path):
    table = record()
    names = list(table)
    path = tmp_path / "power_down.txt"
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert "wake_ns = " in result.stdout


def test_command_line_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "power_down.txt"
    path.write_text("time v(enable_drive)\n0 1.2\n1e-9 oops\n")
    result = run_cli(path)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_command_line_fails_on_a_missing_record(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
