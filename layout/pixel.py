import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, place, rect, label, via, poly_contact, write_top  # noqa: E402

import pya  # noqa: E402

# The pitch is set up the column, where the select device's 4 um gate with its end caps, its
# SEL contact and its oxide margin takes 5.04 um, and the reset device's n-well must end
# 0.62 um short of the N+ of the pixel above (NW.d1), which needs 5.06 um. Across the
# column the same well leaves 0.4 um spare, and the cell is kept square.
PITCH = 5.1

# left edges and bottoms of the devices; the select device's gate runs up the cell
SELECT = (0.27, 0.52)
FOLLOWER = (1.7, 0.52)
RESET = (2.64, 2.76)
NTAP = (3.0, 3.74)
PTAP = (4.4, 0.52)

# vertical lines on Metal2 and horizontal lines on Metal3, each as (centre, width)
COLUMNS = {"COL": (0.42, 0.3), "VDD": (3.4, 0.6), "VSS": (4.55, 0.4)}
LINES = {"RSTB": (3.4, 0.3), "SEL": (4.86, 0.3)}


def draw(layout):
    cell = layout.create_cell("pixel")

    # devices
    select = pcell(layout, "nmosHV", w="4u", l="0.45u", ng="1")
    follower = pcell(layout, "nmosHV", w="1u", l="1u", ng="1")
    reset = pcell(layout, "pmosHV", w="0.3u", l="0.4u", ng="1")
    place(cell, select, *SELECT)
    place(cell, follower, *FOLLOWER)
    place(cell, reset, *RESET)

    # ties; the n-well tie takes 0.6 um so that its buried layer meets NBL.a
    place(cell, pcell(layout, "ptap1", w="0.3u", l="1u"), *PTAP)
    place(cell, pcell(layout, "ntap1", w="0.6u", l="0.6u"), *NTAP)
    # the well takes 0.62 um around the reset device and its tie (NW.c1, NW.e1)
    rect(cell, "NWell", 2.02, 2.14, 4.34, 4.96)

    # thick oxide over the whole pitch, so that abutted pixels share one (TGO.e)
    rect(cell, "ThickGateOx", 0, 0, PITCH, PITCH)

    # diffusion strips, left and right: select COL and follower, follower follower and
    # VDD, reset PD and VDD
    xs, ys = SELECT
    xf, yf = FOLLOWER
    xr, yr = RESET

    # gate contacts above each gate, 0.18 um clear of the strips' Metal1
    sel = poly_contact(cell, xs + 0.565, ys + 4.34)
    rect(cell, "GatPoly", xs + 0.34, ys + 4.0, xs + 0.79, ys + 4.49)
    pd = poly_contact(cell, xf + 0.84, yf + 1.34)
    rect(cell, "GatPoly", xf + 0.34, yf + 1.0, xf + 1.34, yf + 1.49)
    rstb = poly_contact(cell, xr + 0.54, yr + 0.64)
    rect(cell, "GatPoly", xr + 0.34, yr + 0.3, xr + 0.74, yr + 0.79)

    # follower node
    rect(cell, "Metal1", xs + 0.9, ys, xf + 0.23, ys + 0.5)

    # photodiode node, from the follower's gate to the reset drain
    rect(cell, "Metal1", pd.right - 0.26, pd.bottom, xr + 0.23, yr + 0.3)

    # Metal2 columns and their vias
    for net, (x, width) in COLUMNS.items():
        rect(cell, "Metal2", x - width / 2, 0, x + width / 2, PITCH)
    for x, y in ((xs + 0.15, 1.6), (xs + 0.15, 3.2)):
        rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        via(cell, "Metal1", "Metal2", x, y)
    rect(cell, "Metal1", xf + 1.425, yf + 0.35, xf + 1.635, yf + 0.65)
    via(cell, "Metal1", "Metal2", xf + 1.53, yf + 0.5)
    rect(cell, "Metal1", xr + 0.825, yr - 0.16, xr + 1.035, yr + 0.3)
    via(cell, "Metal1", "Metal2", xr + 0.93, yr + 0.1)
    rect(cell, "Metal1", NTAP[0] + 0.08, NTAP[1] + 0.06, NTAP[0] + 0.52, NTAP[1] + 0.54)
    via(cell, "Metal1", "Metal2", NTAP[0] + 0.3, NTAP[1] + 0.3)
    via(cell, "Metal1", "Metal2", PTAP[0] + 0.15, PTAP[1] + 0.5)

    # Metal3 lines, each reached from its gate by a Metal1 jog clear of the columns
    for net, (y, width) in LINES.items():
        rect(cell, "Metal3", 0, y - width / 2, PITCH, y + width / 2)
    rect(cell, "Metal1", sel.left, sel.bottom, 1.45, sel.top)
    rect(cell, "Metal2", 1.14, sel.bottom - 0.08, 1.46, PITCH)
    via(cell, "Metal1", "Metal3", 1.3, LINES["SEL"][0])
    rect(cell, "Metal1", 2.15, rstb.bottom, rstb.right, rstb.top)
    rect(cell, "Metal2", 2.15, rstb.bottom - 0.1, 2.45, rstb.top + 0.1)
    via(cell, "Metal1", "Metal3", 2.3, LINES["RSTB"][0])

    # ports
    for net, (x, width) in COLUMNS.items():
        box = pya.DBox(x - width / 2, 0, x + width / 2, PITCH)
        label(cell, "Metal2", net, x, PITCH / 2, pin_box=box)
    for net, (y, width) in LINES.items():
        box = pya.DBox(0, y - width / 2, PITCH, y + width / 2)
        label(cell, "Metal3", net, PITCH / 2, y, pin_box=box)
    label(cell, "Metal1", "PD", pd.center().x, pd.center().y, pin_box=pd)
    return cell


if __name__ == "__main__":
    write_top(draw, sys.argv)
