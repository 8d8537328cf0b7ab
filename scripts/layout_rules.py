import math
import os
import re
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
TIE_REACH = 20.0

# layer: (wider than, space, run above), then the same for lines where width and run pass 10 um
WIDE_METAL = {
    "Metal1": ((8, 0), [(0.3, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2": ((10, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3": ((30, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4": ((50, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5": ((67, 0), [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": ((134, 0), [(5.0, 5.0, 50.0)]),
}


class LayoutError(Exception):
    pass


def read(path, name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable layout: {str(error).splitlines()[0]}") from None
    tops = [cell for cell in layout.top_cells() if name in (None, cell.name)]
    if len(tops) != 1:
        found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: expected one top cell{' ' + name if name else ''}, found {found}")
    return layout, tops[0]


def region(layout, cell, key):
    index = layout.find_layer(*key)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, points=64):
    """A polygon inside the circle of this radius in dbu, so that distances it reaches are never overstated."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def lu_b(layout, cell):
    """Parts of N+ active outside an n-well that lie more than 20 um from a contacted P+ tie outside an n-well."""
    activ, psd, well = (region(layout, cell, key) for key in (ACTIV, PSD, NWELL))
    nplus = activ - psd - well
    ties = ((activ & psd) - well).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        return nplus
    if ties.is_empty():
        return nplus
    reach = ties.minkowski_sum(disc(TIE_REACH / layout.dbu)).merged()
    return nplus - reach


def wide_metal(layout, cell, key, width, space, run):
    """Edge pairs closer than space, over a parallel run above run, where one edge bounds a part wider than width."""
    metal = region(layout, cell, key)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    outline = wide.edges() & metal.edges()
    if outline.is_empty():
        return db.EdgePairs()
    pairs = outline.separation_check(metal.edges(), round(space / layout.dbu), False, db.Metrics.Projection, None,
                                     round(run / layout.dbu) + 1, None)
    return pairs


def check(path, name=None):
    layout, cell = read(path, name)
    keys = [ACTIV] + [key for key, _ in WIDE_METAL.values()]
    if all(region(layout, cell, key).is_empty() for key in keys):
        raise LayoutError(f"{path}: {cell.name} holds no active area and no metal")
    found = {"lu_b": lu_b(layout, cell), "metal_space": db.EdgePairs()}
    for key, rules in WIDE_METAL.values():
        for rule in rules:
            found["metal_space"] += wide_metal(layout, cell, key, *rule)
    return layout, found


def same_cell(netlist, name):
    """The netlist must define the checked cell, so that the figures belong to the circuit under test."""
    try:
        with open(netlist, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise LayoutError(f"cannot read {netlist}: {error.strerror}") from None
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", text):
        raise LayoutError(f"{netlist} defines no subcircuit {name}")


def main(arguments):
    if not 1 <= len(arguments) <= 3:
        print("usage: layout_rules.py GDS [TOP_CELL [NETLIST]]", file=sys.stderr)
        return 2
    try:
        if len(arguments) == 3:
            same_cell(arguments[2], arguments[1])
        layout, found = check(*arguments[:2])
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for rule, shapes in found.items():
        for shape in list(shapes.each())[:5]:
            print(f"layout_rules: {rule} at {shape.bbox().to_dtype(layout.dbu)}", file=sys.stderr)
        print(f"{rule}_violations = {shapes.count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
