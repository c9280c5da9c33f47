import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, model
from measure.intercept import available_dbm
from measure.twotone import Level

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 2e9


def turning(gain, cubic):
    return np.sqrt(gain / (3 * abs(cubic)))


def parameters(**changes):
    values = {
        "gain_hg": 6.0, "delay_hg_ps": 137.5, "cubic_hg": -20.0, "clamp_hg_v": turning(6.0, -20.0),
        "gain_lg": 2.0, "delay_lg_ps": 60.0, "cubic_lg": -0.5, "clamp_lg_v": turning(2.0, -0.5),
        "settle_ns": 4.0,
    }
    values.update(changes)
    return values


def intercept_dbm(gain, cubic):
    return float(available_dbm(np.sqrt((4 / 3) * gain / abs(cubic))))


def wrapped(phase):
    return float(np.angle(np.exp(1j * phase)))


# INTERCEPT
@pytest.mark.parametrize("mode, tone_dbm", [("hg", -40.0), ("lg", -30.0)])
def test_cubic_gives_its_intercept_from_both_sides(tmp_path, mode, tone_dbm):
    values = parameters()
    expected = intercept_dbm(values[f"gain_{mode}"], values[f"cubic_{mode}"])
    level = model.two_tone(values, tmp_path, mode, tone_dbm)
    assert level.pin_dbm == pytest.approx(tone_dbm, abs=1e-3)
    assert level.iip3_low_dbm == pytest.approx(expected, abs=0.1)
    assert level.iip3_high_dbm == pytest.approx(expected, abs=0.1)
    assert model.iip3_dbm(values, tmp_path, mode, tone_dbm) == pytest.approx(expected, abs=0.1)


def test_linear_model_makes_no_intermodulation(tmp_path):
    level = model.two_tone(parameters(cubic_hg=1e-9, clamp_hg_v=1.0), tmp_path, "hg", -40.0)
    assert level.im3_low_dbm < level.fund_low_dbm - 100
    assert level.im3_high_dbm < level.fund_high_dbm - 100


def test_expansive_and_compressive_cubics_share_the_intercept(tmp_path):
    compressive = model.two_tone(parameters(), tmp_path / "compressive", "hg", -30.0)
    expansive = model.two_tone(parameters(cubic_hg=20.0, clamp_hg_v=1.0), tmp_path / "expansive", "hg", -30.0)
    assert expansive.iip3_low_dbm == pytest.approx(compressive.iip3_low_dbm, abs=0.02)
    assert expansive.iip3_high_dbm == pytest.approx(compressive.iip3_high_dbm, abs=0.02)
    assert expansive.fund_low_dbm > compressive.fund_low_dbm


def test_worse_side_in_both_orders():
    upper_worse = Level(-40.0, -40.0, -24.0, -24.0, -100.0, -90.0)
    lower_worse = Level(-40.0, -40.0, -24.0, -24.0, -90.0, -100.0)
    assert model.worse_iip3_dbm(upper_worse) == pytest.approx(-7.0)
    assert model.worse_iip3_dbm(lower_worse) == pytest.approx(-7.0)
    assert upper_worse.iip3_low_dbm == pytest.approx(-2.0)


# SMALL-SIGNAL GAIN AND PHASE
@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_s21_gives_gain_and_delay(tmp_path, mode):
    values = parameters()
    assert model.s21_db(values, tmp_path, mode, -50.0) == pytest.approx(20 * np.log10(values[f"gain_{mode}"]), abs=0.01)
    delay = 1e-12 * values[f"delay_{mode}_ps"]
    phase = np.angle(model.s21(values, tmp_path, mode, -50.0))
    assert wrapped(phase + 2 * np.pi * FREQUENCY * delay) == pytest.approx(0, abs=1e-3)


# STRONG INPUT
def test_strong_tone_never_folds_back(tmp_path):
    values = parameters()
    gain, cubic, clamp = values["gain_hg"], values["cubic_hg"], values["clamp_hg_v"]
    compression_dbm = float(available_dbm(np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * abs(cubic) / gain))))
    assert model.s21_db(values, tmp_path, "hg", compression_dbm) == pytest.approx(20 * np.log10(gain) - 1, abs=0.02)

    levels = [compression_dbm + step for step in (0.0, 3.0, 6.0, 10.0)]
    for weak, strong in zip(levels, levels[1:]):
        assert model.strong_rise_db(values, tmp_path, "hg", weak, strong) >= 0

    ceiling = gain * clamp + cubic * clamp**3
    table = model.simulate(values, tmp_path, "strong", [(FREQUENCY, model.incident(levels[-1]))], 1, 5e-9)
    assert np.max(np.abs(table["rf_out"])) <= ceiling * (1 + 1e-9)
    assert np.max(np.abs(table["rf_out"])) > 0.999 * ceiling


def test_strong_tone_must_be_stronger(tmp_path):
    with pytest.raises(MeasureError, match="not above"):
        model.strong_rise_db(parameters(), tmp_path, "hg", -20.0, -30.0)


# MODE CHANGE
@pytest.mark.parametrize("settle_ns", [4.0, 7.0])
@pytest.mark.parametrize("mode", ["hg", "lg"])
def test_mode_change_settles_like_its_parameter(tmp_path, mode, settle_ns):
    assert model.settling_ns(parameters(settle_ns=settle_ns), tmp_path, mode) == pytest.approx(settle_ns, rel=0.1)


