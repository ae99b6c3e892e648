import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import label, pcell, place, rect, shapes_on, via, write_top  # noqa: E402
from rows import Mos, Row, band  # noqa: E402

# capacitors below the transistor band, left to right, with their top-plate nets
CAPACITORS = ["IBN", "COL", "COL"]
SIDE = 36.5
PLATE = 0.6
GAP = 4.0
PITCH = SIDE + 2 * PLATE + GAP
RING = 2.0           # ring tie to a bottom plate
STRAP = 2.0          # TopMetal2 strap width
ABOVE = 2.5          # TopMetal2 bar and its via stack above the pins

# The band takes each rail's name as its net, and its pin on the near rail would run down
# to the far rail when both carry one name, so the lower rail has a name and a pin of its
# own, joined to VSS above the pins.
LOWER = "VSS_LOWER"


def sink_rows():
    # Each row holds the sink's five fingers with its reference finger between them, in the
    # order dummy, sink, sink | reference | sink, sink, sink, dummy. The reference shares no
    # diffusion net with the sink, so it is a PCell of its own. The dummies sit on the
    # sink's inner node with their gates on it, so LVS drops them as shorted devices.
    # The hold's gap puts the cascode reference right above the bottom reference.
    cascodes = Row("n", "VSS", [
        Mos("xhold", 0.5, 0.45, ["IBN", "VSS"], ["PWDN"]),
        Mos("xsinkcascode_left", 8, 2, ["drain", "drain", "COL", "drain"], ["drain", "IBN", "IBN"],
            gap=19.87),
        Mos("xcascode", 8, 2, ["IBN", "tail"], ["IBN"]),
        Mos("xsinkcascode_right", 8, 2, ["COL", "drain", "COL", "drain", "drain"],
            ["IBN", "IBN", "IBN", "drain"]),
    ])
    bottoms = Row("n", LOWER, [
        Mos("xsinkbottom_left", 1, 8, ["drain", "drain", LOWER, "drain"], ["drain", "IBN", "IBN"]),
        Mos("xbottom", 1, 8, ["tail", LOWER], ["IBN"]),
        Mos("xsinkbottom_right", 1, 8, [LOWER, "drain", LOWER, "drain", "drain"],
            ["IBN", "IBN", "IBN", "drain"]),
    ])
    return cascodes, bottoms


def capacitor_left(index):
    return RING + 1.0 + index * PITCH


def draw(layout):
    cell = layout.create_cell("colbias")

    # transistor band, pins on its top edge
    cascodes, bottoms = sink_rows()
    centres = [capacitor_left(index) + PLATE + SIDE / 2 for index in range(len(CAPACITORS))]
    ports = band(cell, cascodes, bottoms, ["COL", "IBN", "PWDN", "VSS", LOWER],
                 at={"IBN": centres[0], "COL": centres[1], "VSS": 8.0, LOWER: 11.0})
    metal = shapes_on(cell, "Metal1").bbox().to_dtype(layout.dbu)
    rail_bottom, width = metal.bottom, metal.right

    # both rails on VSS
    lower = ports.pop(LOWER)
    rect(cell, "Metal2", ports["VSS"].left, 0.0, lower.right, 1.0)

    # capacitors under the band, inside a substrate tie ring that meets the far rail
    plate_top = rail_bottom - 1.0 - RING
    plate_bottom = plate_top - 2 * PLATE - SIDE
    right = capacitor_left(len(CAPACITORS) - 1) + 2 * PLATE + SIDE + RING + 1.0
    ring(cell, 0.0, plate_bottom - RING - 1.0, right, rail_bottom)
    rect(cell, "Metal1", 0.08, rail_bottom - 0.92, width, rail_bottom + 0.5)
    unit = pcell(layout, "cmim", w=f"{SIDE}u", l=f"{SIDE}u")
    for middle in centres:
        place(cell, unit, middle - SIDE / 2, plate_bottom + PLATE)

    # bottom plates down to the ring
    tie = plate_bottom - RING - 0.5
    for middle in centres:
        rect(cell, "Metal5", middle - 1.0, tie, middle + 1.0, plate_bottom + 0.5)
        via(cell, "Metal1", "Metal5", middle, tie, columns=2, rows=2)

    # top plates up to their pins on TopMetal2, over the band
    for middle in centres:
        for step in range(7):
            y = plate_bottom + PLATE + 3.0 + step * 5.0
            rect(cell, "TopVia2", middle - 0.45, y - 0.45, middle + 0.45, y + 0.45)
        rect(cell, "TopMetal2", middle - STRAP / 2, plate_bottom + 2.0, middle + STRAP / 2,
             ABOVE + STRAP / 2)
    for net in ("IBN", "COL"):
        pin = ports[net]
        xs = [middle for middle, name in zip(centres, CAPACITORS) if name == net]
        xs.append(pin.center().x)
        rect(cell, "TopMetal2", min(xs) - STRAP / 2, ABOVE - STRAP / 2, max(xs) + STRAP / 2,
             ABOVE + STRAP / 2)
        rect(cell, "Metal2", pin.left, pin.top, pin.right, ABOVE + 0.5)
        via(cell, "Metal2", "TopMetal2", pin.center().x, ABOVE, columns=2, rows=2)

    # VDD reaches no device here, but the subcircuit has it as a port
    pwdn = ports["PWDN"]
    ports["VDD"] = rect(cell, "Metal2", 13.75, pwdn.bottom, 14.25, pwdn.top)
    for name, box in ports.items():
        label(cell, "Metal2", name, box.center().x, box.center().y, pin_box=box)
    return cell


def ring(cell, left, bottom, right, top):
    layout = cell.layout()
    width = right - left
    height = top - bottom - 2.0
    strip = pcell(layout, "ptap1", w=f"{width:.3f}u", l="1u")
    place(cell, strip, left, top - 1.0)
    place(cell, strip, left, bottom)
    side = pcell(layout, "ptap1", w="1u", l=f"{height:.3f}u")
    place(cell, side, left, bottom + 1.0)
    place(cell, side, right - 1.0, bottom + 1.0)
    rect(cell, "Metal1", left + 0.08, bottom + 0.08, left + 0.92, top - 0.08)
    rect(cell, "Metal1", right - 0.92, bottom + 0.08, right - 0.08, top - 0.08)
    rect(cell, "Metal1", left + 0.08, top - 0.92, right - 0.08, top - 0.08)
    rect(cell, "Metal1", left + 0.08, bottom + 0.08, right - 0.08, bottom + 0.92)


if __name__ == "__main__":
    write_top(draw, sys.argv)
