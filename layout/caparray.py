import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import new_layout, pcell, place, pya, rect, via, write_alone

UNIT = 8.1
PLATE = 0.6
TOP_INSET = 0.27
GAP = 4.0
PITCH = UNIT + 2 * PLATE + GAP
COLUMNS = 6
ROWS = 8
LEFT = 3.0
TOP = -14.0

# active core by bottom-plate net, row 0 on top, point-symmetric about the centre
CORE = [
    "KAO CSB CSB KBO",
    "KAO CSB CSB KBO",
    "KAO CFA CFB KBO",
    "KBO CFB CFA KAO",
    "KBO CSB CSB KAO",
    "KBO CSB CSB KAO",
]
TOP_PLATE = {"CSB": "INN", "CFA": "INN", "CFB": "INN", "KAO": "KAS", "KBO": "KBS"}

# Metal4 wires in the vertical gaps: (gap, offset from the gap centre)
WIRES = {
    ("KAO", 0): (0, 0.6), ("KBO", 0): (0, -0.6),
    ("CFA", 1): (2, -1.1), ("CSB", 1): (2, 0.0), ("CFB", 1): (2, 1.1),
    ("CFA", 2): (2, -1.1), ("CSB", 2): (2, 0.0), ("CFB", 2): (2, 1.1),
    ("KAO", 3): (4, -0.6), ("KBO", 3): (4, 0.6),
}
# Metal5 tab height above the unit centre, by core column
TAB_RISE = [0.0, 2.5, -2.5, 0.0]

# TopMetal2 tracks over the core columns: offset from the column centre
TRACKS = {
    ("KAS", 0): -2.2, ("KBS", 0): 2.2,
    ("INN", 1): 0.0, ("INN", 2): 0.0,
    ("KBS", 3): -2.2, ("KAS", 3): 2.2,
}

# header rows on Metal3, top down
ROW = {"INN": -1.5, "KAS": -3.4, "KBS": -4.6, "KAO": -5.8, "KBO": -7.0,
       "CSB": -8.2, "CFA": -9.4, "CFB": -10.6}
VSS_ROW = -2.0

PORTS = ["INN", "CSB", "CFA", "CFB", "KAS", "KAO", "KBS", "KBO", "VSS"]


def plate_left(column):
    return LEFT + column * PITCH


def plate_top(row):
    return TOP - row * PITCH


def centre(column, row):
    return (plate_left(column) + PLATE + UNIT / 2, plate_top(row) - PLATE - UNIT / 2)


def gap_centre(gap):
    return plate_left(gap) + UNIT + 2 * PLATE + GAP / 2


def snapped(box):
    return pya.DBox(*(round(value, 3) for value in (box.left, box.bottom, box.right, box.top)))


def stack(cell, bottom, top, x, y):
    return via(cell, bottom, top, x, y, columns=2, rows=2)


