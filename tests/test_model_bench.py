import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasureError, model
from measure import model_bench as bench
from measure.intercept import available_dbm

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = bench.FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY


def incident(tone_dbm):
    return bench.emf_peak(tone_dbm) / 2


def lagging(gain, delay_ps):
    return gain * np.exp(-1j * OMEGA * delay_ps * 1e-12)


def uneven_time(stop, mean_step, seed):
    steps = mean_step * np.random.default_rng(seed).uniform(0.6, 1.4, int(1.2 * stop / mean_step))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def write_table(path, columns):
    names = list(columns)
    rows = [" ".join(name.ljust(16) for name in names)]
    rows += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def write_tone(path, amplitude, a1, a3, a5=0.0, drive_deg=35.0, stop=bench.TONE_STOP, seed=1):
    time = uneven_time(stop, bench.TONE_STEP, seed)
    drive = np.exp(1j * np.radians(drive_deg))
    gain = a1 + 0.75 * a3 * amplitude**2 + 0.625 * a5 * amplitude**4
    phasor = np.exp(1j * OMEGA * time)
    emf = np.real(2 * amplitude * drive * phasor)
    output = np.real(amplitude * gain * drive * phasor) + 0.05 * amplitude * np.cos(2 * OMEGA * time) + 2e-4
    write_table(path, {"time": time, "v(emf)": emf, "v(rf_out)": output})


SETTING = {"hg": (lagging(7.0, 380.0), 400.0), "lg": (lagging(2.0, 120.0), 15.0)}


def write_mode(folder, turn_deg=180.0, fifth=0.0):
    """Three tone records of each mode at the bench's levels, with a3 turned from a1 by turn_deg and
    a fifth-order term that is fifth times the cubic term at the upper level."""
    for mode, (a1, magnitude) in SETTING.items():
        a3 = magnitude * np.exp(1j * (np.angle(a1) + np.radians(turn_deg)))
        a5 = fifth * a3 / incident(bench.LEVELS_DBM[mode][-1]) ** 2
        for level, tone_dbm in enumerate(bench.LEVELS_DBM[mode], 1):
            write_tone(folder / f"tone_{mode}_{level}.txt", incident(tone_dbm), a1, a3, a5, seed=level)
    return folder


def fits(folder):
    return {mode: bench.checked_fit([bench.tone(folder, mode, level) for level in (1, 2, 3)]) for mode in bench.MODES}


# CUBIC AND ITS CHECK

def test_pure_cubic_is_recovered(tmp_path):
    found = fits(write_mode(tmp_path))
    assert found["hg"].fit.a1 == pytest.approx(lagging(7.0, 380.0), rel=1e-5)
    assert found["hg"].fit.gain_db == pytest.approx(16.902, abs=0.001)
    assert abs(found["hg"].fit.a3) == pytest.approx(400.0, rel=1e-3)
    assert abs(found["lg"].fit.phase_deg) == pytest.approx(180, abs=0.1)
    for mode in bench.MODES:
        assert 100 * found[mode].check < 0.1
        assert not found[mode].expansive


@pytest.mark.parametrize("fifth, expected", [(-0.4, 0.1138), (0.4, 0.0444)])
def test_fifth_order_gives_its_check(tmp_path, fifth, expected):
    found = fits(write_mode(tmp_path, fifth=fifth))

    # A gain a1 + b s + c s^2 in s = A^2, fitted through the outer levels, misses the middle one
    # by c (s - s1)(s - s3) and predicts a compression of (b + c (s1 + s3)) s there.
    low, middle, high = (incident(dbm) ** 2 for dbm in bench.LEVELS_DBM["hg"])
    b, c = 0.75, 0.625 * fifth / high
    assert abs(c * (middle - low) * (middle - high)) / abs((b + c * (low + high)) * middle) == pytest.approx(expected, abs=1e-4)
    for mode in bench.MODES:
        assert found[mode].check == pytest.approx(expected, rel=0.01)


# PARAMETERS

@pytest.mark.parametrize("delay", [40.0, 380.0, 470.0])
def test_phase_gives_the_delay(tmp_path, delay):
    assert bench.delay_ps(lagging(3.0, delay)) == pytest.approx(delay, abs=1e-6)


def test_leading_phase_wraps_into_the_period():
    assert bench.delay_ps(np.exp(1j * np.radians(30.0))) == pytest.approx(500.0 * 330 / 360, abs=1e-6)
    assert bench.delay_ps(-1.0) == pytest.approx(250.0, abs=1e-6)
    assert 0 <= bench.delay_ps(np.exp(-1j * 2 * np.pi * (1 - 1e-17))) < 500


