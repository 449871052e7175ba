"""Hand-drawn diffusion and gates for the layout reader's tests; run with $PYTHON_EXE draw.py OUT.gds."""

import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(db.DBox(left, bottom, right, top))


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    diff = layout.layer(*DIFF)
    poly = layout.layer(*POLY)

    # one gate on a rectangle: sa 0.6, sb 1.25
    rect = layout.create_cell("rect")
    box(rect, diff, 0.0, 0.0, 2.0, 0.5)
    box(rect, poly, 0.6, -0.2, 0.75, 0.7)

    # the left edge steps: 0.8 over 0.3 of the width, 0.4 over 0.2; sb 1.05
    ell = layout.create_cell("ell")
    box(ell, diff, 0.0, 0.0, 2.0, 0.3)
    box(ell, diff, 0.4, 0.3, 2.0, 0.5)
    box(ell, poly, 0.8, -0.2, 0.95, 0.7)

    # two gates on one strip, each measured to the strip's ends
    shared = layout.create_cell("shared")
    box(shared, diff, 0.0, 0.0, 2.5, 0.5)
    box(shared, poly, 0.5, -0.2, 0.65, 0.7)
    box(shared, poly, 1.5, -0.2, 1.65, 0.7)

    # a gate drawn across a horizontal strip: the channel runs along y
    turned = layout.create_cell("turned")
    box(turned, diff, 0.0, 0.0, 0.5, 2.0)
    box(turned, poly, -0.2, 0.6, 0.7, 0.75)

    # the left diffusion narrows flush at the gate: 0.5 um over 0.42 of the width, none over 0.22
    narrow = layout.create_cell("narrow")
    box(narrow, diff, 0.0, 0.0, 0.5, 0.42)
    box(narrow, diff, 0.5, 0.0, 2.0, 0.64)
    box(narrow, poly, 0.5, -0.2, 0.65, 0.84)

    # diffusion without poly
    bare = layout.create_cell("bare")
    box(bare, diff, 0.0, 0.0, 2.0, 0.5)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