@pytest.mark.parametrize("mode, gain_hi", [("hg", 1), ("lg", 0)])
def test_initial_mode_applies_at_time_zero(tmp_path, mode, gain_hi):
    values = parameters()
    table = model.simulate(values, tmp_path, f"start_{mode}", [(FREQUENCY, 0.05)], gain_hi, 5e-9)
    assert all(np.all(np.isfinite(column)) for column in table.values())
    assert np.all(table["gain_hi"] == gain_hi)

    # one delay in steps, then the mode's own cubic from the first sample
    lag = int(round(values[f"delay_{mode}_ps"] / 2.5))
    drive = table["rf_in"][:-lag]
    expected = values[f"gain_{mode}"] * drive + values[f"cubic_{mode}"] * drive**3
    assert np.all(table["rf_out"][:lag] == 0)
    assert np.max(np.abs(table["rf_out"][lag:] - expected)) < 1e-12


ODD_INPUTS = """
`timescale 1ps/1fs
module odd_inputs;
  real rf_in = 0.0;
  logic gain_hi;
  real rf_out;
  lna #(
    .GAIN_HG(6.0), .CUBIC_HG(-20.0), .CLAMP_HG_V(0.3),
    .GAIN_LG(2.0), .CUBIC_LG(-2.0), .CLAMP_LG_V(0.5), .SETTLE_NS(2.0)
  ) dut (.rf_in(rf_in), .gain_hi(gain_hi), .rf_out(rf_out));
  initial begin
    gain_hi = 1'b1;
    rf_in = $bitstoreal(64'h7ff8000000000000);
    #200 $display("nan %e", rf_out);
    rf_in = 1.0 / 0.0;
    #200 $display("positive %e", rf_out);
    rf_in = -1.0 / 0.0;
    #200 $display("negative %e", rf_out);
    gain_hi = 1'bz;
    #20000 rf_in = 0.0;
    #200 rf_in = 1.0 / 0.0;
    #200 $display("floating %e", rf_out);
    $finish;
  end
endmodule
"""


def test_nan_and_infinite_input_stay_bounded(tmp_path):
    (tmp_path / "odd_inputs.sv").write_text(ODD_INPUTS)
    executable = tmp_path / "odd_inputs.vvp"
    model.tool(["iverilog", "-g2012", "-s", "odd_inputs", "-o", str(executable),
                str(model.MODEL / "lna.sv"), "odd_inputs.sv"], tmp_path, "iverilog")
    result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, check=True)
    printed = dict(line.split() for line in result.stdout.splitlines() if len(line.split()) == 2)

    # clamped in high gain, then in low gain after Z on gain_hi
    high = 6.0 * 0.3 - 20.0 * 0.3**3
    low = 2.0 * 0.5 - 2.0 * 0.5**3
    assert float(printed["nan"]) == 0
    assert float(printed["positive"]) == pytest.approx(high)
    assert float(printed["negative"]) == pytest.approx(-high)
    assert float(printed["floating"]) == pytest.approx(low, rel=1e-6)


# PARAMETER FILES
def test_parameter_file_reads_and_round_trips(tmp_path):
    values = model.read_parameters(CASES / "model_parameters.txt")
    assert list(values) == list(model.PARAMETERS)
    assert values["delay_hg_ps"] == 137.5
    assert values["cubic_lg"] == 0.15
    model.write_parameters(tmp_path / "copy.txt", values)
    assert model.read_parameters(tmp_path / "copy.txt") == values


@pytest.mark.parametrize("name, message", [
    ("model_absent.txt", "no such file"),
    ("model_missing_name.txt", "missing parameter settle_ns"),
    ("model_garbled_value.txt", "delay_hg_ps"),
    ("model_unknown_name.txt", "unknown parameter clamp_mg_v"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        model.read_parameters(CASES / name)


@pytest.mark.parametrize("extra, message", [
    ("gain_hg = 7.0\n", "repeated"),
    ("gain_hg 7.0\n", "name = value"),
    ("gain_hg = nan\n", None),
])
def test_repeated_unparsed_or_not_finite_line_fails(tmp_path, extra, message):
    text = (CASES / "model_parameters.txt").read_text()
    if message is None:
        text = text.replace("gain_hg = 6.0\n", "")
        message = "not finite"
    path = tmp_path / "parameters.txt"
    path.write_text(text + extra)
    with pytest.raises(MeasureError, match=message):
        model.read_parameters(path)


@pytest.mark.parametrize("changes", [
    {"gain_lg": 0.0},
    {"delay_hg_ps": -1.0},
    {"delay_lg_ps": 500.0},
    {"clamp_hg_v": 0.0},
    {"settle_ns": 0.0},
    {"clamp_hg_v": turning(6.0, -20.0) * (1 + 1e-5)},
    {"clamp_lg_v": turning(2.0, -0.5) * (1 + 1e-5)},
])
def test_invalid_parameter_fails(tmp_path, changes):
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "parameters.txt", parameters(**changes))
    assert not (tmp_path / "parameters.txt").exists()


def test_clamp_at_the_turning_point_passes(tmp_path):
    model.write_parameters(tmp_path / "parameters.txt", parameters(clamp_hg_v=turning(6.0, -20.0) * (1 + 1e-7)))
    assert (tmp_path / "parameters.txt").exists()


# TOOL FAILURES
def test_failing_compile_raises(tmp_path):
    with pytest.raises(MeasureError, match="iverilog failed.*GAIN_MG"):
        model.build(tmp_path, "bad", {"GAIN_MG": 1.0})


def test_failing_run_raises(tmp_path):
    with pytest.raises(MeasureError, match="vvp failed.*whole number"):
        model.simulate(parameters(), tmp_path, "ragged", [(FREQUENCY, 0.01)], 1, 1.001e-9)
    assert not (tmp_path / "ragged.txt").exists()