def top_via2(cell, x, y):
    rect(cell, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def bridge(cell, first, second):
    """Dummy-to-dummy strap on Metal5 and TopMetal1 with a TopVia1 in the gap."""
    (x1, y1), (x2, y2) = centre(*first), centre(*second)
    half = UNIT / 2
    if y1 == y2:
        left, right = min(x1, x2), max(x1, x2)
        middle = (left + right) / 2
        rect(cell, "Metal5", left + half, y1 - 1.0, right - half, y1 + 1.0)
        rect(cell, "TopMetal1", left + half - TOP_INSET - 1.0, y1 - 1.0,
             right - half + TOP_INSET + 1.0, y1 + 1.0)
        rect(cell, "TopVia1", middle - 0.21, y1 - 0.21, middle + 0.21, y1 + 0.21)
    else:
        low, high = min(y1, y2), max(y1, y2)
        middle = (low + high) / 2
        rect(cell, "Metal5", x1 - 1.0, low + half, x1 + 1.0, high - half)
        rect(cell, "TopMetal1", x1 - 1.0, low + half - TOP_INSET - 1.0,
             x1 + 1.0, high - half + TOP_INSET + 1.0)
        rect(cell, "TopVia1", x1 - 0.21, middle - 0.21, x1 + 0.21, middle + 0.21)


def draw(layout):
    cell = layout.create_cell("caparray")
    unit = pcell(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")

    # unit cells
    for column in range(COLUMNS):
        for row in range(ROWS):
            place(cell, unit, plate_left(column) + PLATE, plate_top(row) - PLATE - UNIT)

    # dummy ring
    ring = [(column, 0) for column in range(COLUMNS)]
    ring += [(COLUMNS - 1, row) for row in range(1, ROWS)]
    ring += [(column, ROWS - 1) for column in range(COLUMNS - 2, -1, -1)]
    ring += [(0, row) for row in range(ROWS - 2, 0, -1)]
    for first, second in zip(ring, ring[1:] + ring[:1]):
        bridge(cell, first, second)

    # bottom plates to the gap wires
    lowest = {}
    for row, line in enumerate(CORE):
        for column, net in enumerate(line.split()):
            x, y = centre(column + 1, row + 1)
            y += TAB_RISE[column]
            gap, offset = WIRES[(net, column)]
            wire = gap_centre(gap) + offset
            edge = x + UNIT / 2 + PLATE if wire > x else x - UNIT / 2 - PLATE
            inner = -0.5 if wire > x else 0.5
            rect(cell, "Metal5", edge + inner, y - 0.4, wire + (0.35 if wire > x else -0.35), y + 0.4)
            stack(cell, "Metal4", "Metal5", wire, y)
            key = (net, wire)
            lowest[key] = min(lowest.get(key, y), y)

    sources = {}
    for (net, wire), y in lowest.items():
        rect(cell, "Metal4", wire - 0.25, y - 0.35, wire + 0.25, ROW[net] + 0.3)
        stack(cell, "Metal3", "Metal4", wire, ROW[net])
        sources.setdefault(net, []).append(wire)

    # top plates to the TopMetal2 tracks
    for (net, column), offset in TRACKS.items():
        x = centre(column + 1, 0)[0] + offset
        rows = [row for row, line in enumerate(CORE) if TOP_PLATE[line.split()[column]] == net]
        for row in rows:
            y = centre(column + 1, row + 1)[1]
            top_via2(cell, x, y + 1.5)
            top_via2(cell, x, y - 1.5)
        bottom = centre(column + 1, max(rows) + 1)[1] - 2.5
        rect(cell, "TopMetal2", x - 1.0, bottom, x + 1.0, ROW[net] + 1.0)
        if net != "INN":
            stack(cell, "Metal3", "TopMetal2", x, ROW[net])
            sources.setdefault(net, []).append(x)

    # summing node: both tracks joined on TopMetal2, one stack down to its pin
    inn_left = centre(2, 0)[0]
    inn_right = centre(3, 0)[0]
    rect(cell, "TopMetal2", inn_left - 1.0, ROW["INN"] - 1.0, inn_right + 1.0, ROW["INN"] + 1.0)
    stack(cell, "Metal2", "TopMetal2", inn_left, ROW["INN"])

    # pin positions
    middle = gap_centre(2)
    pin_x = {
        "INN": inn_left,
        "CSB": middle - 3.0, "CFA": middle - 1.0, "CFB": middle + 1.0,
        "KAS": inn_right + 3.0, "KAO": inn_right + 5.0,
        "KBS": inn_right + 7.0, "KBO": inn_right + 9.0,
        "VSS": centre(COLUMNS - 1, 0)[0],
    }

    # header buses and pins
    ports = {}
    for net, row in ROW.items():
        x = pin_x[net]
        if net != "INN":
            points = sources[net] + [x]
            rect(cell, "Metal3", min(points) - 0.35, row - 0.25, max(points) + 0.35, row + 0.25)
            stack(cell, "Metal2", "Metal3", x, row)
        ports[net] = snapped(rect(cell, "Metal2", x - 0.25, row - 0.31, x + 0.25, 0.0))

    # ground: ring plates up to the pin
    x = pin_x["VSS"]
    rect(cell, "Metal5", x - 1.0, VSS_ROW + 0.35, x + 1.0, plate_top(0) - 0.5)
    stack(cell, "Metal2", "Metal5", x, VSS_ROW)
    ports["VSS"] = snapped(rect(cell, "Metal2", x - 1.0, VSS_ROW - 0.31, x + 1.0, 0.0))

    # substrate tie ring
    right = plate_left(COLUMNS - 1) + UNIT + 2 * PLATE
    bottom = plate_top(ROWS - 1) - UNIT - 2 * PLATE
    inner_left, inner_right = 1.03, right + 1.97
    inner_top, inner_bottom = TOP + 1.97, bottom - 1.97
    width = inner_right + 1.0 - 0.03
    strip = pcell(layout, "ptap1", w=f"{width:.3f}u", l="1u")
    place(cell, strip, 0.03, inner_top)
    place(cell, strip, 0.03, inner_bottom - 1.0)
    height = inner_top - inner_bottom - 1.0
    side = pcell(layout, "ptap1", w="1u", l=f"{height:.3f}u")
    place(cell, side, 0.03, inner_bottom + 0.5)
    place(cell, side, inner_right, inner_bottom + 0.5)
    rect(cell, "Metal1", 0.11, inner_top + 0.08, inner_right + 0.92, inner_top + 0.92)
    rect(cell, "Metal1", 0.11, inner_bottom - 0.92, inner_right + 0.92, inner_bottom - 0.08)
    rect(cell, "Metal1", 0.11, inner_bottom - 0.92, 0.95, inner_top + 0.92)
    rect(cell, "Metal1", inner_right + 0.08, inner_bottom - 0.92, inner_right + 0.92, inner_top + 0.92)

    # ring ties to the dummy plates, one each side
    for x, column, row in [(0.53, 0, 3), (inner_right + 0.5, COLUMNS - 1, ROWS - 4)]:
        y = centre(column, row)[1]
        edge = plate_left(column) + (0.5 if column == 0 else UNIT + 2 * PLATE - 0.5)
        rect(cell, "Metal5", x, y - 0.4, edge, y + 0.4)
        stack(cell, "Metal1", "Metal5", x, y)

    return cell, ports


if __name__ == "__main__":
    layout = new_layout()
    cell, ports = draw(layout)
    write_alone(cell, ports, sys.argv[1])
