import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{where}: {text!r} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_table(path):
    """Columns of an ngspice wrdata file by lower-case vector name."""
    path = Path(path)
    lines = read_lines(path)
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header of names
    _, names = rows[0]
    names = [name.lower() for name in names]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: first line holds numbers, not vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in the header")

    # data rows
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: value not finite")
        values.append(row)
    if not values:
        raise MeasureError(f"{path}: no data rows")

    table = np.array(values)
    return {name: table[:, column] for column, name in enumerate(names)}


def band_index(frequency, low, high, tolerance=1e3):
    """Indices of the grid from low to high inclusive, both edges required on the grid."""
    grid_index(frequency, low, tolerance)
    grid_index(frequency, high, tolerance)
    return np.flatnonzero((frequency >= low - tolerance) & (frequency <= high + tolerance))


def grid_index(frequency, target, tolerance=1e3):
    if len(frequency) == 0:
        raise MeasureError("empty frequency grid")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance:
        raise MeasureError(f"{target / 1e9:g} GHz is not on the frequency grid")
    return index


def report(figures):
    for name, value in figures.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value!r}")


def run(main):
    """Call a command-line entry point, turning MeasureError into a message and exit status 1."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
