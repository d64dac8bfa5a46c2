"""Add the EXTBlock marker that Magic leaves out of an rppd resistor's GDS."""
import sys

import klayout.db as db

EXTBLOCK = (111, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)


def main(source, target, name):
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    body = db.Region()
    for layer in (GATPOLY, POLYRES):
        index = layout.find_layer(*layer)
        if index is not None:
            body += db.Region(cell.begin_shapes_rec(index))
    body.merge()
    if body.is_empty():
        sys.exit(f"{source}: no poly, so no resistor to mark")
    # Grow the body and heads by 0.18 um, as the kit's own resistor cells do.
    marker = body.sized(int(round(0.18 / layout.dbu)))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(marker)
    cell.name = name
    layout.write(target)
    print(f"{target}: EXTBlock over {body.count()} poly shape, cell {name}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
