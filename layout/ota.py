import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_layout, pcell, place, rect, via, poly_contact, write_alone  # noqa: E402

PORTS = ["INP", "INN", "OUT", "PWDN", "IBA", "VDD", "VSS"]
WIDTH = 140.5
TRACK = 0.3
BAR = 0.32


class Row:
    """One multi-finger PCell whose Activ starts at (x, y), fingers along x."""

    def __init__(self, cell, kind, x, y, finger, length, fingers):
        self.cell = cell
        self.x = x
        self.bottom = y
        self.top = y + finger
        self.length = length
        self.pitch = length + 0.38
        device = pcell(cell.layout(), kind, w=f"{finger * fingers:.3f}u",
                       l=f"{length:g}u", ng=str(fingers))
        place(cell, device, x, y)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x + 0.34 + self.length / 2 + index * self.pitch

    def extend(self, index, y):
        """Metal1 of one source/drain strip carried on to y."""
        centre = self.strip(index)
        edge = self.top if y > self.top else self.bottom
        rect(self.cell, "Metal1", centre - 0.08, edge, centre + 0.08, y)

    def contact(self, index, y):
        """Gate finger carried on in poly to a contact at y."""
        left = self.x + 0.34 + index * self.pitch
        edge = self.top if y > self.top else self.bottom
        rect(self.cell, "GatPoly", left, edge, left + self.length,
             y + 0.15 if y > self.top else y - 0.15)
        poly_contact(self.cell, self.gate(index), y)

    def tap(self, indices, y):
        for index in indices:
            via(self.cell, "Metal1", "Metal2", self.strip(index), y)


def hline(cell, name, y, x1, x2, width=TRACK):
    return rect(cell, name, min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)


def vline(cell, name, x, y1, y2, width=TRACK):
    return rect(cell, name, x - width / 2, min(y1, y2) - 0.1, x + width / 2, max(y1, y2) + 0.1)


def bar(cell, y, x1, x2):
    rect(cell, "Metal1", x1 - 0.16, y - BAR / 2, x2 + 0.16, y + BAR / 2)


