"""Writes the small GDS cases of the layout rule tests into the folder given."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, shapes):
    """shapes: (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, left, bottom, right, upper in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.41, y + 0.41, x + 0.57, y + 0.57)]


def two_lines(layer, width, other, space, run):
    """A line of the given width and a 0.2 um line beside it, over the given run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


def cases(folder):
    # LU.b: an N+ strip from 5 um out to its far end, beside a 1 um tie at the origin
    write(folder, "tie_near", tie(0, 0) + [(ACTIV, 5, 0, 19.5, 1)])
    write(folder, "tie_far", tie(0, 0) + [(ACTIV, 5, 0, 22, 1)])
    write(folder, "tie_missing", [(ACTIV, 5, 0, 10, 1)])
    write(folder, "tie_uncontacted", tie(0, 0)[:2] + [(ACTIV, 5, 0, 10, 1)])
    write(folder, "tie_well", tie(0, 0) + [(ACTIV, 40, 0, 45, 1), (NWELL, 39, -1, 46, 2)])
    write(folder, "tie_two_strips", tie(0, 0) + [(ACTIV, 5, 0, 13, 1), (ACTIV, 0, 5, 1, 16)])
    write(folder, "tie_two_strips_swapped", tie(0, 0) + [(ACTIV, 5, 0, 16, 1), (ACTIV, 0, 5, 1, 13)])

    # wide Metal2 beside a narrow line
    write(folder, "metal2_wide_clear", two_lines(METAL2, 0.5, 0.2, 0.25, 5))
    write(folder, "metal2_wide_close", two_lines(METAL2, 0.5, 0.2, 0.22, 5))
    write(folder, "metal2_wide_close_swapped", [(METAL2, 0, 0, 5, 0.2), (METAL2, 0, 0.42, 5, 0.92)])
    write(folder, "metal2_short_run", two_lines(METAL2, 0.5, 0.2, 0.22, 0.8))
    write(folder, "metal2_not_wide", two_lines(METAL2, 0.39, 0.2, 0.22, 5))

    # Metal1, Metal3 above 10 um, TopMetal2
    write(folder, "metal1_wide_clear", two_lines(METAL1, 0.31, 0.2, 0.22, 5))
    write(folder, "metal1_wide_close", two_lines(METAL1, 0.31, 0.2, 0.2, 5))
    write(folder, "metal3_very_wide_clear", two_lines(METAL3, 11, 0.2, 0.6, 12))
    write(folder, "metal3_very_wide_close", two_lines(METAL3, 11, 0.2, 0.5, 12))
    write(folder, "topmetal2_wide_clear", two_lines(TOPMETAL2, 6, 2, 5, 60))
    write(folder, "topmetal2_wide_close", two_lines(TOPMETAL2, 6, 2, 4, 60))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_rule_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    cases(sys.argv[1])
