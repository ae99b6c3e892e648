import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, place, rect, label, write_top  # noqa: E402
from rows import cut, snap  # noqa: E402

# the q half left of x = 0, its mirror image the qb half, the input inverter on the centre line
STUB = 0.21
LINE = 0.2
CHANNEL = 3.2        # NMOS tops at y = 0, PMOS bottoms at CHANNEL
HALF = 9.0

# channel tracks from the PMOS row down. The order flips under the mirror (inb with IN, q
# with qb), so each node sees the same neighbours as its partner.
TRACK = {"inb": 2.35, "q": 1.85, "qb": 1.35, "IN": 0.85}

# gate centres, distance from the centre line
PULL = 4.285         # pull-down, its inner strip under the pull-up's inner strip
UP = 5.06
BUFFER = 7.44

# rails and wells
VSS_RAIL = (-6.5, -4.5)
VDD_RAIL = (CHANNEL + 2.5, CHANNEL + 4.5)
VDDL_RAIL = (CHANNEL + 4.9, CHANNEL + 6.9)
VDDL_WELL = 1.2
VDD_WELL = (3.1, 8.6)  # NW.b1 asks 1.8 um of p-well between wells on different nets


def mos(cell, kind, w, l, x, edge):
    """Single-finger PCell with its gate centred on x, its Activ from edge away from the channel.

    Returns the x of its left and right strips.
    """
    device = pcell(cell.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    origin = x - 0.34 - l / 2
    place(cell, device, origin, edge if kind == "pmosHV" else edge - w)
    offset = 0.19 + l / 2
    return x - offset, x + offset


def gate_contact(cell, x, l, edge, direction):
    """Poly carried from the Activ edge into the channel, with its contact."""
    def at(distance):
        return edge + direction * distance

    rect(cell, "GatPoly", x - l / 2, at(0), x + l / 2, at(0.37))
    rect(cell, "GatPoly", x - 0.15, at(0.07), x + 0.15, at(0.37))
    rect(cell, "Cont", x - 0.08, at(0.14), x + 0.08, at(0.30))


def wire(cell, x, y1, y2):
    rect(cell, "Metal1", x - STUB / 2, y1, x + STUB / 2, y2)


def track(cell, y, x1, x2):
    return rect(cell, "Metal2", min(x1, x2) - 0.15, y - LINE / 2, max(x1, x2) + 0.15, y + LINE / 2)


def half(cell, side):
    """Latch half, output buffer and its pin; side -1 draws the q side, +1 the qb side."""
    node, other, output, drive = ("q", "qb", "OUTB", "inb") if side < 0 else ("qb", "q", "OUT", "IN")
    top = CHANNEL

    # devices
    inner, outer = sorted(mos(cell, "nmosHV", 4, 0.45, side * PULL, 0), key=abs)
    mos(cell, "pmosHV", 0.3, 2, side * UP, top)
    buffer_n = sorted(mos(cell, "nmosHV", 1, 0.45, side * BUFFER, 0), key=abs)
    buffer_p = sorted(mos(cell, "pmosHV", 2, 0.4, side * BUFFER, top), key=abs)
    source_up = side * (UP + 1.19)

    # gates
    for x, l, edge, direction in ((side * PULL, 0.45, 0, 1), (side * UP, 2, top, -1),
                                  (side * BUFFER, 0.45, 0, 1), (side * BUFFER, 0.4, top, -1)):
        gate_contact(cell, x, l, edge, direction)
    wire(cell, side * PULL, 0.09, TRACK[drive] + 0.15)
    cut(cell, 1, side * PULL, TRACK[drive])
    wire(cell, side * UP, top - 0.09, TRACK[other] - 0.15)
    cut(cell, 1, side * UP, TRACK[other])
    wire(cell, side * BUFFER, 0.09, top - 0.09)
    cut(cell, 1, side * BUFFER, TRACK[node])

    # latch node, pull-down drain straight up to the pull-up drain
    wire(cell, inner, -0.1, top + 0.3)
    cut(cell, 1, inner, TRACK[node])
    track(cell, TRACK[node], side * BUFFER, -side * UP)

    # output, its pin at the cell's edge on the track that the node leaves free on this side
    out_x = snap((buffer_n[1] + buffer_p[1]) / 2)
    wire(cell, out_x, -0.1, top + 0.1)
    cut(cell, 1, out_x, TRACK[other])
    pin = track(cell, TRACK[other], out_x, side * (HALF - 0.15))
    label(cell, "Metal2", output, pin.center().x, pin.center().y, pin_box=pin)

    # sources to the rails
    for x, bottom in ((outer, -3.9), (buffer_n[0], -0.9)):
        rect(cell, "Metal1", x - 0.08, VSS_RAIL[1] - 0.1, x + 0.08, bottom)
    for x, bottom in ((source_up, top + 0.2), (buffer_p[0], top + 1.9)):
        rect(cell, "Metal1", x - 0.08, bottom, x + 0.08, VDD_RAIL[0] + 0.1)

    # well with its tie under the VDD rail
    well = sorted((side * VDD_WELL[0], side * VDD_WELL[1]))
    rect(cell, "NWell", well[0], top - 0.62, well[1], VDD_RAIL[0] + 1.82)
    rect(cell, "pSD", well[0] + 0.44, top - 0.4, well[1] - 0.44, top + 2.4)
    tie_width = VDD_WELL[1] - VDD_WELL[0] - 1.24
    place(cell, pcell(cell.layout(), "ntap1", w=f"{tie_width:g}u", l="1u"),
          well[0] + 0.62, VDD_RAIL[0] + 0.2)


def centre(cell):
    """Input inverter on VDDL, its tie above the VDD rail."""
    top = CHANNEL
    drain_n, source_n = mos(cell, "nmosHV", 1, 0.45, 0, 0)
    drain_p, source_p = mos(cell, "pmosHV", 2, 0.4, 0, top)
    gate_contact(cell, 0, 0.45, 0, 1)
    gate_contact(cell, 0, 0.4, top, -1)

    # input across the channel, to the right pull-down
    wire(cell, 0, 0.09, top - 0.09)
    cut(cell, 1, 0, TRACK["IN"])
    pin = track(cell, TRACK["IN"], 0, PULL)
    label(cell, "Metal2", "IN", pin.center().x, pin.center().y, pin_box=pin)

    # complement, to the left pull-down
    inb_x = snap((drain_n + drain_p) / 2)
    wire(cell, inb_x, -0.1, top + 0.1)
    cut(cell, 1, inb_x, TRACK["inb"])
    track(cell, TRACK["inb"], inb_x, -PULL)

    # sources; VDDL crosses the VDD rail on Metal2
    rect(cell, "Metal1", source_n - 0.08, VSS_RAIL[1] - 0.1, source_n + 0.08, -0.9)
    wire(cell, source_p, top + 1.65, top + 1.95)
    cut(cell, 1, source_p, top + 1.8)
    rect(cell, "Metal2", source_p - 0.1, top + 1.65, source_p + 0.1, VDDL_RAIL[0] + 0.85)
    cut(cell, 1, source_p, VDDL_RAIL[0] + 0.7)

    # The VDDL well runs from the inverter up under the VDD rail to a tie in the VDDL rail, so
    # that both rails run whole across the cell and abutted shifters share them.
    rect(cell, "NWell", -VDDL_WELL, top - 0.62, VDDL_WELL, VDDL_RAIL[0] + 1.82)
    place(cell, pcell(cell.layout(), "ntap1", w="1u", l="1u"), -0.5, VDDL_RAIL[0] + 0.2)


def draw(layout):
    cell = layout.create_cell("lshift")
    half(cell, -1)
    half(cell, 1)
    centre(cell)

    # rails, the substrate tie along the NMOS row
    for name, (bottom, top) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL), ("VDDL", VDDL_RAIL)):
        box = rect(cell, "Metal1", -HALF, bottom, HALF, top)
        label(cell, "Metal1", name, box.center().x, box.center().y, pin_box=box)
    place(cell, pcell(layout, "ptap1", w=f"{2 * VDD_WELL[1] - 1.2:g}u", l="1u"),
          -VDD_WELL[1] + 0.6, VSS_RAIL[0] + 0.8)

    # thick gate oxide over every device and tie
    rect(cell, "ThickGateOx", -HALF + 0.1, VSS_RAIL[0] + 0.3, HALF - 0.1, VDDL_RAIL[1] - 0.1)
    return cell


if __name__ == "__main__":
    write_top(draw, sys.argv)
