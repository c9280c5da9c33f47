import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.antenna import DECK, check, read_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def fake_kit(tmp_path, report=None, status=0):
    """A kit whose antenna deck copies a given report into its run directory and exits with status."""
    deck = tmp_path / "kit" / DECK
    deck.parent.mkdir(parents=True)
    copy = f"shutil.copy({str(report)!r}, Path(run_dir) / 'cell_lna_core_antenna.lyrdb')" if report else ""
    deck.write_text(
        "import shutil, sys\nfrom pathlib import Path\n"
        "run_dir = next(a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir='))\n"
        f"{copy}\nsys.exit({status})\n"
    )
    return tmp_path / "kit"


def gds(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"stand-in, the fake deck never reads it")
    return path


# REPORT
def test_clean_report_passes():
    counts, notes = read_report(CASES / "antenna_clean.lyrdb", "lna_core")
    assert counts == {}
    assert notes == []


def test_violations_counted_by_rule():
    counts, notes = read_report(CASES / "antenna_violation.lyrdb", "lna_core")
    assert counts == {"Ant.b_Metal4": 2, "Ant.b_Metal5": 1}
    assert notes[0].startswith("Ant.b_Metal4: polygon: (105.34,59.5")


def test_missing_report(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_report(tmp_path / "absent.lyrdb", "lna_core")


def test_garbled_report():
    with pytest.raises(MeasureError, match="unreadable"):
        read_report(CASES / "antenna_garbled.lyrdb", "lna_core")


def test_report_of_another_cell():
    with pytest.raises(MeasureError, match="not nokit_cell"):
        read_report(CASES / "antenna_clean.lyrdb", "nokit_cell")


def test_report_without_antenna_rules(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text((CASES / "antenna_clean.lyrdb").read_text().replace("Ant.", "M1."))
    with pytest.raises(MeasureError, match="did not run"):
        read_report(path, "lna_core")


# DECK RUN
def test_deck_clean(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, CASES / "antenna_clean.lyrdb")))
    assert check(gds(tmp_path), "lna_core", tmp_path / "run") == ({}, [])


def test_deck_violation(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, CASES / "antenna_violation.lyrdb", status=1)))
    counts, _ = check(gds(tmp_path), "lna_core", tmp_path / "run")
    assert sum(counts.values()) == 3


def test_deck_writes_no_report(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(MeasureError, match="did not run"):
        check(gds(tmp_path), "lna_core", tmp_path / "run")


def test_deck_fails_with_clean_report(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, CASES / "antenna_clean.lyrdb", status=1)))
    with pytest.raises(MeasureError, match="failed with a clean report"):
        check(gds(tmp_path), "lna_core", tmp_path / "run")


def test_stale_report_is_removed(tmp_path, monkeypatch):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    shutil.copy(CASES / "antenna_clean.lyrdb", run_dir / "old_lna_core_antenna.lyrdb")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(MeasureError, match="did not run"):
        check(gds(tmp_path), "lna_core", run_dir)


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        check(gds(tmp_path), "lna_core", tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="no such file"):
        check(gds(tmp_path), "lna_core", tmp_path / "run")


def test_cli_fails_on_violation(tmp_path):
    kit = fake_kit(tmp_path, CASES / "antenna_violation.lyrdb", status=1)
    result = subprocess.run(
        [sys.executable, "-m", "measure.antenna", str(gds(tmp_path)), "--cell", "lna_core", "--run-dir", str(tmp_path / "run")],
        cwd=ROOT, capture_output=True, text=True, timeout=60, env={"PDK_ROOT": str(kit), "PATH": ""},
    )
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "antenna_violations = 3"
    assert result.stdout.splitlines()[-1] == "ANTENNA FAIL"
