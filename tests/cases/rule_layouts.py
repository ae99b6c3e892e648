import os
import sys

import pya

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, boxes):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for number, (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(*number)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))


def nplus_and_tie(tie_left):
    """2 x 1 um of N+ at the origin and a 1 um tie whose left edge is at tie_left."""
    return [(ACTIV, (0, 0, 2, 1)), (ACTIV, (tie_left, 0, tie_left + 1, 1)),
            (PSD, (tie_left - 0.2, -0.2, tie_left + 1.2, 1.2))]


def lines(number, wide, narrow, space, run):
    """A wide line and a narrow one beside it over a parallel run."""
    return [(number, (0, 0, wide, run)), (number, (wide + space, 0, wide + space + narrow, run))]


cases = {
    # the far end of the N+ lies 19.5 um from the tie
    "lub_holds": nplus_and_tie(19.5),
    # its near end lies 18.5 um from the tie but its far end 20.5 um
    "lub_breaks": nplus_and_tie(20.5),
    # active inside a well is p+ or a well tap, never N+ in the substrate
    "lub_well": [(ACTIV, (0, 0, 2, 1)), (NWELL, (-1, -1, 3, 2))],
    "m1e_holds": lines(METAL1, 0.4, 0.16, 0.22, 5.0),
    "m1e_breaks": lines(METAL1, 0.4, 0.16, 0.20, 5.0),
    "m1e_narrow": lines(METAL1, 0.3, 0.16, 0.18, 5.0),
    "m1e_short": lines(METAL1, 0.4, 0.16, 0.20, 0.9),
    "m2e_holds": lines(METAL2, 0.4, 0.2, 0.24, 5.0),
    "m2e_breaks": lines(METAL2, 0.4, 0.2, 0.23, 5.0),
    "m3f_holds": lines(METAL3, 11.0, 0.5, 0.6, 12.0),
    "m3f_breaks": lines(METAL3, 11.0, 0.5, 0.5, 12.0),
    "tm2_holds": lines(TOPMETAL2, 6.0, 2.0, 5.0, 60.0),
    "tm2_breaks": lines(TOPMETAL2, 6.0, 2.0, 4.9, 60.0),
}

if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, boxes in cases.items():
        write(folder, name, boxes)
