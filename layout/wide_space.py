"""Space beside wide metal lines in an IHP SG13G2 GDS (rules M1.e, M1.f, Mn.e, Mn.f).

Usage: python3 layout/wide_space.py LAYOUT.gds TOPCELL

The kit's KLayout deck checks these rules as a separation between a metal and its own wide part,
which reports nothing where both lines are wide, such as a via island beside a MIM's bottom plate.
We check them as a space check over the parallel run and keep the pairs where one side lies on a
line wider than the rule's width.
Prints one line per violation and exits 1 if there is any.
"""

import sys

import klayout.db as db

from lef import DRAWING, METALS

# SG13G2 layout rules, sections 5.16 and 5.17: (name, wider than, run more than, space), um
RULES = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "Metal2": [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)],
    "Metal3": [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)],
    "Metal4": [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)],
    "Metal5": [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)],
}


def nm(um, dbu):
    return round(um / dbu)


def violations(region, dbu, wider_um, run_um, space_um):
    """Edge pairs closer than space_um over a run above run_um, with one side on a wide line."""
    # a line of exactly the rule's width is not wider, so the opening removes it
    half = nm(wider_um, dbu) // 2
    wide = region.sized(-half).sized(half).merged()
    pairs = region.space_check(nm(space_um, dbu), False, db.Metrics.Projection, None,
                               nm(run_um, dbu) + 1, None)
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        # a side that only touches a wide line at a corner is not beside it
        sides = db.Edges([pair.first, pair.second])
        if (sides & wide_edges).length() > 0:
            found.append(pair)
    return found


def check(path, top_name):
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(top_name)
    if top is None:
        raise ValueError(f"{path} has no cell {top_name}")
    dbu = layout.dbu
    lines = []
    for number, metal, _ in METALS:
        index = layout.find_layer(number, DRAWING)
        if metal not in RULES or index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for name, wider_um, run_um, space_um in RULES[metal]:
            for pair in violations(region, dbu, wider_um, run_um, space_um):
                centre = pair.bbox().center().to_dtype(dbu)
                gap = pair.distance() * dbu
                lines.append(f"{top_name} {name}: space {gap:.3f} um < {space_um} um beside a line "
                             f"wider than {wider_um} um at ({centre.x:.3f}, {centre.y:.3f})")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    lines = check(argv[1], argv[2])
    for line in lines:
        print(line)
    print(f"{argv[2]}: {len(lines)} wide-line space violations")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
