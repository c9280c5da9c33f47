import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure import MeasureError, run

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
SHOWN = 5


def read_report(path, cell):
    """Violations of the kit's antenna deck by rule, from its KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise MeasureError(f"{path}: not a KLayout report database")

    # A report of another cell or of another deck says nothing about this one.
    top = root.findtext("top-cell")
    if top != cell:
        raise MeasureError(f"{path}: report of cell {top!r}, not {cell}")
    rules = {category.findtext("name", "").strip("'") for category in root.find("categories").iter("category")}
    if not any(rule.startswith("Ant.") for rule in rules):
        raise MeasureError(f"{path}: no antenna rule in the report, so the antenna deck did not run")

    counts, notes = {}, []
    for item in root.find("items").findall("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in rules:
            raise MeasureError(f"{path}: violation of an unlisted rule {rule!r}")
        counts[rule] = counts.get(rule, 0) + 1
        where = item.findtext("values/value", "no shape")
        notes.append(f"{rule}: {where}")
    return counts, notes[:SHOWN]


def run_deck(gds, cell, run_dir):
    """Run the kit's antenna deck on one thread and return the path of its report."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set, so the kit's antenna deck cannot run")
    deck = Path(os.environ["PDK_ROOT"]) / DECK
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file, so the antenna deck cannot run")
    if not Path(gds).is_file():
        raise MeasureError(f"{gds}: no such file")

    # A report left from an earlier run must never stand in for this one.
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(deck), f"--path={Path(gds).resolve()}", f"--topcell={cell}",
               "--antenna_only", "--mp=1", f"--run_dir={run_dir.resolve()}"]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "deck.log").write_text(result.stdout + result.stderr)

    reports = sorted(run_dir.rglob("*_antenna.lyrdb"))
    if result.returncode not in (0, 1) or len(reports) != 1:
        raise MeasureError(f"the antenna deck did not run (exit {result.returncode}, {len(reports)} reports); see {run_dir / 'deck.log'}")
    return reports[0], result.returncode


def check(gds, cell, run_dir):
    report, status = run_deck(gds, cell, run_dir)
    counts, notes = read_report(report, cell)
    if status == 1 and not counts:
        raise MeasureError(f"the antenna deck failed with a clean report; see {Path(run_dir) / 'deck.log'}")
    return counts, notes


def main():
    parser = argparse.ArgumentParser(description="The kit's antenna rules on a GDS cell, on one thread.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", required=True, help="top cell to check")
    parser.add_argument("--run-dir", default="build/antenna", help="where the deck writes its report")
    arguments = parser.parse_args()

    counts, notes = check(arguments.gds, arguments.cell, arguments.run_dir)
    print(f"antenna_violations = {sum(counts.values())}")
    for rule, count in sorted(counts.items()):
        print(f"{rule}: {count}")
    for note in notes:
        print(note)
    print("ANTENNA FAIL" if counts else "ANTENNA PASS")
    if counts:
        sys.exit(1)


if __name__ == "__main__":
    run(main)
