import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LOW, HIGH = 2.0e9, 2.05e9
START, STOP = 40e-9, 80e-9
PHASES = (0.3, -1.1)  # rad, lower and upper tone


def incident_for(dbm):
    """Incident wave, V peak, for this available power from 50 ohm."""
    return np.sqrt(100 * 10 ** (dbm / 10) * 1e-3)


def cubic_for(a1, iip3_dbm):
    """Compressive a3 that puts the small-signal intercept at iip3_dbm."""
    return -(4 / 3) * a1 / incident_for(iip3_dbm) ** 2


MODES = {
    "hg": {"a1": 7.5, "iip3_dbm": -9.0, "levels_dbm": (-35.0, -30.0)},
    "lg": {"a1": 10 ** (7.5 / 20), "iip3_dbm": 2.0, "levels_dbm": (-25.0, -20.0)},
}


def dbm(amplitude):
    return 10 * np.log10(np.abs(amplitude) ** 2 / 100 / 1e-3)


def jittered_time(stop, seed):
    steps = 2.5e-12 * np.random.default_rng(seed).uniform(0.6, 1.4, 30000)
    time = 36e-9 + np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop - 1e-13], stop)


def write_record(path, time, emf, out, names=("v(emf)", "v(rf_out)")):
    rows = ["time".ljust(16) + "".join(name.ljust(16) for name in names)]
    rows += [f" {t:.10e}  {e: .10e}  {o: .10e}" for t, e, o in zip(time, emf, out)]
    path.write_text("\n".join(rows) + "\n")


def two_tone(time, incident, upper_db=0.0, tones=(LOW, HIGH)):
    omega_low, omega_high = 2 * np.pi * tones[0], 2 * np.pi * tones[1]
    scale = 10 ** (upper_db / 20)
    return incident * np.cos(omega_low * time + PHASES[0]) + scale * incident * np.cos(omega_high * time + PHASES[1])


def upper_im3(time, amplitude):
    return amplitude * np.cos(2 * np.pi * (2 * HIGH - LOW) * time + 2 * PHASES[1] - PHASES[0])


def upper_tone(time, amplitude):
    return amplitude * np.cos(2 * np.pi * HIGH * time + PHASES[1])


def build(folder, a3_scale=1.0, a5=0.0, lopsided=False, stop=STOP, upper_db=0.0, drift=False, tones=(LOW, HIGH)):
    """Records of a memoryless cubic, optionally with the upper IM3 halved and the upper tone cut by a fifth."""
    for mode, setting in MODES.items():
        a1 = setting["a1"]
        a3 = a3_scale * cubic_for(a1, setting["iip3_dbm"])
        for number, level_dbm in enumerate(setting["levels_dbm"], 1):
            incident = incident_for(level_dbm)
            time = jittered_time(stop, seed=number)
            x = two_tone(time, incident, upper_db, tones)
            out = 1e-3 + a1 * x + a3 * x**3 + a5 * x**5
            if lopsided:
                out -= upper_im3(time, 0.5 * 0.75 * a3 * incident**3) + upper_tone(time, 0.2 * a1 * incident)
            if drift:
                out += upper_im3(time, 0.75 * a3 * incident**3 * np.exp(-(time - START) / 20e-9))
            write_record(folder / f"twotone_{mode}_{number}.txt", time, 2 * x, out)
    return folder


def expected(mode, number, lopsided=False):
    """Exact lines of the two-tone cubic, lower side first."""
    setting = MODES[mode]
    a1 = setting["a1"]
    a3 = cubic_for(a1, setting["iip3_dbm"])
    incident = incident_for(setting["levels_dbm"][number - 1])
    fund = a1 * incident + (9 / 4) * a3 * incident**3
    im3 = (3 / 4) * a3 * incident**3
    fund_high, im3_high = (fund - 0.2 * a1 * incident, 0.5 * im3) if lopsided else (fund, im3)
    pin = dbm(incident)
    return {
        "pin": pin,
        "fund_low": dbm(fund),
        "fund_high": dbm(fund_high),
        "im3_low": dbm(im3),
        "im3_high": dbm(im3_high),
        "iip3_lower": pin + (dbm(fund) - dbm(im3)) / 2,
        "iip3_upper": pin + (dbm(fund_high) - dbm(im3_high)) / 2,
    }