def stack(cell, x, y):
    """Metal1 to Metal3 stack with a Metal2 landing large enough for M2.d."""
    via(cell, "Metal1", "Metal3", x, y)
    rect(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap_rail(cell, kind, x1, x2, y):
    """Horizontal ntap1 or ptap1, 1 um high, from x1 to x2 with its bottom at y."""
    tie = pcell(cell.layout(), kind, w="1u", l=f"{x2 - x1:.3f}u")
    place(cell, tie, x2, y, rotation=1)


def draw(layout):
    cell = layout.create_cell("ota")
    ports = {}

    # input pair, own well on tail
    pair = Row(cell, "pmosHV", 4.0, -13.0, 8.0, 1.5, 18)
    tap_rail(cell, "ntap1", 4.0, 38.0, -4.0)
    rect(cell, "NWell", 2.0, -14.5, 39.5, -2.5)
    rect(cell, "Metal1", 3.5, -4.0, 41.3, -3.0)
    tail_strips = [0, 18] + list(range(1, 18, 2))
    for index in tail_strips:
        pair.extend(index, -3.5)
    for index in (0, 17):
        pair.contact(index, -4.55)
        rect(cell, "Metal1", pair.gate(index) - 0.16, -4.55, pair.gate(index) + 0.16, -3.5)
    # common centroid: two-finger units in the order A B B A A B B A
    units = "ABBAABBA"
    plus = [i for u, side in enumerate(units) if side == "A" for i in (2 * u + 1, 2 * u + 2)]
    minus = [i for u, side in enumerate(units) if side == "B" for i in (2 * u + 1, 2 * u + 2)]
    drain_m = [2 * u + 2 for u, side in enumerate(units) if side == "A"]
    drain_o = [2 * u + 2 for u, side in enumerate(units) if side == "B"]
    for index in plus:
        pair.contact(index, -13.5)
    for index in minus:
        pair.contact(index, -14.2)
    bar(cell, -13.5, pair.gate(plus[0]), pair.gate(plus[-1]))
    bar(cell, -14.2, pair.gate(minus[0]), pair.gate(minus[-1]))
    pair.tap(drain_m, -8.0)
    pair.tap(drain_o, -10.0)
    foldm_x, foldo_x = 16.0, 26.0
    hline(cell, "Metal2", -8.0, pair.strip(drain_m[0]), pair.strip(drain_m[-1]))
    hline(cell, "Metal2", -10.0, pair.strip(drain_o[0]), pair.strip(drain_o[-1]))
    centre = pair.gate(8) + pair.pitch / 2
    inp_x, inn_x = centre - 1.5, centre + 1.5

    # tail source and bias diodes, vdd well
    tail = Row(cell, "pmosHV", 43.0, -10.75, 5.75, 8.0, 4)
    bias = Row(cell, "pmosHV", 78.5, -6.0, 1.0, 16.0, 2)
    tap_rail(cell, "ntap1", 42.5, 122.0, -4.0)
    rect(cell, "Metal1", 42.5, -4.0, 122.0, -3.0)
    rect(cell, "NWell", 42.0, -13.0, 113.0, -2.5)
    rect(cell, "NWell", 42.0, -26.0, 98.0, -2.5)
    # one oxide region over the row, because the gaps between PCells fail TGO.e
    rect(cell, "ThickGateOx", 42.38, -11.37, 112.18, -4.38)
    for index in (0, 2, 4):
        tail.extend(index, -3.5)
    bias.extend(1, -3.5)
    tail.tap([1, 3], -8.0)
    via(cell, "Metal1", "Metal2", 41.0, -3.5)
    vline(cell, "Metal2", 41.0, -3.5, -8.0)
    hline(cell, "Metal2", -8.0, 41.0, tail.strip(3))
    for index in range(4):
        tail.contact(index, -11.25)
    for index in range(2):
        bias.contact(index, -11.25)
    bar(cell, -11.25, tail.gate(0), bias.gate(1))
    bias.extend(0, -11.25)
    vcn_x = bias.strip(2)
    stack(cell, vcn_x, -5.5)

    # pmos mirror and cascodes
    mirror = Row(cell, "pmosHV", 3.0, -24.5, 5.0, 4.0, 16)
    casc_m = Row(cell, "pmosHV", 75.0, -24.5, 5.0, 1.0, 4)
    casc_o = Row(cell, "pmosHV", 82.0, -24.5, 5.0, 1.0, 4)
    tap_rail(cell, "ntap1", 2.5, 97.5, -18.5)
    rect(cell, "NWell", 2.0, -26.0, 98.0, -17.0)
    rect(cell, "Metal1", 2.5, -18.5, 97.5, -17.5)
    rect(cell, "ThickGateOx", 2.38, -25.12, 88.44, -18.88)
    for index in range(0, 17, 2):
        mirror.extend(index, -18.0)
    xm = [2 * u + 1 for u, side in enumerate(units) if side == "A"]
    xo = [2 * u + 1 for u, side in enumerate(units) if side == "B"]
    mirror.tap(xm, -20.5)
    mirror.tap(xo, -22.0)
    casc_m.tap([0, 2, 4], -20.5)
    casc_o.tap([0, 2, 4], -22.0)
    casc_m.tap([1, 3], -23.5)
    casc_o.tap([1, 3], -23.5)
    hline(cell, "Metal2", -20.5, mirror.strip(xm[0]), casc_m.strip(4))
    hline(cell, "Metal2", -22.0, mirror.strip(xo[0]), casc_o.strip(4))
    for index in range(16):
        mirror.contact(index, -25.0)
    stub_x = 73.5
    bar(cell, -25.0, mirror.gate(0), stub_x)
    via(cell, "Metal1", "Metal2", stub_x, -25.0)
    vline(cell, "Metal2", stub_x, -25.0, -23.5)
    mg_x, vcp_x, out_x = 77.0, 81.4, 85.0
    hline(cell, "Metal2", -23.5, stub_x, casc_m.strip(3))
    hline(cell, "Metal2", -23.5, casc_o.strip(1), casc_o.strip(3))
    for row in (casc_m, casc_o):
        for index in range(4):
            row.contact(index, -25.0)
    bar(cell, -25.0, casc_m.gate(0), casc_o.gate(3))

    # nmos cascodes and bias
    tap_rail(cell, "ptap1", 0.03, WIDTH - 0.03, -28.5)
    rect(cell, "Metal1", 0.3, -28.5, WIDTH, -27.5)
    mirror_n = Row(cell, "nmosHV", 43.0, -32.7, 3.2, 8.0, 2)
    ref_n = Row(cell, "nmosHV", 61.5, -31.1, 1.6, 8.0, 1)
    casn_m = Row(cell, "nmosHV", 72.0, -34.5, 5.0, 2.0, 4)
    casn_o = Row(cell, "nmosHV", 84.0, -34.5, 5.0, 2.0, 4)
    diode_n = Row(cell, "nmosHV", 100.0, -30.0, 0.5, 20.0, 1)
    for row, index in ((mirror_n, 0), (mirror_n, 2), (ref_n, 0), (diode_n, 0)):
        row.extend(index, -28.0)
    for index in range(2):
        mirror_n.contact(index, -35.0)
    ref_n.contact(0, -35.0)
    mirror_n.extend(1, -35.0)
    bar(cell, -35.0, mirror_n.gate(0), ref_n.gate(0))
    ref_n.tap([1], -30.3)
    hline(cell, "Metal2", -30.3, ref_n.strip(1), vcp_x)
    for row in (casn_m, casn_o):
        row.tap([0, 2, 4], -32.0)
        row.tap([1, 3], -33.5)
        for index in range(4):
            row.contact(index, -35.0)
    diode_n.contact(0, -35.0)
    diode_n.extend(1, -35.0)
    bar(cell, -35.0, casn_m.gate(0), diode_n.strip(1))
    hline(cell, "Metal2", -32.0, casn_m.strip(0), casn_m.strip(4))
    hline(cell, "Metal2", -32.0, casn_o.strip(0), casn_o.strip(4))
    hline(cell, "Metal2", -33.5, casn_m.strip(1), casn_m.strip(3))
    hline(cell, "Metal2", -33.5, out_x, casn_o.strip(3))
    short_m_x, short_o_x = 74.0, 89.0

    # folding sinks, A B B A A B B A as in the pair
    sinks = Row(cell, "nmosHV", 3.0, -44.75, 8.25, 8.0, 16)
    tap_rail(cell, "ptap1", 0.03, WIDTH - 0.03, -46.75)
    rect(cell, "Metal1", 0.3, -46.75, WIDTH, -45.75)
    for index in range(0, 17, 2):
        sinks.extend(index, -46.25)
    for index in range(16):
        sinks.contact(index, -36.0)
    bar(cell, -36.0, sinks.gate(0), sinks.gate(15))
    sink_m = [2 * u + 1 for u, side in enumerate(units) if side == "A"]
    sink_o = [2 * u + 1 for u, side in enumerate(units) if side == "B"]
    sinks.tap(sink_m, -39.5)
    sinks.tap(sink_o, -42.0)
    hline(cell, "Metal2", -39.5, sinks.strip(sink_m[0]), sinks.strip(sink_m[-1]))
    hline(cell, "Metal2", -42.0, foldo_x, sinks.strip(sink_o[-1]))
    iba_x = 57.5
    rect(cell, "Metal1", iba_x - 0.16, -36.0, iba_x + 0.16, -35.0)

    # vertical metal3 nets
    trunks = [
        (foldm_x, -8.0, -39.5, "Metal2", "Metal2"),
        (foldo_x, -10.0, -42.0, "Metal2", "Metal2"),
        (mg_x, -23.5, -33.5, "Metal2", "Metal2"),
        (vcp_x, -11.25, -30.3, "Metal1", "Metal2"),
        (short_m_x, -32.0, -39.5, "Metal2", "Metal2"),
        (short_o_x, -32.0, -42.0, "Metal2", "Metal2"),
        (vcn_x, -5.5, -35.0, None, "Metal1"),
    ]
    for x, y1, y2, upper, lower in trunks:
        vline(cell, "Metal3", x, y1, y2)
        for y, bottom in ((y1, upper), (y2, lower)):
            if bottom == "Metal1":
                stack(cell, x, y)
            elif bottom is not None:
                via(cell, bottom, "Metal3", x, y)
    stack(cell, vcp_x, -25.0)
    via(cell, "Metal2", "Metal3", out_x, -23.5)

    # power-down holds right of the bias row, pmos in the vdd well (its tie runs on over
    # them), nmos above the upper substrate rail
    rect(cell, "NWell", 112.5, -13.0, 123.5, -2.5)
    rect(cell, "ThickGateOx", 112.0, -11.37, 123.0, -4.38)
    hold_vcp = Row(cell, "pmosHV", 114.0, -5.5, 0.5, 1.0, 1)
    hold_mg = Row(cell, "pmosHV", 117.0, -5.5, 0.5, 1.0, 1)
    invert_p = Row(cell, "pmosHV", 120.5, -6.0, 1.0, 1.0, 1)
    hold_n = Row(cell, "nmosHV", 113.5, -21.0, 0.5, 1.0, 2)
    invert_n = Row(cell, "nmosHV", 120.5, -21.0, 0.5, 1.0, 1)
    rect(cell, "ThickGateOx", 112.9, -21.62, 122.6, -19.88)
    pwdn_x = 124.0

    # supplies of the holds
    hold_vcp.extend(1, -3.5)
    hold_mg.extend(0, -3.5)
    invert_p.extend(0, -3.5)
    hold_n.extend(1, -28.0)
    invert_n.extend(0, -28.0)

    # vcp joins the end of its gate bar
    hold_vcp.extend(0, -11.25)
    rect(cell, "Metal1", bias.gate(1), -11.25 - BAR / 2, hold_vcp.strip(0) + 0.08, -11.25 + BAR / 2)

    # mg down past the pmos rows, then left to its trunk
    hold_mg.extend(1, -10.0)
    stack(cell, hold_mg.strip(1), -10.0)
    vline(cell, "Metal3", hold_mg.strip(1), -10.0, -26.6)
    via(cell, "Metal2", "Metal3", hold_mg.strip(1), -26.6)
    hline(cell, "Metal2", -26.6, mg_x, hold_mg.strip(1))
    via(cell, "Metal2", "Metal3", mg_x, -26.6)

    # pwdnb from the inverter to the pull-up gates
    for row in (hold_vcp, hold_mg):
        row.contact(0, -7.0)
    bar(cell, -7.0, hold_vcp.gate(0), hold_mg.gate(0))
    via(cell, "Metal1", "Metal2", 116.3, -7.0)
    invert_p.extend(1, -8.5)
    stack(cell, invert_p.strip(1), -8.5)
    vline(cell, "Metal2", 116.3, -7.0, -8.5)
    hline(cell, "Metal2", -8.5, 116.3, invert_p.strip(1))
    invert_n.extend(1, -19.5)
    stack(cell, invert_n.strip(1), -19.5)
    vline(cell, "Metal3", invert_p.strip(1), -8.5, -19.5)

    # PWDN to every hold gate
    invert_p.contact(0, -4.55)
    rect(cell, "Metal1", invert_p.gate(0), -4.71, pwdn_x, -4.39)
    stack(cell, pwdn_x, -4.55)
    hold_n.contact(0, -22.0)
    hold_n.contact(1, -22.0)
    invert_n.contact(0, -22.0)
    for x in (hold_n.gate(0), hold_n.gate(1), invert_n.gate(0)):
        via(cell, "Metal1", "Metal2", x, -22.0)
    hline(cell, "Metal2", -22.0, hold_n.gate(0), pwdn_x)
    via(cell, "Metal2", "Metal3", pwdn_x, -22.0)

    # IBA down to the sinks' gate bar, vcn left to its trunk
    hold_n.extend(0, -19.5)
    stack(cell, hold_n.strip(0), -19.5)
    vline(cell, "Metal3", hold_n.strip(0), -19.5, -36.0)
    stack(cell, hold_n.strip(0), -36.0)
    hold_n.extend(2, -18.5)
    via(cell, "Metal1", "Metal2", hold_n.strip(2), -18.5)
    hline(cell, "Metal2", -18.5, vcn_x, hold_n.strip(2))
    via(cell, "Metal2", "Metal3", vcn_x, -18.5)

    # signal pins and their drops
    drops = {"INP": (inp_x, -13.5, "Metal1"), "INN": (inn_x, -14.2, "Metal1"),
             "IBA": (iba_x, -35.0, "Metal1"), "OUT": (out_x, -33.5, "Metal2"),
             "PWDN": (pwdn_x, -22.0, None)}
    for name, (x, y, bottom) in drops.items():
        ports[name] = rect(cell, "Metal2", x - 0.25, -1.6, x + 0.25, 0.0)
        via(cell, "Metal2", "Metal3", x, -1.45)
        vline(cell, "Metal3", x, -1.45, y)
        if bottom == "Metal1":
            stack(cell, x, y)
        elif bottom is not None:
            via(cell, bottom, "Metal3", x, y)

    # supplies
    vdd_x = 96.0
    ports["VDD"] = rect(cell, "Metal2", vdd_x - 1.0, -4.0, vdd_x + 1.0, 0.0)
    rect(cell, "Metal2", vdd_x - 1.0, -18.5, vdd_x + 1.0, -4.0)
    for y in (-3.5, -18.0):
        via(cell, "Metal1", "Metal2", vdd_x, y, columns=4, rows=2)
    vss_x = WIDTH - 1.0
    ports["VSS"] = rect(cell, "Metal2", vss_x - 1.0, -2.0, vss_x + 1.0, 0.0)
    rect(cell, "Metal2", vss_x - 1.0, -46.75, vss_x + 1.0, -2.0)
    for y in (-28.0, -46.25):
        via(cell, "Metal1", "Metal2", vss_x, y, columns=4, rows=2)

    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.top) > 1e-6:
        raise RuntimeError(f"ota bounding box {box} is not anchored at (0, 0)")
    return cell, ports


if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    write_alone(cell, ports, sys.argv[1])
