import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from measure import MeasureError
from measure.rules import measure

ROOT = Path(__file__).resolve().parents[1]
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]
NEAR_NPLUS = [(ACTIV, (2, 0, 2.5, 1))]


def write(path, shapes, cell="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def figures_of(tmp_path, shapes):
    figures, _ = measure(write(tmp_path / "cell.gds", shapes))
    return figures


def violations(figures):
    return {name: value for name, value in figures.items() if name.endswith("_violations") and value}


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.rules", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


# LU.B
@pytest.mark.parametrize("distance, failing", [(19.5, 0), (20.5, 1)])
def test_latchup_limit(tmp_path, distance, failing):
    far_edge = 1 + distance
    figures = figures_of(tmp_path, TIE + [(ACTIV, (far_edge - 0.5, 0, far_edge, 1))])
    assert figures["lu_b_violations"] == failing
    assert figures["lu_b_max_um"] == pytest.approx(distance, abs=0.05)


def test_latchup_is_euclidean(tmp_path):
    figures = figures_of(tmp_path, TIE + [(ACTIV, (13, 13, 13.5, 13.5))])
    assert figures["lu_b_max_um"] == pytest.approx(12.5 * math.sqrt(2), abs=0.05)


def test_latchup_far_end_of_butted_strip(tmp_path):
    figures = figures_of(tmp_path, TIE + [(ACTIV, (1, 0, 26, 1))])
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_um"] == pytest.approx(25, abs=0.05)


def test_latchup_skips_nwell(tmp_path):
    figures = figures_of(tmp_path, TIE + NEAR_NPLUS + [(ACTIV, (40, 0, 41, 1)), (NWELL, (39, -1, 42, 2))])
    assert figures["lu_b_areas"] == 1
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_max_um"] == pytest.approx(1.5, abs=0.05)


def test_latchup_needs_nplus(tmp_path):
    with pytest.raises(MeasureError, match="no N\\+"):
        figures_of(tmp_path, TIE)


# WIDE-METAL SPACING
# figure, layer, space, width above, run above, neighbour width (um)
RULES = [
    ("m1_e", (8, 0), 0.22, 0.3, 1.0, 0.2),
    ("m2_e", (10, 0), 0.24, 0.39, 1.0, 0.25),
    ("m3_e", (30, 0), 0.24, 0.39, 1.0, 0.25),
    ("m4_e", (50, 0), 0.24, 0.39, 1.0, 0.25),
    ("m5_e", (67, 0), 0.24, 0.39, 1.0, 0.25),
    ("m1_f", (8, 0), 0.6, 10.0, 10.0, 0.5),
    ("m4_f", (50, 0), 0.6, 10.0, 10.0, 0.5),
    ("tm2_br", (134, 0), 5.0, 5.0, 50.0, 2.0),
]
IDS = [rule[0] for rule in RULES]


def pair(layer, width, neighbour, gap, run, wide_left=True, offset=0.0):
    """A line of the given width beside a neighbour, with an overlap of run along y."""
    left, right = (width, neighbour) if wide_left else (neighbour, width)
    return TIE + NEAR_NPLUS + [
        (layer, (10, 10, 10 + left, 10 + run)),
        (layer, (10 + left + gap, 10 + offset, 10 + left + gap + right, 10 + offset + run)),
    ]


@pytest.mark.parametrize("wide_left", [True, False], ids=["wide_left", "wide_right"])
@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_space_limit(tmp_path, rule, wide_left):
    name, layer, space, width, run, neighbour = rule
    inside = figures_of(tmp_path, pair(layer, 1.5 * width, neighbour, space - 0.01, run + 1, wide_left))
    assert violations(inside) == {f"{name}_violations": 1}
    outside = figures_of(tmp_path, pair(layer, 1.5 * width, neighbour, space + 0.01, run + 1, wide_left))
    assert violations(outside) == {}


@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_space_short_run(tmp_path, rule):
    name, layer, space, width, run, neighbour = rule
    staggered = pair(layer, 1.5 * width, neighbour, space - 0.01, 3 * run, offset=2.1 * run)
    assert violations(figures_of(tmp_path, staggered)) == {}


@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_space_narrow_line(tmp_path, rule):
    name, layer, space, width, run, neighbour = rule
    assert violations(figures_of(tmp_path, pair(layer, width, neighbour, space - 0.01, run + 1))) == {}


def test_space_in_corner_of_wide_line(tmp_path):
    metal1 = (8, 0)
    shapes = TIE + NEAR_NPLUS + [(metal1, (10, 10, 11, 15)), (metal1, (11, 10, 13, 11)), (metal1, (11.21, 11.3, 13, 15))]
    assert violations(figures_of(tmp_path, shapes)) == {"m1_e_violations": 1}


# INPUTS
def test_cli_pass_and_fail(tmp_path):
    clean = run_cli(write(tmp_path / "clean.gds", TIE + NEAR_NPLUS))
    assert clean.returncode == 0
    assert clean.stdout.splitlines()[-1] == "RULES PASS"
    assert "lu_b_max_um = 1.5" in clean.stdout

    failing = run_cli(write(tmp_path / "far.gds", TIE + [(ACTIV, (1, 0, 26, 1))]))
    assert failing.returncode == 1
    assert failing.stdout.splitlines()[-1] == "RULES FAIL"
    assert "LU.b: N+ beyond 20 um" in failing.stdout


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure(tmp_path / "absent.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(7).bytes(4096))
    with pytest.raises(MeasureError, match="unreadable"):
        measure(path)


def test_empty_layout(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(MeasureError, match="no cells"):
        measure(path)
    with pytest.raises(MeasureError, match="no N\\+"):
        figures_of(tmp_path, [])


def test_wrong_cell(tmp_path):
    result = run_cli(write(tmp_path / "cell.gds", TIE + NEAR_NPLUS), "--cell", "lna_top")
    assert result.returncode != 0
    assert "no cell lna_top" in result.stderr