def run_cli(folder, tones=(LOW, HIGH)):
    return subprocess.run(
        [sys.executable, "-m", "measure.twotone", str(folder), "--tones", *map(str, tones), "--start", str(START)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def parse(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# KNOWN CUBIC

def test_known_cubic_on_both_sides(tmp_path):
    completed = run_cli(build(tmp_path))
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    assert len(printed) == 32
    for mode, setting in MODES.items():
        for number in (1, 2):
            key = f"{mode}_{number}"
            lines = expected(mode, number)

            # 0.02 dB is far inside the 3 and 6 dB of a power or voltage factor of 2
            assert printed[f"pin_{key}_dbm"] == pytest.approx(setting["levels_dbm"][number - 1], abs=0.01)
            assert printed[f"pout_2000_{key}_dbm"] == pytest.approx(lines["fund_low"], abs=0.02)
            assert printed[f"pout_2050_{key}_dbm"] == pytest.approx(lines["fund_high"], abs=0.02)
            assert printed[f"pim3_1950_{key}_dbm"] == pytest.approx(lines["im3_low"], abs=0.02)
            assert printed[f"pim3_2100_{key}_dbm"] == pytest.approx(lines["im3_high"], abs=0.02)
            for side in ("lower", "upper"):
                assert printed[f"iip3_{side}_{key}_dbm"] == pytest.approx(lines[f"iip3_{side}"], abs=0.02)
                assert printed[f"iip3_{side}_{key}_dbm"] == pytest.approx(setting["iip3_dbm"], abs=0.15)
        assert printed[f"im3_slope_lower_{mode}"] == pytest.approx(3.0, abs=0.01)
        assert printed[f"im3_slope_upper_{mode}"] == pytest.approx(3.0, abs=0.01)
    assert printed["pout_2000_hg_1_dbm"] == pytest.approx(-35 + 20 * np.log10(7.5) - 0.07, abs=0.02)


def test_known_cubic_in_band_40(tmp_path):
    tones = (2.35e9, 2.4e9)
    completed = run_cli(build(tmp_path, tones=tones), tones=tones)
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    lines = expected("hg", 1)
    assert printed["pout_2350_hg_1_dbm"] == pytest.approx(lines["fund_low"], abs=0.02)
    assert printed["pim3_2300_hg_1_dbm"] == pytest.approx(lines["im3_low"], abs=0.02)
    assert printed["pim3_2450_hg_1_dbm"] == pytest.approx(lines["im3_high"], abs=0.02)
    assert printed["iip3_upper_hg_1_dbm"] == pytest.approx(lines["iip3_upper"], abs=0.02)


def test_doubled_cubic_lowers_the_intercept_by_3_db(tmp_path):
    single, double = tmp_path / "single", tmp_path / "double"
    single.mkdir()
    double.mkdir()
    first = parse(run_cli(build(single)).stdout)
    second = parse(run_cli(build(double, a3_scale=2.0)).stdout)
    for side in ("lower", "upper"):
        drop = first[f"iip3_{side}_hg_1_dbm"] - second[f"iip3_{side}_hg_1_dbm"]
        assert drop == pytest.approx(10 * np.log10(2), abs=0.05)


def test_sides_are_not_swapped(tmp_path):
    completed = run_cli(build(tmp_path, lopsided=True))
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)
    for mode in MODES:
        for number in (1, 2):
            key = f"{mode}_{number}"
            lines = expected(mode, number, lopsided=True)
            assert printed[f"pim3_2100_{key}_dbm"] == pytest.approx(lines["im3_high"], abs=0.02)
            assert printed[f"pout_2050_{key}_dbm"] == pytest.approx(lines["fund_high"], abs=0.02)
            assert printed[f"iip3_lower_{key}_dbm"] == pytest.approx(lines["iip3_lower"], abs=0.02)
            assert printed[f"iip3_upper_{key}_dbm"] == pytest.approx(lines["iip3_upper"], abs=0.02)

            # half the IM3 and four fifths of the tone put the upper side 2.04 dB higher
            rise = printed[f"iip3_upper_{key}_dbm"] - printed[f"iip3_lower_{key}_dbm"]
            assert rise == pytest.approx((6.0206 + 20 * np.log10(0.8)) / 2, abs=0.03)


def test_fifth_order_bends_the_slope(tmp_path):
    setting = MODES["hg"]
    a3 = cubic_for(setting["a1"], setting["iip3_dbm"])
    a5 = 0.2 * a3 / incident_for(-30.0) ** 2
    completed = run_cli(build(tmp_path, a5=a5))
    assert completed.returncode == 0, completed.stderr
    printed = parse(completed.stdout)

    # IM3 of a fifth-order term adds (25/8) a5 A^5 to (3/4) a3 A^3
    weak, strong = incident_for(-35.0), incident_for(-30.0)
    im3 = [abs(0.75 * a3 * a**3 + (25 / 8) * a5 * a**5) for a in (weak, strong)]
    slope = (dbm(im3[1]) - dbm(im3[0])) / 5
    assert slope > 3.3
    assert printed["im3_slope_lower_hg"] == pytest.approx(slope, abs=0.01)
    assert printed["im3_slope_upper_hg"] == pytest.approx(slope, abs=0.01)


# BAD RECORDS

def test_unsettled_record_fails(tmp_path):
    completed = run_cli(build(tmp_path, drift=True))
    assert completed.returncode != 0
    assert "not settled" in completed.stderr and "2.1 GHz" in completed.stderr


def test_one_period_fails(tmp_path):
    completed = run_cli(build(tmp_path, stop=70e-9))
    assert completed.returncode != 0
    assert "need 2" in completed.stderr


def test_unequal_tones_fail(tmp_path):
    completed = run_cli(build(tmp_path, upper_db=-0.5))
    assert completed.returncode != 0
    assert "not equal" in completed.stderr


def test_tones_other_than_the_deck_ran_fail(tmp_path):
    completed = run_cli(build(tmp_path), tones=(2.35e9, 2.4e9))
    assert completed.returncode != 0
    assert "other tones" in completed.stderr


def test_tones_without_common_period_fail(tmp_path):
    completed = run_cli(build(tmp_path), tones=(LOW, 2.03e9))
    assert completed.returncode != 0
    assert "no period" in completed.stderr


def test_missing_file_fails(tmp_path):
    (build(tmp_path) / "twotone_lg_2.txt").unlink()
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert "twotone_lg_2.txt" in completed.stderr
    assert completed.stdout == ""


def test_garbled_line_fails(tmp_path):
    path = build(tmp_path) / "twotone_hg_1.txt"
    lines = path.read_text().splitlines()
    lines[9000] = lines[9000][:30] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert "twotone_hg_1.txt" in completed.stderr


def test_missing_vector_fails(tmp_path):
    build(tmp_path)
    time = jittered_time(STOP, seed=3)
    write_record(tmp_path / "twotone_hg_2.txt", time, time, time, names=("v(emf)", "v(rf_in)"))
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert "rf_out" in completed.stderr
