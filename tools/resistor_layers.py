# ----------------------------------------------------------------------
# resistor_layers.py
# Adds EXTBlock and nSD to Magic's poly resistors
# ----------------------------------------------------------------------
"""Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD,
so the kit's LVS deck finds no resistor. Each resistor cell of the GDS gets
both layers over its heads and body, grown as the kit's PCells draw them."""

import argparse
import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (52, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)

GROW_UM = 0.18
MIN_SPACE_UM = 0.31
RESISTORS = {"rhigh": (EXTBLOCK, NSD), "rppd": (EXTBLOCK,)}


def resistor_kind(name):
    for kind in RESISTORS:
        if name == kind or name.startswith(kind + "_"):
            return kind
    return None


def cover(layout, cell):
    """Poly and body grown by 0.18 um, joined with SalBlock, and every gap
    under 0.31 um closed so that neighbouring units of an array merge."""
    region = db.Region()
    for layer in (GATPOLY, POLYRES):
        region += db.Region(cell.shapes(layout.layer(*layer)))
    region = region.sized(round(GROW_UM / layout.dbu))
    region += db.Region(cell.shapes(layout.layer(*SALBLOCK)))
    half_gap = round(MIN_SPACE_UM / 2 / layout.dbu)
    return region.merged().sized(half_gap).sized(-half_gap)


def add_layers(source, target):
    if not os.path.isfile(source):
        raise FileNotFoundError(f"no GDS at {source}")
    layout = db.Layout()
    layout.read(source)
    changed = []
    for cell in layout.each_cell():
        kind = resistor_kind(cell.name)
        if kind is None:
            continue
        region = cover(layout, cell)
        for layer in RESISTORS[kind]:
            index = layout.layer(*layer)
            cell.shapes(index).clear()
            cell.shapes(index).insert(region)
        changed.append(cell.name)
    layout.write(target)
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", help="written in place when not given")
    args = parser.parse_args()
    try:
        changed = add_layers(args.gds, args.out or args.gds)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"resistor layers added to {len(changed)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
