import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.tran import figures

FREQUENCY, BAND40 = 2e9, 2.35e9
EMF = 6.3246e-3
HIGH, LOW = 0.02, 0.0063
BAND1, BAND40_HIGH = 0.010, 0.016  # high gain at 2.35 GHz before and after the band change
TAU, BAND_TAU = 1e-9, 1e-9
TONE, SWITCH, RETURN, BAND, STOP = 2e-9, 23e-9, 44e-9, 49.1e-9, 67e-9
SETTLE = 1500e-9


def power_up(supply=-10.8e-3, core=6.1e-3, creep=0.0):
    time = np.linspace(0, SETTLE, 1501)
    ramp = np.clip(time / 20e-9, 0, 1)
    drift = 1 + creep * (time - SETTLE + 100e-9) / 100e-9
    return {"time": time, "i(vdd)": supply * ramp * drift, "i(l.xdut.xls.l1)": core * ramp}


def record(high=HIGH, low=LOW, tau=TAU, band1=BAND1, band40=BAND40_HIGH, band_tau=BAND_TAU, band=BAND,
           returning=0.0, supply=-10.8e-3):
    """Tone record of the bench; returning is the part of the 2.35 GHz output still settling from RETURN."""
    steps = np.random.default_rng(1).uniform(4e-12, 8e-12, size=40000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= STOP]

    # 2 GHz until RETURN, 2.35 GHz after
    first = (time >= TONE) & (time < RETURN)
    second = time >= RETURN
    emf = np.where(first, EMF * np.sin(2 * np.pi * FREQUENCY * (time - TONE)), 0)
    emf += np.where(second, EMF * np.sin(2 * np.pi * BAND40 * (time - RETURN)), 0)

    # output envelopes
    after_switch = np.clip(time - SWITCH, 0, None)
    amplitude = np.where(time < SWITCH, high, low + (high - low) * np.exp(-after_switch / tau))
    after_band = np.clip(time - band, 0, None)
    amplitude_band40 = np.where(time < band, band1, band40 + (band1 - band40) * np.exp(-after_band / band_tau))
    amplitude_band40 *= 1 + returning * np.exp(-np.clip(time - RETURN, 0, None) / 3e-9)
    output = np.where(first, amplitude * np.sin(2 * np.pi * FREQUENCY * (time - TONE) + 2.0), 0)
    output += np.where(second, amplitude_band40 * np.sin(2 * np.pi * BAND40 * (time - RETURN) + 1.0), 0)

    drive = np.interp(time, [0, SWITCH, SWITCH + 100e-12, RETURN - 100e-12, RETURN, STOP], [1.2, 1.2, 0, 0, 1.2, 1.2])
    band_drive = np.interp(time, [0, band, band + 100e-12, STOP], [0, 0, 1.2, 1.2])
    return {"time": time, "v(emf)": emf, "v(rf_out)": output, "v(gain_drive)": drive,
            "v(band_drive)": band_drive, "i(vdd)": np.full_like(time, supply)}


def test_known_gains_currents_and_settling():
    result = figures(power_up(), record())
    assert result["gain_hg_db"] == pytest.approx(20 * np.log10(HIGH / (EMF / 2)), abs=0.01)
    assert result["gain_lg_db"] == pytest.approx(20 * np.log10(LOW / (EMF / 2)), abs=0.01)
    assert result["idd_ma"] == pytest.approx(10.8, abs=1e-6)
    assert result["core_ma"] == pytest.approx(6.1, abs=1e-6)
    expected = TAU * np.log((HIGH - LOW) / (0.05 * LOW))
    assert result["settle_ns"] == pytest.approx(1e9 * expected, abs=0.5)


def test_known_band40_gain_and_band_settling():
    result = figures(power_up(), record())
    assert result["gain_hg_b40_db"] == pytest.approx(20 * np.log10(BAND40_HIGH / (EMF / 2)), abs=0.01)
    expected = BAND_TAU * np.log((BAND40_HIGH - BAND1) / (0.05 * BAND40_HIGH))
    assert result["band_settle_ns"] == pytest.approx(1e9 * expected, abs=0.3)


def test_band_settling_follows_the_time_constant():
    slow = figures(power_up(), record(band_tau=2 * BAND_TAU))["band_settle_ns"]
    fast = figures(power_up(), record(band_tau=BAND_TAU))["band_settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.15)


def test_band40_gain_falling_across_the_band_change():
    result = figures(power_up(), record(band1=BAND40_HIGH, band40=BAND1))
    assert result["gain_hg_b40_db"] == pytest.approx(20 * np.log10(BAND1 / (EMF / 2)), abs=0.01)
    assert result["band_settle_ns"] > 0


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


def test_no_band_change_fails():
    table = record()
    table["v(band_drive)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="band drive never rises"):
        figures(power_up(), table)


def test_falling_band_drive_fails():
    table = record()
    table["v(band_drive)"] = 1.2 - table["v(band_drive)"]
    with pytest.raises(MeasureError, match="band drive never rises"):
        figures(power_up(), table)


def test_late_band_change_fails():
    with pytest.raises(MeasureError, match="band change leaves too little tone"):
        figures(power_up(), record(band=STOP - 10e-9))


def test_band_change_on_a_moving_output_fails():
    with pytest.raises(MeasureError, match="before the band change"):
        figures(power_up(), record(returning=0.5))


def test_unsettled_band_change_fails():
    with pytest.raises(MeasureError, match="not settled|within the gain window"):
        figures(power_up(), record(band_tau=5e-9))


def test_missing_band40_tone_fails():
    table = record()
    later = table["time"] >= RETURN
    table["v(emf)"][later] = EMF * np.sin(2 * np.pi * FREQUENCY * (table["time"][later] - TONE))
    with pytest.raises(MeasureError, match="no 2.35 GHz tone"):
        figures(power_up(), table)


def test_repeated_time_stamps_read_as_one():
    table = record()
    index = np.searchsorted(table["time"], BAND)
    repeated = {name: np.insert(values, index, values[index]) for name, values in table.items()}
    assert figures(power_up(), repeated) == pytest.approx(figures(power_up(), table), abs=1e-9)


def test_time_running_backwards_fails():
    table = record()
    index = np.searchsorted(table["time"], BAND)
    table["time"][index] = table["time"][index - 2]
    with pytest.raises(MeasureError, match="backwards"):
        figures(power_up(), table)


def test_missing_band_column_fails():
    table = record()
    del table["v(band_drive)"]
    with pytest.raises(MeasureError, match="band_drive"):
        figures(power_up(), table)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def command_line(ramp, path):
    return subprocess.run([sys.executable, "-m", "measure.tran", str(ramp), str(path)], capture_output=True, text=True)


def test_command_line_prints_the_band40_figures(tmp_path):
    write_table(tmp_path / "ramp.txt", power_up())
    write_table(tmp_path / "tran.txt", record())
    done = command_line(tmp_path / "ramp.txt", tmp_path / "tran.txt")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["gain_hg_b40_db"]) == pytest.approx(20 * np.log10(BAND40_HIGH / (EMF / 2)), abs=0.01)
    assert float(printed["band_settle_ns"]) > 0


def test_command_line_fails_on_garbled_band_drive(tmp_path):
    write_table(tmp_path / "ramp.txt", power_up())
    path = tmp_path / "tran.txt"
    write_table(path, record())
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[4] = "1.2.0"
    lines[5000] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    done = command_line(tmp_path / "ramp.txt", path)
    assert done.returncode != 0
    assert "error" in done.stderr


def test_command_line_fails_on_garbled_file(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time v(emf)\n 0.0 zero\n")
    ramp = tmp_path / "ramp.txt"
    ramp.write_text(" time i(vdd) i(l.xdut.xls.l1)\n 0.0 -0.01 0.006\n")
    done = subprocess.run([sys.executable, "-m", "measure.tran", str(ramp), str(path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "error" in done.stderr
