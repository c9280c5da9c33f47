import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2e9
PERIOD = 1 / FREQUENCY


def jittered_time(stop, step, seed=1):
    """Non-uniform grid with steps between 0.6 and 1.4 of step."""
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(stop / step * 1.2))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, amplitude, phase_deg):
    omega = 2 * np.pi * FREQUENCY
    return (
        0.3
        + amplitude * np.cos(omega * time + np.radians(phase_deg))
        + 0.05 * np.cos(2 * omega * time + 0.2)
        + 0.03 * np.cos(3 * omega * time - 1.2)
    )


# LINES OF A COMMON PERIOD

def test_each_line_of_each_period():
    period = 20e-9
    lines = (1.95e9, 2.00e9, 2.05e9, 2.10e9)
    amplitudes = (0.002, 0.3, 0.25, 0.004)
    phases = (10.0, -40.0, 75.0, 160.0)
    time = jittered_time(3.5 * period, 1 / 2.1e9 / 200, seed=4)
    signal = 0.1 + sum(a * np.cos(2 * np.pi * f * time + np.radians(p)) for f, a, p in zip(lines, amplitudes, phases))
    phasors = spectrum.period_phasors(time, signal, period, lines, 0.0)
    assert phasors.shape == (3, 4)
    assert np.abs(phasors) == pytest.approx(np.tile(amplitudes, (3, 1)), abs=2e-5)
    assert np.degrees(np.angle(phasors[:, 1])) == pytest.approx([-40.0] * 3, abs=0.05)

    # the columns follow the order of the lines asked for
    swapped = spectrum.period_phasors(time, signal, period, lines[::-1], 0.0)
    assert np.abs(swapped[:, 0]) == pytest.approx([0.004] * 3, abs=2e-5)


def test_period_not_positive_fails():
    time = jittered_time(40e-9, PERIOD / 200)
    with pytest.raises(MeasureError, match="period"):
        spectrum.period_phasors(time, tone(time, 0.2, 0), 0.0, [FREQUENCY], 0.0)



# KNOWN PHASOR

@pytest.mark.parametrize("amplitude, phase_deg", [(0.2, 40.0), (0.013, -120.0)])
def test_phasor_on_non_uniform_grid(amplitude, phase_deg):
    time = jittered_time(40e-9, PERIOD / 200)
    phasor = spectrum.fundamental(time, tone(time, amplitude, phase_deg), FREQUENCY, 30e-9)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(phase_deg, abs=0.1)


def test_settling_before_start_is_left_out():
    time = jittered_time(40e-9, PERIOD / 200, seed=2)
    signal = np.where(time < 20e-9, tone(time, 1.0, 0.0), tone(time, 0.2, 75.0))
    phasor = spectrum.fundamental(time, signal, FREQUENCY, 20e-9)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(75.0, abs=0.1)


def test_ngspice_sine(tmp_path):
    completed = subprocess.run(
        ["ngspice", "-b", str(CASES / "divider_tone.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert completed.returncode == 0, completed.stderr
    table = spectrum.read(tmp_path / "tone.txt")
    assert set(table) == {"time", "v(emf)", "v(rf_out)"}

    # SIN(0.1 0.2 2e9 0 0 30) is 0.2 sin(wt + 30 deg), a cosine at -60 deg.
    emf = spectrum.fundamental(table["time"], table["v(emf)"], FREQUENCY, 5e-9)
    out = spectrum.fundamental(table["time"], table["v(rf_out)"], FREQUENCY, 5e-9)
    assert abs(emf) == pytest.approx(0.2, rel=1e-4)
    assert np.degrees(np.angle(emf)) == pytest.approx(-60.0, abs=0.01)
    assert out / emf == pytest.approx(0.5, rel=1e-4)


# BAD RECORD

def test_too_few_periods_fails():
    time = jittered_time(40e-9, PERIOD / 200)
    with pytest.raises(MeasureError):
        spectrum.fundamental(time, tone(time, 0.2, 0), FREQUENCY, 40e-9 - 1.9 * PERIOD)


def test_time_not_increasing_fails():
    time = jittered_time(40e-9, PERIOD / 200)
    time[-100], time[-99] = time[-99], time[-100]
    with pytest.raises(MeasureError):
        spectrum.fundamental(time, tone(time, 0.2, 0), FREQUENCY, 30e-9)


def test_lengths_differ_fails():
    time = jittered_time(40e-9, PERIOD / 200)
    with pytest.raises(MeasureError):
        spectrum.fundamental(time, tone(time, 0.2, 0)[:-1], FREQUENCY, 30e-9)


def test_coarse_period_fails():
    time = jittered_time(40e-9, PERIOD / 200)
    coarse = np.concatenate([time[time < 35e-9], np.arange(35e-9, 40e-9, PERIOD / 40)])
    with pytest.raises(MeasureError):
        spectrum.fundamental(coarse, tone(coarse, 0.2, 0), FREQUENCY, 30e-9)


# WRDATA FILES

def test_read_lower_cases_names(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text(" time            V(EMF)          v(rf_out)\n 0.0  1.0  2.0\n 1e-12  1.5  -2.5e-3\n")
    table = spectrum.read(path)
    assert list(table) == ["time", "v(emf)", "v(rf_out)"]
    assert table["v(rf_out)"] == pytest.approx([2.0, -2.5e-3])


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(emf)\n",
        " time v(emf)\n 0.0 1.0\n 1e-12 x\n",
        " time v(emf)\n 0.0 1.0\n 1e-12 1.0 3.0\n",
        " 0.0 1.0\n 1e-12 1.0\n",
        " time v(emf)\n 0.0 nan\n",
    ],
    ids=["empty", "header-only", "garbled", "extra-column", "no-header", "not-finite"],
)
def test_bad_file_fails(tmp_path, text):
    path = tmp_path / "tone.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spectrum.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read(tmp_path / "tone.txt")
