import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from measure import MeasureError, run

# SG13G2 LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LATCHUP_LIMIT = 20.0  # um, LU.b
DISC_SIDES = 128  # inscribed, at most 6 nm short of a circle at 20 um
SHOWN = 5

# name, layer, space, width above, run above (um)
SPACING_RULES = (
    ("M1.e", "metal1", 0.22, 0.3, 1.0),
    ("M1.f", "metal1", 0.6, 10.0, 10.0),
    *(rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"metal{n}", 0.24, 0.39, 1.0),
        (f"M{n}.f", f"metal{n}", 0.6, 10.0, 10.0),
    )),
    ("TM2.bR", "topmetal2", 5.0, 5.0, 50.0),
)


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable ({str(error).splitlines()[0]})") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise MeasureError(f"{path}: several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)), round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
        for k in range(DISC_SIDES)
    ])


def corners(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


# LU.B
def latchup(layout, cell):
    """Farthest N+ point from a substrate tie, and the N+ areas with a part beyond the limit."""
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # Derivations follow the kit deck, where Activ without pSD or nSD block is N+
    digisub = shapes(layout, cell, DIGISUB)
    pwell = (
        db.Region(cell.bbox())
        - shapes(layout, cell, PWELL_BLOCK)
        - shapes(layout, cell, NWELL)
        - (digisub - digisub.sized(-1))
    )
    nplus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if nplus.is_empty():
        raise MeasureError("no N+ Activ outside an N-well, nothing to judge for LU.b")
    if ties.is_empty():
        raise MeasureError(f"{nplus.count()} N+ areas outside an N-well and no substrate tie at all")

    def beyond(distance_um):
        return nplus - ties.minkowski_sum(disc(distance_um / dbu))

    # The kit deck flags only areas with no tie within 20 um; a far part of a near area counts here too.
    far = beyond(LATCHUP_LIMIT).merged()
    failing = nplus.interacting(far)

    # smallest tie reach that covers every N+ point
    low, high = 0.0, LATCHUP_LIMIT
    if not far.is_empty():
        reach = nplus.bbox() + ties.bbox()
        low, high = LATCHUP_LIMIT, math.hypot(reach.width(), reach.height()) * dbu
    while high - low > 0.002:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle

    notes = [f"LU.b: N+ beyond {LATCHUP_LIMIT:g} um of a tie at {corners(part.bbox(), dbu)}" for part in far.each()]
    notes = notes[:SHOWN]
    return {"lu_b_areas": nplus.count(), "lu_b_max_um": high, "lu_b_violations": failing.count()}, notes


# WIDE-METAL SPACING
def wide_space(layout, cell, rule):
    """Gaps below the rule's space beside the wide part of a layer, over a run above the rule's run."""
    name, layer, space, width, run_length = rule
    dbu = layout.dbu
    metal = shapes(layout, cell, METALS[layer])

    # Opening by half the width keeps the parts strictly wider, as in the kit deck, which also
    # leaves inductor turns out of the wide part for TM2.bR.
    half = round(width / 2 / dbu)
    wide = metal - shapes(layout, cell, INDUCTOR) if name == "TM2.bR" else metal
    wide = wide.sized(-half).sized(half)

    # Unshielded, because the shielded check of the kit deck loses gaps beside an L-shaped wide line
    # (its own edges coincide with those of the wide part). Projection metric: only the facing stretch counts.
    pairs = metal.separation_check(
        wide, round(space / dbu), False, db.Region.Projection, None, round(run_length / dbu) + 1, None, False
    )
    markers = pairs.polygons().merged()
    notes = []
    for marker in markers.each():
        box = marker.bbox()
        gap = min(box.width(), box.height()) * dbu
        notes.append(f"{name}: {layer} gap of {gap:.3f} um, under {space:g} um, at {corners(box, dbu)}")
    return markers.count(), notes


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures, notes = latchup(layout, cell)
    for rule in SPACING_RULES:
        count, rule_notes = wide_space(layout, cell, rule)
        figures[f"{rule[0].lower().replace('.', '_')}_violations"] = count
        notes += rule_notes[:SHOWN]
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS cell, flattened.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check, default the only top cell")
    arguments = parser.parse_args()

    figures, notes = measure(arguments.gds, arguments.cell)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for note in notes:
        print(note)

    failed = any(value > 0 for name, value in figures.items() if name.endswith("_violations"))
    print("RULES FAIL" if failed else "RULES PASS")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    run(main)
