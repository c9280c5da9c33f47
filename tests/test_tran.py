import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.tran import figures

FREQUENCY = 2e9
EMF = 6.3246e-3
HIGH, LOW = 0.02, 0.0063
TAU = 2e-9
TONE, SWITCH, STOP = 2e-9, 30e-9, 70e-9
SETTLE = 1500e-9


def power_up(supply=-10.8e-3, core=6.1e-3, creep=0.0):
    time = np.linspace(0, SETTLE, 1501)
    ramp = np.clip(time / 20e-9, 0, 1)
    drift = 1 + creep * (time - SETTLE + 100e-9) / 100e-9
    return {"time": time, "i(vdd)": supply * ramp * drift, "i(l.xdut.xls.l1)": core * ramp}


def record(high=HIGH, low=LOW, tau=TAU, supply=-10.8e-3):
    steps = np.random.default_rng(1).uniform(4e-12, 8e-12, size=40000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= STOP]
    tone = time >= TONE
    emf = np.where(tone, EMF * np.sin(2 * np.pi * FREQUENCY * (time - TONE)), 0)
    after = np.clip(time - SWITCH, 0, None)
    amplitude = np.where(time < SWITCH, high, low + (high - low) * np.exp(-after / tau))
    output = np.where(tone, amplitude * np.sin(2 * np.pi * FREQUENCY * (time - TONE) + 2.0), 0)
    drive = np.interp(time, [0, SWITCH, SWITCH + 100e-12, STOP], [1.2, 1.2, 0, 0])
    return {"time": time, "v(emf)": emf, "v(rf_out)": output, "v(gain_drive)": drive,
            "i(vdd)": np.full_like(time, supply)}


def test_known_gains_currents_and_settling():
    result = figures(power_up(), record())
    assert result["gain_hg_db"] == pytest.approx(20 * np.log10(HIGH / (EMF / 2)), abs=0.01)
    assert result["gain_lg_db"] == pytest.approx(20 * np.log10(LOW / (EMF / 2)), abs=0.01)
    assert result["idd_ma"] == pytest.approx(10.8, abs=1e-6)
    assert result["core_ma"] == pytest.approx(6.1, abs=1e-6)
    expected = TAU * np.log((HIGH - LOW) / (0.05 * LOW))
    assert result["settle_ns"] == pytest.approx(1e9 * expected, abs=0.5)


def test_settling_follows_the_time_constant():
    slow = figures(power_up(), record(tau=2 * TAU))["settle_ns"]
    fast = figures(power_up(), record(tau=TAU))["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.15)


def test_rising_gain_in_the_other_order():
    result = figures(power_up(), record(high=LOW, low=HIGH))
    assert result["gain_hg_db"] < result["gain_lg_db"]
    assert result["settle_ns"] > 0


def test_unsettled_output_fails():
    with pytest.raises(MeasureError, match="not settled"):
        figures(power_up(), record(tau=50e-9))


def test_unsettled_bias_fails():
    with pytest.raises(MeasureError, match="still moves"):
        figures(power_up(creep=0.02), record())
    assert figures(power_up(creep=0.005), record())["idd_ma"] > 10.8


def test_operating_point_away_from_power_up_fails():
    with pytest.raises(MeasureError, match="operating point"):
        figures(power_up(), record(supply=-10.6e-3))
    with pytest.raises(MeasureError, match="operating point"):
        figures(power_up(), record(supply=-11.0e-3))
    assert figures(power_up(), record(supply=-10.85e-3))["idd_ma"] == pytest.approx(10.8, abs=1e-6)


def test_missing_column_fails():
    table = record()
    del table["i(vdd)"]
    with pytest.raises(MeasureError, match="i\\(vdd\\)"):
        figures(power_up(), table)
    ramp = power_up()
    del ramp["i(l.xdut.xls.l1)"]
    with pytest.raises(MeasureError, match="xls"):
        figures(ramp, record())


def test_no_mode_change_fails():
    table = record()
    table["v(gain_drive)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(MeasureError, match="never falls"):
        figures(power_up(), table)


def test_command_line_fails_on_garbled_file(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(emf)\n 0.0 zero\n")
    ramp = tmp_path / "ramp.txt"
    ramp.write_text(" time i(vdd) i(l.xdut.xls.l1)\n 0.0 -0.01 0.006\n")
    done = subprocess.run([sys.executable, "-m", "measure.tran", str(ramp), str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr
