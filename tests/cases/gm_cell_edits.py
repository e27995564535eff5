import argparse

import klayout.db as db

TAP = db.LayerInfo(65, 44)
GRID = 0.005    # um


def row(top, index):
    """Unit instances of one row, counted from the top row of the cell, left to right."""
    rows = {}
    for instance in top.each_inst():
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    return sorted(rows[sorted(rows, reverse=True)[index]], key=lambda instance: instance.trans.disp.x)


def input_row(top):
    return row(top, 0)


# EDITS
def shift_m1(layout, top, nm):
    # The row starts with a dummy and then an M1 unit.
    step = round(nm / 1000.0 / layout.dbu)
    input_row(top)[1].transform(db.Trans(db.Vector(step, 0)))


def shift_units(layout, top, nm, row_index, units):
    step = round(nm / 1000.0 / layout.dbu)
    instances = row(top, row_index)
    for unit in units:
        instances[unit].transform(db.Trans(db.Vector(step, 0)))


def drop_dummy(layout, top, _):
    input_row(top)[0].delete()


def drop_input_pair(layout, top, _):
    for instance in input_row(top):
        instance.delete()


def ring_gap(layout, top, nm):
    row = db.Box()
    for instance in input_row(top):
        row += instance.bbox()
    shapes = top.shapes(layout.layer(TAP))
    tap = db.Region(shapes).merged()

    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
            if row.inside(inside):
                grid = round(GRID / layout.dbu)
                x = (inside.center().x // grid) * grid
                slit = db.Box(x, inside.top - grid, x + round(nm / 1000.0 / layout.dbu), polygon.bbox().top + grid)
                shapes.clear()
                shapes.insert(tap - db.Region(slit))
                return
    raise SystemExit("no tap ring around the input array")


def rename_top(layout, top, _):
    top.name = "gm_cell_renamed"


EDITS = {"shift-m1": shift_m1, "drop-dummy": drop_dummy, "drop-input-pair": drop_input_pair,
         "ring-gap": ring_gap, "rename-top": rename_top}


def main():
    parser = argparse.ArgumentParser(description="Writes an edited copy of a gm_cell GDS.")
    parser.add_argument("edit", choices=sorted([*EDITS, "shift-units"]))
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--nm", type=float, default=5.0, help="shift or gap width")
    parser.add_argument("--row", type=int, help="shift-units: row counted from the top, -1 for the bottom row")
    parser.add_argument("--units", type=int, nargs="+", help="shift-units: unit positions in the row, from the left")
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.source)
    top = layout.cell("gm_cell")
    if arguments.edit == "shift-units":
        if arguments.row is None or not arguments.units:
            parser.error("shift-units needs --row and --units")
        shift_units(layout, top, arguments.nm, arguments.row, arguments.units)
    else:
        EDITS[arguments.edit](layout, top, arguments.nm)
    layout.write(arguments.target)


if __name__ == "__main__":
    main()
