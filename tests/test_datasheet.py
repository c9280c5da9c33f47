import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
SCRIPT = ROOT / "doc" / "datasheet" / "build.py"
CORNERS = ["tt", "ss_hot", "ss_hot_rhigh", "ss_cold", "ff_cold"]

specification = importlib.util.spec_from_file_location("datasheet_build", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)


def reversed_copy(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    return path


# VALUES
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_least_typical_and_greatest_come_from_their_corners(tmp_path, order):
    path = CASES / "values.csv" if order == "as written" else reversed_copy(tmp_path)
    values = datasheet.read_values(path)

    gain = datasheet.summary(values["s21_hg"], CORNERS)
    assert gain["least"] == ("ss_cold", 14.5)
    assert gain["typical"] == ("tt", 15.6)
    assert gain["greatest"] == ("ss_hot_rhigh", 15.9)

    match = datasheet.summary(values["s11_hg"], CORNERS)
    assert match["least"] == ("ss_cold", -12.6) and match["greatest"] == ("ff_cold", -11.2)


def test_worst_follows_the_side_of_the_limit():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.worst({"min": 12}, values["s21_hg"], CORNERS) == ("ss_cold", 14.5)
    assert datasheet.worst({"max": -8}, values["s11_hg"], CORNERS) == ("ff_cold", -11.2)


def test_mismatch_rows_give_their_range():
    values = datasheet.read_values(CASES / "values.csv")
    spread = datasheet.summary(values["s21_hg_mismatch"], CORNERS)
    assert spread["least"] == ("tt sample 1", 15.4) and spread["greatest"] == ("tt sample 2", 15.7)
    assert spread["samples"] == 3
    assert spread["typical"][1] == pytest.approx(15.5333, abs=1e-3)


def test_model_rows_without_values_say_so_and_others_fail(tmp_path):
    specs = [
        {"name": "iip3_hg", "figure": "model.iip3_hg_dbm", "min": -12, "unit": "dBm", "about": "IIP3"},
        {"name": "idd", "figure": "tran.idd_ma", "max": 14, "unit": "mA", "corners": ["tt"], "about": "Supply current"},
    ]
    values = datasheet.read_values(CASES / "values.csv")
    text = datasheet.electrical(tmp_path, CORNERS, specs, values)
    assert "| IIP3 | -12 or more | no figure yet | no figure yet | no figure yet | dBm | model |" in text
    assert "| Supply current | 14 or less | 12.3 (tt) | 12.3 | 12.3 (tt) | mA | schematic |" in text

    with pytest.raises(MeasureError, match="no value for row s21_lg"):
        datasheet.electrical(tmp_path, CORNERS, [{**specs[1], "name": "s21_lg"}], values)


def test_missing_corner_or_sample_fails(tmp_path):
    values = datasheet.read_values(CASES / "values.csv")
    values["s11_hg"] = [entry for entry in values["s11_hg"] if entry[0] != "ss_cold"]
    spec = {"name": "s11_hg", "figure": "sp.s11_hg_max_db", "max": -8, "unit": "dB", "about": "S11"}
    with pytest.raises(MeasureError, match="no value for row s11_hg at ss_cold"):
        datasheet.electrical(tmp_path, CORNERS, [spec], values)

    spec = {"name": "s21_hg_mismatch", "figure": "sp.s21_hg_min_db", "min": 12, "unit": "dB", "samples": 10,
            "about": "S21"}
    with pytest.raises(MeasureError, match="has 3 samples, expected 10"):
        datasheet.electrical(tmp_path, CORNERS, [spec], values)


def test_extracted_rows_name_the_extracted_core(tmp_path):
    for corner in CORNERS:
        folder = tmp_path / "spec" / "sp" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench sp\n* lna_core, extracted by Magic\n")
    spec = {"name": "s21_hg", "figure": "sp.s21_hg_min_db", "min": 12, "unit": "dB", "about": "S21"}
    text = datasheet.electrical(tmp_path, CORNERS, [spec], datasheet.read_values(CASES / "values.csv"))
    assert "| S21 | 12 or more | 14.5 (ss_cold) | 15.6 | 15.9 (ss_hot_rhigh) | dB | extracted core |" in text


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_hg,tt,fifteen,dB,configured\n")
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.read_values(path)
    path.write_text("row,where,value\ns21_hg,tt,15.6\n")
    with pytest.raises(MeasureError, match="header"):
        datasheet.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="values.csv: no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_command_line_names_the_missing_file(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# datasheet\n")
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "--signoff", str(tmp_path / "run"), "--doc", str(document),
         "--figures", str(tmp_path / "figures")],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert done.returncode != 0
    assert "values.csv: no such file" in done.stderr
    assert document.read_text() == "# datasheet\n" and not (tmp_path / "figures").exists()


