"""Hand-drawn diffusion and gates for the layout reader's tests; run with $PYTHON_EXE draw.py OUT.gds."""

import sys

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)

# cell: diffusion boxes, poly boxes (left, bottom, right, top in um)
CELLS = {
    # one gate on a rectangle: sa 0.6, sb 1.25
    "rect": ([(0.0, 0.0, 2.0, 0.5)], [(0.6, -0.2, 0.75, 0.7)]),
    # the left edge steps: 0.8 over 0.3 of the width, 0.4 over 0.2; sb 1.05
    "ell": ([(0.0, 0.0, 2.0, 0.3), (0.4, 0.3, 2.0, 0.5)], [(0.8, -0.2, 0.95, 0.7)]),
    # two gates on one strip, each measured to the strip's ends
    "shared": ([(0.0, 0.0, 2.5, 0.5)], [(0.5, -0.2, 0.65, 0.7), (1.5, -0.2, 1.65, 0.7)]),
    # a gate drawn across a horizontal strip: the channel runs along y
    "turned": ([(0.0, 0.0, 0.5, 2.0)], [(-0.2, 0.6, 0.7, 0.75)]),
    # the left diffusion narrows flush at the gate: 0.5 um over 0.42 of the width, none over 0.22
    "narrow": ([(0.0, 0.0, 0.5, 0.42), (0.5, 0.0, 2.0, 0.64)], [(0.5, -0.2, 0.65, 0.84)]),
    # diffusion without poly
    "bare": ([(0.0, 0.0, 2.0, 0.5)], []),
}


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {"diff": layout.layer(*DIFF), "poly": layout.layer(*POLY)}
    for name, (diffusion, poly) in CELLS.items():
        cell = layout.create_cell(name)
        for layer, boxes in (("diff", diffusion), ("poly", poly)):
            for box in boxes:
                cell.shapes(layers[layer]).insert(db.DBox(*box))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
