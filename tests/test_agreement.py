import csv
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.agreement import CORNERS, compare, read_figures, transistor_iip3

ROOT = Path(__file__).resolve().parents[1]

# MODEL AND TRANSISTOR FOLDERS

TRANSISTOR = {"hg": (-7.0, -7.5), "lg": (2.6, 2.4)}  # lower and upper IM3 side at level 1
MODEL = {"hg": -7.2, "lg": 2.9}


def write_runs(folder, model=MODEL, transistor=TRANSISTOR, corners=CORNERS):
    for corner in corners:
        model_run = folder / "model" / corner
        model_run.mkdir(parents=True)
        lines = ["ngspice done", *(f"iip3_{mode}_dbm = {value}" for mode, value in model.items())]
        (model_run / "command.log").write_text("\n".join(lines) + "\n")

        transistor_run = folder / "twotone" / corner
        transistor_run.mkdir(parents=True)
        lines = []
        for mode, (lower, upper) in transistor.items():
            lines += [f"iip3_lower_{mode}_1_dbm = {lower}", f"iip3_upper_{mode}_1_dbm = {upper}"]
            lines += [f"iip3_lower_{mode}_2_dbm = {lower - 5}", f"iip3_upper_{mode}_2_dbm = {upper - 5}"]
        (transistor_run / "post.log").write_text("\n".join(lines) + "\n")


def test_difference_against_the_worse_side(tmp_path):
    write_runs(tmp_path)
    rows = compare(tmp_path / "model", tmp_path / "twotone")
    assert len(rows) == 2 * len(CORNERS)
    high = [row for row in rows if row["mode"] == "hg"][0]
    low = [row for row in rows if row["mode"] == "lg"][0]

    # worse side, the lesser of the two
    assert high["transistor_iip3_dbm"] == pytest.approx(-7.5)
    assert high["difference_db"] == pytest.approx(0.3)
    assert low["transistor_iip3_dbm"] == pytest.approx(2.4)
    assert low["difference_db"] == pytest.approx(0.5)
    assert all(row["held"] == 1 for row in rows)


def test_worse_side_in_both_orders(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("iip3_lower_hg_1_dbm = -9.0\niip3_upper_hg_1_dbm = -8.0\n")
    assert transistor_iip3(path, "hg") == -9.0
    path.write_text("iip3_lower_hg_1_dbm = -8.0\niip3_upper_hg_1_dbm = -9.0\n")
    assert transistor_iip3(path, "hg") == -9.0


def test_miss_by_sign_either_way(tmp_path):
    write_runs(tmp_path / "high", model={"hg": -6.4, "lg": 2.9})
    write_runs(tmp_path / "low", model={"hg": -8.6, "lg": 2.9})
    above = compare(tmp_path / "high" / "model", tmp_path / "high" / "twotone")
    below = compare(tmp_path / "low" / "model", tmp_path / "low" / "twotone")
    assert above[0]["difference_db"] == pytest.approx(1.1)
    assert below[0]["difference_db"] == pytest.approx(-1.1)
    assert above[0]["held"] == 0 and below[0]["held"] == 0
    assert above[1]["held"] == 1


# COMMAND LINE

def run_cli(tmp_path):
    return subprocess.run(
        [sys.executable, "-m", "measure.agreement", "--model", str(tmp_path / "model"),
         "--transistor", str(tmp_path / "twotone"), "--out", str(tmp_path / "out")],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_cli_writes_table_and_passes(tmp_path):
    write_runs(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "out" / "agreement.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 10
    assert "+0.30 dB" in (tmp_path / "out" / "agreement.md").read_text()


def test_cli_records_a_miss_and_fails(tmp_path):
    write_runs(tmp_path, model={"hg": -9.0, "lg": 2.9})
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert "tt hg" in result.stderr
    assert (tmp_path / "out" / "agreement.csv").is_file()


# BAD INPUTS

def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, corners=CORNERS[:-1])
    with pytest.raises(MeasureError, match="no such file"):
        compare(tmp_path / "model", tmp_path / "twotone")


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, model={"hg": -7.2})
    with pytest.raises(MeasureError, match="no figure iip3_lg_dbm"):
        compare(tmp_path / "model", tmp_path / "twotone")


@pytest.mark.parametrize("text", ["iip3_hg_dbm = -7.2x\n", "iip3_hg_dbm = nan\n", "iip3_hg_dbm = 1\niip3_hg_dbm = 2\n"])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_figures(path)