# PLOT INPUTS
def test_garbled_touchstone_fails(tmp_path):
    folder = tmp_path / "spec" / "sp" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "garbled.s2p", folder / "hg.s2p")
    shutil.copy(CASES / "garbled.s2p", folder / "lg.s2p")
    with pytest.raises(MeasureError, match="hg.s2p: not a readable Touchstone file"):
        datasheet.plot_sparameters(tmp_path, ["tt"], tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_transistor_points_take_the_worse_side(tmp_path):
    for corner in CORNERS:
        (tmp_path / corner).mkdir()
        shutil.copy(CASES / "twotone_post.log", tmp_path / corner / "post.log")
    points = datasheet.transistor_points(tmp_path, CORNERS)
    assert points["tt", "hg"] == [(-35.0, -74.9), (-30.0, -58.5)]
    assert points["tt", "lg"] == [(-25.0, -74.2), (-20.0, -57.6)]


def test_transistor_points_at_other_levels_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    text = (CASES / "twotone_post.log").read_text().replace("pin_hg_1_dbm = -35.0", "pin_hg_1_dbm = -40.0")
    (tmp_path / "tt" / "post.log").write_text(text)
    with pytest.raises(MeasureError, match="expected -35 dBm"):
        datasheet.transistor_points(tmp_path, ["tt"])


def test_model_im3_meets_the_fundamental_at_the_intercept():
    parameters = {"gain_hg": 6.0, "cubic_hg": -400.0}
    intercept_dbm = 10 * np.log10((4 / 3) * 6.0 / 400.0 / (2 * 50) / 1e-3)
    linear_dbm = intercept_dbm + 20 * np.log10(6.0)
    assert datasheet.model_im3_dbm(parameters, "hg", intercept_dbm) == pytest.approx(linear_dbm, abs=1e-9)
    # IM3 rises 3 dB per dB, and a cubic of twice the size lifts it by 6 dB
    step = datasheet.model_im3_dbm(parameters, "hg", -30.0) - datasheet.model_im3_dbm(parameters, "hg", -40.0)
    assert step == pytest.approx(30.0)
    double = datasheet.model_im3_dbm({"cubic_hg": -800.0}, "hg", -35.0) - datasheet.model_im3_dbm(parameters, "hg", -35.0)
    assert double == pytest.approx(20 * np.log10(2))


def test_missing_model_parameters_fail(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "model_params.txt", folder / "model_params.txt")
    assert datasheet.model_parameters(tmp_path / "spec" / "model", ["tt"])["tt"]["cubic_hg"] == -431.0
    with pytest.raises(MeasureError, match="ss_hot/model_params.txt: no such file"):
        datasheet.model_parameters(tmp_path / "spec" / "model", ["tt", "ss_hot"])


MODEL_BLOCKS = """# datasheet
<!-- generated block model-parameters, by old; edit the script -->
old table
<!-- end of generated block model-parameters -->
text between
<!-- generated block model-instance, by old; edit the script -->
old instance
<!-- end of generated block model-instance -->
"""


def model_only(tmp_path, runs):
    document = tmp_path / "datasheet.md"
    document.write_text(MODEL_BLOCKS)
    done = subprocess.run([sys.executable, str(SCRIPT), "--model-only", str(runs), "--doc", str(document)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    return done, document.read_text()


def test_model_only_refills_the_two_blocks(tmp_path):
    runs = tmp_path / "model"
    for corner in CORNERS:
        (runs / corner).mkdir(parents=True)
        shutil.copy(CASES / "model_params.txt", runs / corner / "model_params.txt")
    done, text = model_only(tmp_path, runs)
    assert done.returncode == 0, done.stderr
    assert "old table" not in text and "old instance" not in text and "text between" in text
    assert text.count("| 6.46 | 120 | -431 | 0.07 | 1.95 | 110 | -14.6 | 0.2 | 1.25 |") == len(CORNERS)
    assert ".CLAMP_HG_V(0.07)" in text and f"{runs}/CORNER/model_params.txt" in text


def test_model_only_with_a_corner_missing_fails(tmp_path):
    runs = tmp_path / "model"
    for corner in CORNERS[:-1]:
        (runs / corner).mkdir(parents=True)
        shutil.copy(CASES / "model_params.txt", runs / corner / "model_params.txt")
    done, text = model_only(tmp_path, runs)
    assert done.returncode != 0 and "ff_cold/model_params.txt: no such file" in done.stderr
    assert text == MODEL_BLOCKS


def issue_tt(clamp_scale):
    """The low-gain fit of tt that printed a clamp above its printed turning point, with the clamp scaled from that point."""
    values = datasheet.read_parameters(CASES / "model_params.txt")
    values.update(gain_lg=1.59975, cubic_lg=-10.4989)
    values["clamp_lg_v"] = np.sqrt(1.59975 / (3 * 10.4989)) * clamp_scale
    return values


@pytest.mark.parametrize("digits", [4, 6])
def test_printed_set_the_model_refuses_fails(digits):
    with pytest.raises(MeasureError, match=f"tt, printed to {digits} digits: clamp_lg_v"):
        datasheet.printed(issue_tt(1.0), digits, "tt")


def test_printed_blocks_hold_the_rounded_values():
    values = issue_tt(0.998)
    table = datasheet.parameter_table({"tt": values})
    assert "| tt | 6.46 | 120 | -431 | 0.07 | 1.6 | 110 | -10.5 | 0.2249 | 1.25 |" in table
    example = datasheet.instance_example(values, "tt")
    assert ".GAIN_LG(1.59975), .DELAY_LG_PS(110), .CUBIC_LG(-10.4989), .CLAMP_LG_V(0.224918)" in example
    with pytest.raises(MeasureError, match="clamp_lg_v"):
        datasheet.parameter_table({"ss_hot": values, "tt": issue_tt(1.0)})


# AGREEMENT
def test_agreement_table_keeps_misses():
    rows = datasheet.read_agreement(CASES / "agreement.csv", CORNERS)
    assert len(rows) == 10
    text = datasheet.agreement_table(rows)
    assert "| ss_hot | high gain | -9.90 dBm | -8.60 dBm | -1.30 dB | no, missed |" in text
    assert "| tt | low gain | +2.20 dBm | +2.46 dBm | -0.26 dB | yes |" in text


def test_agreement_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError, match="agreement.csv: no such file"):
        datasheet.read_agreement(tmp_path / "agreement.csv", CORNERS)

    lines = (CASES / "agreement.csv").read_text().splitlines()
    path = tmp_path / "agreement.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="no row for ff_cold lg"):
        datasheet.read_agreement(path, CORNERS)
    path.write_text("\n".join([*lines[:-1], "ff_cold,lg,2.5,2.6,+0.1,1"]) + "\n")
    with pytest.raises(MeasureError, match="not the model less the transistors"):
        datasheet.read_agreement(path, CORNERS)


# DOCUMENT
def test_refill_replaces_each_block_once():
    text = "Intro\n<!-- generated block a, old -->\nold\n<!-- end of generated block a -->\nHand text\n"
    result = datasheet.refill(text, {"a": ("run x", "| new |")})
    assert "old" not in result and "| new |" in result and "Hand text" in result
    assert "from run x" in result

    with pytest.raises(MeasureError, match="block b stands 0 times"):
        datasheet.refill(text, {"b": ("run x", "new")})
    with pytest.raises(MeasureError, match="block a stands 2 times"):
        datasheet.refill(text + text, {"a": ("run x", "new")})


def test_blank_cells_fail():
    with pytest.raises(MeasureError, match="blank cell"):
        datasheet.table(["A", "B"], [["1", " "]])


def test_netlist_is_read_from_the_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench compression\n* lna_core\n.subckt cascode G S D\n")
    assert datasheet.netlist_in(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench compression\n* lna_core, extracted by Magic\n")
    assert datasheet.netlist_in(tmp_path) == "extracted core"
    with pytest.raises(MeasureError, match="cells.spice: no such file"):
        datasheet.netlist_in(tmp_path / "missing")


# OWN ROWS
def test_own_rows_keep_their_bench_and_leave_stretch_rows_out(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('include = "limits.toml"\n'
                    '[[spec]]\nname = "a"\nfigure = "power_down.idd_off_ua"\nmax = 1\n'
                    '[[spec]]\nname = "b"\nfigure = "sp.s21_hg_min_db"\nmin = 12\n'
                    '[[spec]]\nname = "c"\nfigure = "power_down.wake_ns"\nmax = 1000\nstretch = true\n')
    assert [spec["name"] for spec in datasheet.read_own_rows(path, "power_down")] == ["a"]


def test_own_rows_missing_or_garbled_fail(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('[[spec]]\nname = "b"\nfigure = "sp.s21_hg_min_db"\nmin = 12\n')
    with pytest.raises(MeasureError, match="no rows on bench power_down"):
        datasheet.read_own_rows(path, "power_down")
    path.write_text("[[spec]\nname = ")
    with pytest.raises(MeasureError):
        datasheet.read_own_rows(path, "power_down")
    with pytest.raises(MeasureError, match="no such file"):
        datasheet.read_own_rows(tmp_path / "absent.toml", "power_down")


# BANDS
def band_values(step_1, step_40):
    """values.csv entries: step least and greatest at tt and ss_cold in each band."""
    values = {}
    for name, by_corner in (("step_min", {c: s[0] for c, s in step_1.items()}),
                            ("step_max", {c: s[1] for c, s in step_1.items()}),
                            ("step_min_b40", {c: s[0] for c, s in step_40.items()}),
                            ("step_max_b40", {c: s[1] for c, s in step_40.items()})):
        values[name] = [(corner, value, "dB", "extracted") for corner, value in by_corner.items()]
    return values


@pytest.mark.parametrize("near", ["low", "high"])
def test_step_margin_is_the_nearer_edge(near):
    step = (8.5, 10.0) if near == "low" else (10.0, 11.2)
    values = band_values({"tt": step, "ss_cold": (9.0, 11.0)}, {"tt": (9.0, 10.0), "ss_cold": (9.0, 11.75)})
    lines = datasheet.step_margins(values, ["tt", "ss_cold"]).splitlines()
    tt = lines[2].split("|")
    assert tt[3].strip() == ("0.500" if near == "low" else "0.800")
    assert tt[5].strip() == "1.00"
    assert lines[3].split("|")[5].strip() == "0.250"


def test_step_margin_outside_the_window_is_negative():
    values = band_values({"tt": (7.5, 10.0)}, {"tt": (9.0, 12.4)})
    cells = datasheet.step_margins(values, ["tt"]).splitlines()[2].split("|")
    assert cells[3].strip() == "-0.500"
    assert cells[5].strip() == "-0.400"


def test_step_margin_missing_corner_fails():
    values = band_values({"tt": (9.0, 10.0)}, {"tt": (9.0, 10.0)})
    with pytest.raises(MeasureError, match="step_min at ss_cold"):
        datasheet.step_margins(values, ["tt", "ss_cold"])


@pytest.mark.parametrize("order", [(13.0, 14.0), (14.0, 13.0)])
def test_band_table_sets_each_band_beside_the_other_at_its_worst(order):
    specs = [{"name": "s21_hg", "figure": "sp.s21_hg_min_db", "min": 12, "unit": "dB", "about": "S21 in high gain, least"}]
    band = [{"name": "s21_hg_b40", "figure": "sp.s21_hg_b40_min_db", "min": 12, "unit": "dB", "about": "x"}]
    values = {"s21_hg": [("tt", 15.0, "dB", "x"), ("ss_cold", 14.5, "dB", "x")],
              "s21_hg_b40": [("tt", order[0], "dB", "x"), ("ss_cold", order[1], "dB", "x")]}
    cells = datasheet.band_table(specs, band, values, ["tt", "ss_cold"]).splitlines()[2].split("|")
    assert cells[3].strip() == "14.5 (ss_cold)"
    assert cells[4].strip() == ("13.0 (tt)" if order[0] < order[1] else "13.0 (ss_cold)")


def test_band_table_without_a_band_1_row_fails():
    band = [{"name": "s21_hg_b40", "figure": "sp.s21_hg_b40_min_db", "min": 12, "unit": "dB", "about": "x"}]
    with pytest.raises(MeasureError, match="no band-1 row s21_hg"):
        datasheet.band_table([], band, {"s21_hg_b40": [("tt", 13.0, "dB", "x")]}, ["tt"])


def test_band_rows_are_those_named_for_band_40(tmp_path):
    path = tmp_path / "own.toml"
    path.write_text('[[spec]]\nname = "s21_hg_b40"\nfigure = "sp.s21_hg_b40_min_db"\nmin = 12\n'
                    '[[spec]]\nname = "package_s21_hg"\nfigure = "package.s21_hg_min_db"\nmin = 12\n'
                    '[[spec]]\nname = "x_b40"\nfigure = "sp.x"\nmin = 1\nstretch = true\n')
    band, gating = datasheet.read_band_rows(path)
    assert [spec["name"] for spec in band] == ["s21_hg_b40"]
    assert [spec["name"] for spec in gating] == ["s21_hg_b40", "package_s21_hg"]
    path.write_text('[[spec]]\nname = "package_s21_hg"\nfigure = "package.s21_hg_min_db"\nmin = 12\n')
    with pytest.raises(MeasureError, match="no rows named with _b40"):
        datasheet.read_band_rows(path)
