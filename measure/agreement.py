import argparse
import csv
import re
from pathlib import Path

from measure import MeasureError, finite_number, run

MODES = ("hg", "lg")
CORNERS = ("tt", "ss_hot", "ss_hot_rhigh", "ss_cold", "ff_cold")
LIMIT_DB = 1.0
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# The model's two tones sit at the weaker level of the transistor bench, -35 dBm a tone in
# high gain and -25 dBm in low gain, which is level 1 of the two-tone records.
TRANSISTOR_LEVEL = 1


def read_figures(path):
    """Figures printed as "name = value" lines; other lines are the tools' own output."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        value = finite_number(text, f"{path}: {name}")
        if name in figures:
            raise MeasureError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    return figures[name]


def transistor_iip3(path, mode):
    """Worse of the two IM3 sides at the weaker level."""
    figures = read_figures(path)
    key = f"{mode}_{TRANSISTOR_LEVEL}"
    return min(figure(figures, f"iip3_lower_{key}_dbm", path), figure(figures, f"iip3_upper_{key}_dbm", path))


def model_iip3(path, mode):
    return figure(read_figures(path), f"iip3_{mode}_dbm", path)


def compare(model_folder, transistor_folder, corners=CORNERS):
    rows = []
    for corner in corners:
        model_log = Path(model_folder) / corner / "command.log"
        transistor_log = Path(transistor_folder) / corner / "post.log"
        for mode in MODES:
            model = model_iip3(model_log, mode)
            transistor = transistor_iip3(transistor_log, mode)
            difference = model - transistor
            rows.append(
                {
                    "corner": corner,
                    "mode": mode,
                    "model_iip3_dbm": model,
                    "transistor_iip3_dbm": transistor,
                    "difference_db": difference,
                    "held": int(abs(difference) <= LIMIT_DB),
                }
            )
    return rows


def write(rows, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "agreement.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    lines = [
        "| Corner | Mode | Model IIP3 | Transistor IIP3 | Model less transistor | Within 1 dB |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {'high gain' if row['mode'] == 'hg' else 'low gain'} "
            f"| {row['model_iip3_dbm']:+.2f} dBm | {row['transistor_iip3_dbm']:+.2f} dBm "
            f"| {row['difference_db']:+.2f} dB | {'yes' if row['held'] else 'no'} |"
        )
    (folder / "agreement.md").write_text("\n".join(lines) + "\n")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="The model's IIP3 against the transistor two-tone bench, per corner and mode.")
    parser.add_argument("--model", required=True, help="folder of model bench runs, one folder a corner")
    parser.add_argument("--transistor", required=True, help="folder of two-tone bench runs, one folder a corner")
    parser.add_argument("--out", required=True, help="folder for agreement.csv and agreement.md")
    arguments = parser.parse_args()

    rows = compare(arguments.model, arguments.transistor)
    print(write(rows, arguments.out))
    missed = [f"{row['corner']} {row['mode']}" for row in rows if not row["held"]]
    if missed:
        raise MeasureError(f"model and transistors differ by more than {LIMIT_DB:g} dB at {', '.join(missed)}")


if __name__ == "__main__":
    run(main)