def test_compressive_parameters(tmp_path):
    values = bench.parameters(fits(write_mode(tmp_path)), settle_ns=1.5)
    assert values["gain_hg"] == pytest.approx(7.0, rel=1e-5)
    assert values["delay_hg_ps"] == pytest.approx(380.0, abs=0.05)
    assert values["delay_lg_ps"] == pytest.approx(120.0, abs=0.05)
    assert values["cubic_hg"] == pytest.approx(-400.0, rel=1e-3)
    assert values["cubic_lg"] == pytest.approx(-15.0, rel=2e-3)
    assert values["clamp_hg_v"] == pytest.approx(np.sqrt(7.0 / 1200.0) * 0.998, rel=5e-4)
    for mode in bench.MODES:
        turning = np.sqrt(values[f"gain_{mode}"] / (3 * abs(values[f"cubic_{mode}"])))
        assert values[f"clamp_{mode}_v"] == pytest.approx(turning * (1 - bench.CLAMP_MARGIN), rel=1e-12)
    assert values["settle_ns"] == 1.5


def fitted(gain, cubic, delay_ps=200.0):
    a1 = lagging(gain, delay_ps)
    fit = SimpleNamespace(a1=a1, a3=cubic * a1 / gain)
    return SimpleNamespace(fit=fit, expansive=False)


def printed_set(values, digits):
    return {name: float(f"{value:.{digits}g}") for name, value in values.items()}


def test_printed_parameters_pass_the_model_check(tmp_path):
    """Gains and cubics over four decades, and the case of a gain that rounds down while the cubic rounds up."""
    rng = np.random.default_rng(27)
    cases = [(1.00049999, -1.00050001), (1.59975, -10.4989), (5.50282, -266.709)]
    cases += list(zip(10 ** rng.uniform(-1, 1.5, 400), -(10 ** rng.uniform(-1, 3, 400))))
    for gain, cubic in cases:
        values = bench.parameters({"hg": fitted(gain, cubic), "lg": fitted(gain, cubic, 100.0)}, settle_ns=1.75)
        for digits in (4, 6):
            model.validate(printed_set(values, digits), f"gain {gain}, cubic {cubic}, {digits} digits")


def test_clamp_at_the_turning_point_can_print_above_it():
    """The case that the margin is for: with the clamp on the turning point the printed set fails."""
    values = bench.parameters({"hg": fitted(5.50282, -266.709), "lg": fitted(1.59975, -10.4989)}, settle_ns=1.75)
    values["clamp_lg_v"] = bench.turning_point(values["gain_lg"], values["cubic_lg"])
    for digits in (4, 6):
        with pytest.raises(MeasureError, match="clamp_lg_v"):
            model.validate(printed_set(values, digits))


def test_expansive_mode_needs_its_clipping_tone(tmp_path):
    found = fits(write_mode(tmp_path, turn_deg=60.0))
    assert found["hg"].expansive and found["lg"].expansive
    with pytest.raises(MeasureError, match="expansive"):
        bench.parameters(found, 1.5)

    values = bench.parameters(found, 1.5, clipped={"hg": 0.6, "lg": 0.3})
    assert values["cubic_hg"] == pytest.approx(400.0, rel=1e-3)
    assert values["cubic_lg"] == pytest.approx(15.0, rel=2e-3)
    clamp = values["clamp_hg_v"]
    assert 7.0 * clamp + 0.75 * 400.0 * clamp**3 == pytest.approx(0.6, rel=1e-3)
    assert clamp == pytest.approx(0.07062, abs=1e-4)


def test_clip_amplitude_known_answer():
    assert bench.clip_amplitude(2.0, 100.0, 0.109375) == pytest.approx(0.05, rel=1e-9)
    assert bench.clip_amplitude(2.0, 0.0, 0.5) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(MeasureError):
        bench.clip_amplitude(2.0, -100.0, 0.1)


def test_model_compression_point():
    values = {"gain_hg": 7.0, "cubic_hg": -400.0, "clamp_hg_v": np.sqrt(7.0 / 1200.0)}
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 7.0 / 300.0)
    assert bench.model_compression_dbm(values, "hg") == pytest.approx(float(available_dbm(amplitude)), abs=0.01)

    # A linear mode compresses only by clipping. A hard limiter's fundamental falls 1 dB at
    # 1.2595 times the clamp, from its describing function (2/pi)(asin r + r sqrt(1 - r^2)).
    clipped = {"gain_lg": 2.0, "cubic_lg": 0.0, "clamp_lg_v": 0.1}
    assert bench.model_fundamental(2.0, 0.0, 0.1, 10.0) == pytest.approx(4 / np.pi * 0.2, rel=1e-3)
    assert bench.model_compression_dbm(clipped, "lg") == pytest.approx(float(available_dbm(0.12595)), abs=0.01)


# MODE CHANGE

def write_change(path, before, after, tau_ns, rising):
    time = uneven_time(bench.MODE_STOP, 5e-12, 7)
    edge = bench.MODE_SWITCH + bench.EDGE
    high, low = (0.0, 1.2) if rising else (1.2, 0.0)
    drive = np.interp(time, [0, bench.MODE_SWITCH, edge, bench.MODE_STOP], [high, high, low, low])
    middle = bench.MODE_SWITCH + bench.EDGE / 2
    after_change = np.clip(time - middle, 0, None)
    envelope = np.where(time < middle, before, after + (before - after) * np.exp(-after_change / (tau_ns * 1e-9)))
    output = envelope * np.cos(OMEGA * time)
    write_table(path, {"time": time, "v(emf)": 0.01 * np.cos(OMEGA * time), "v(rf_out)": output, "v(gain_drive)": drive})


def settle_expected(before, after, tau_ns):
    return tau_ns * np.log(abs(before - after) / (0.05 * after))


@pytest.mark.parametrize("slow", ["hg_lg", "lg_hg"])
def test_longer_change_is_taken(tmp_path, slow):
    taus = {"hg_lg": 0.4, "lg_hg": 0.4}
    taus[slow] = 0.9
    write_change(tmp_path / "mode_hg_lg.txt", 1.0, 0.3, taus["hg_lg"], rising=False)
    write_change(tmp_path / "mode_lg_hg.txt", 0.3, 1.0, taus["lg_hg"], rising=True)
    times, longest = bench.settle_times(tmp_path)
    expected = {"hg_lg": settle_expected(1.0, 0.3, taus["hg_lg"]), "lg_hg": settle_expected(0.3, 1.0, taus["lg_hg"])}
    for change in bench.CHANGES:
        assert times[change] == pytest.approx(expected[change], abs=0.3)
    assert longest == times[slow]
    assert longest == pytest.approx(max(expected.values()), abs=0.3)


def test_drive_that_never_changes_fails(tmp_path):
    write_change(tmp_path / "mode_hg_lg.txt", 1.0, 0.3, 0.4, rising=False)
    write_change(tmp_path / "mode_lg_hg.txt", 0.3, 1.0, 0.4, rising=True)
    path = tmp_path / "mode_lg_hg.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [" ".join(row[:3] + ["1.2"]) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="never changes"):
        bench.settle_times(tmp_path)


# DECKS

@pytest.fixture
def inputs(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist.write_text(".subckt lna_core G S D RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD VSS\n.ends lna_core\n")
    return header, netlist


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


def test_decks_include_what_exists(inputs):
    decks = bench.transistor_decks(*inputs)
    assert sorted(item.name for item in decks) == sorted(
        ["tone_hg_1", "tone_hg_2", "tone_hg_3", "tone_lg_1", "tone_lg_2", "tone_lg_3", "mode_hg_lg", "mode_lg_hg", "sp"]
    )
    for item in decks:
        assert item.text.startswith("* model bench")
        found = includes(item.text)
        assert all(Path(path).is_file() for path in found), found
        assert not any(Path(path).name == "lna_core.spice" for path in found)
        assert any(Path(path).name == "inductor.spice" for path in found)
        assert found[:2] == [str(path.resolve()) for path in inputs]
        assert re.search(r"^\.subckt lna RF_IN", item.text, re.MULTILINE)
        assert "xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS VDD 0 lna" in item.text


def test_tone_decks_hold_their_levels(inputs):
    decks = {item.name: item.text for item in bench.transistor_decks(*inputs)}
    assert "sin(0 0.0200000000 2e+09 0)" in decks["tone_hg_3"].replace("0.02 ", "0.0200000000 ")
    assert re.search(r"sin\(0 0\.0112468\d* 2e\+09 0\)", decks["tone_hg_1"])
    assert re.search(r"sin\(0 0\.0632455\d* 2e\+09 0\)", decks["tone_lg_3"])
    assert "vgain gain_drive 0 0" in decks["tone_lg_1"] and "vgain gain_drive 0 {vdd}" in decks["tone_hg_1"]
    for name in ("tone_hg_1", "tone_lg_2"):
        assert ".option reltol=1e-5" in decks[name]
        assert "tran 2.5e-12 1e-08 0 2.5e-12" in decks[name]
    assert "pwl(0 {vdd} 3e-09 {vdd} 3.1e-09 0)" in decks["mode_hg_lg"]
    assert "pwl(0 0 3e-09 0 3.1e-09 {vdd})" in decks["mode_lg_hg"]


def test_wrapper_with_a_missing_include_fails(tmp_path):
    wrapper = tmp_path / "lna.spice"
    wrapper.write_text(".include lna_core.spice\n.include gone.spice\n.subckt lna RF_IN RF_OUT\n.ends lna\n")
    with pytest.raises(MeasureError, match="gone.spice"):
        bench.wrapper_text(wrapper)
    wrapper.write_text(".include lna_core.spice\n.subckt other A\n.ends other\n")
    with pytest.raises(MeasureError, match="no subcircuit lna"):
        bench.wrapper_text(wrapper)


def test_missing_netlist_fails(inputs):
    header, netlist = inputs
    netlist.unlink()
    with pytest.raises(MeasureError, match="netlist"):
        bench.transistor_decks(header, netlist)


# NGSPICE FAILURES

def test_failed_runs_are_named(tmp_path, inputs, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(
        "#!/bin/sh\n"
        'case "$2" in\n'
        "  tone_hg_2.sp) exit 3 ;;\n"
        "  tone_lg_1.sp) echo 'Error: no such vector' ;;\n"
        "  sp.sp) ;;\n"
        '  *) name=${2%.sp}; touch "$name.txt" ;;\n'
        "esac\n"
    )
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(MeasureError) as caught:
        bench.run_decks(folder, bench.transistor_decks(*inputs), jobs=3)
    message = str(caught.value)
    assert "tone_hg_2: ngspice exit status 3" in message
    assert "tone_lg_1: Error: no such vector" in message
    assert "sp: wrote no sp_hg.s2p, sp_lg.s2p" in message
    assert "tone_hg_1" not in message and "mode_hg_lg" not in message


# BAD RECORDS

def test_missing_record_fails(tmp_path):
    (write_mode(tmp_path) / "tone_lg_2.txt").unlink()
    with pytest.raises(MeasureError, match="tone_lg_2.txt"):
        fits(tmp_path)


def test_garbled_record_fails(tmp_path):
    path = write_mode(tmp_path) / "tone_hg_3.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000][:30] + " 1.0e-3x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="tone_hg_3.txt"):
        fits(tmp_path)


def test_short_record_fails(tmp_path):
    write_mode(tmp_path)
    write_tone(tmp_path / "tone_hg_1.txt", incident(-35.0), 7.0, -400.0, stop=8e-9)
    with pytest.raises(MeasureError, match="ends at"):
        fits(tmp_path)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasureError, match="sp_hg.s2p"):
        bench.sp_s21_db(tmp_path, "hg")


def test_run_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, "-m", "measure.model_bench"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr
    assert " = " not in completed.stdout


# MODEL STAGE

def test_model_figures_of_a_known_model(tmp_path):
    values = {
        "gain_hg": 7.0, "delay_hg_ps": 380.0, "cubic_hg": -400.0, "clamp_hg_v": np.sqrt(7.0 / 1200.0),
        "gain_lg": 2.0, "delay_lg_ps": 120.0, "cubic_lg": -15.0, "clamp_lg_v": np.sqrt(2.0 / 45.0),
        "settle_ns": 1.5,
    }
    sp_db = {"hg": 20 * np.log10(7.0) + 0.2, "lg": 20 * np.log10(2.0) - 0.3}
    figures = bench.model_figures(values, tmp_path, sp_db)
    for mode, gain, cubic in (("hg", 7.0, 400.0), ("lg", 2.0, 15.0)):
        assert figures[f"iip3_{mode}_dbm"] == pytest.approx(float(available_dbm(np.sqrt(4 / 3 * gain / cubic))), abs=0.1)
        assert figures[f"model_s21_{mode}_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
        assert figures[f"strong_rise_{mode}_db"] > 0
    assert figures["s21_hg_error_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["s21_lg_error_db"] == pytest.approx(0.3, abs=0.01)
