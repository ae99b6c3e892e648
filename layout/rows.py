import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import pcell, place, rect  # noqa: E402

import pya  # noqa: E402

GRID = 0.005
TRACK = 0.5          # channel track pitch
LINE = 0.2           # Metal2 and Metal3 line width
STUB = 0.21          # Metal1 stub width, 0.01 enclosure of Via1 on each side
PIN_BOTTOM = -1.45   # signal pins end here, their Via2 sits at PIN_VIA
PIN_VIA = -1.25
NEAR_RAIL_TOP = -1.7


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Mos:
    """One PCell: ng = len(gates), strips are the ng + 1 diffusion nets, left to right.

    A strip net of None is left unconnected (the inner node of a series pair).
    A strip on a bar net goes to the bar (in a PMOS row only from a device in that net's
    well); written as "*tail" it also goes to the channel.
    """

    def __init__(self, name, w, l, strips, gates, gap=0.6, well=None):
        assert len(strips) == len(gates) + 1, name
        self.name, self.w, self.l = name, w, l
        self.strips, self.gates = strips, gates
        self.gap, self.well = gap, well

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def width(self):
        return 0.3 + len(self.gates) * self.pitch


class Row:
    def __init__(self, kind, rail, devices, bars=()):
        self.kind, self.rail, self.devices, self.bars = kind, rail, devices, set(bars)
        self.height = max(device.w for device in devices)

    def lay_out(self, x0):
        """x of every device and its terminals as (net, x, role, device, index)."""
        self.terminals = []
        x = x0
        for number, device in enumerate(self.devices):
            if number:
                x += device.gap
            device.x = snap(x)
            for index, net in enumerate(device.strips):
                if net is None:
                    continue
                xs = device.x + 0.15 + index * device.pitch
                if net.startswith("*"):
                    self.terminals.append((net[1:], xs, "bar", device, index))
                    self.terminals.append((net[1:], xs, "ch", device, index))
                elif net == self.rail:
                    self.terminals.append((net, xs, "rail", device, index))
                elif net in self.bars and (self.kind == "n" or device.well == net):
                    self.terminals.append((net, xs, "bar", device, index))
                else:
                    self.terminals.append((net, xs, "ch", device, index))
            for index, net in enumerate(device.gates):
                xg = device.x + 0.34 + device.l / 2 + index * device.pitch
                self.terminals.append((net, snap(xg), "gate", device, index))
            x = device.x + device.width
        self.right = x

    def wells(self):
        """PMOS wells as (net, x1, x2, height), one per run of devices on the same well net."""
        groups = []
        for device in self.devices:
            net = device.well or self.rail
            if groups and groups[-1][0] == net:
                groups[-1][2] = device.x + device.width
                groups[-1][3] = max(groups[-1][3], device.w)
            else:
                groups.append([net, device.x, device.x + device.width, device.w])
        return groups

    def well_bars(self):
        """Bars that carry an n-well tie rather than plain Metal1."""
        if self.kind != "p":
            return set()
        return self.bars & {net for net, *_ in self.wells()}

    def levels(self, far):
        """Distances from the row's channel edge: bar (lo, hi), rail lo, rail width."""
        bar = None
        if self.bars:
            bar = (self.height + 0.5, self.height + (1.5 if self.well_bars() else 0.8))
            rail_lo = bar[1] + 0.4
        else:
            rail_lo = self.height + 0.5
        rail_width = 3.4 if (far and self.kind == "p") else 2.0
        return bar, rail_lo, rail_width


def cut(cell, level, x, y):
    name = "Via%d" % level
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cut_array(cell, level, box, pitch=0.5):
    columns = max(1, int((box.width() - 0.3) / pitch) + 1)
    rows = max(1, int((box.height() - 0.3) / pitch) + 1)
    x0 = box.center().x - (columns - 1) * pitch / 2
    y0 = box.center().y - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            cut(cell, level, snap(x0 + i * pitch), snap(y0 + j * pitch))


def pack(spans):
    """Left-edge track assignment: spans {key: (x1, x2)} to {key: track index}."""
    ends, index = [], {}
    for key, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for track, end in enumerate(ends):
            if end + 0.4 < x1:
                ends[track] = x2
                index[key] = track
                break
        else:
            index[key] = len(ends)
            ends.append(x2)
    return index, len(ends)


def free_x(wanted, taken, clearance):
    for step in range(400):
        for x in (wanted + step * 0.1, wanted - step * 0.1):
            if all(abs(x - other) >= clearance for other in taken):
                return snap(x)
    raise RuntimeError("no free column near %.2f" % wanted)


def band(cell, top, bottom, names, at=None, x0=2.5, margin=2.5):
    """Two facing rows of devices with one channel between them.

    Metal1 carries the devices, their stubs and the rails, Metal2 the channel tracks and the
    pins, Metal3 the port drops and the jumpers between the upper zone (top row pins) and
    the lower zone (bottom row pins), Metal4 the drop to the far rail.
    Ports sit near the middle of their pins unless `at` gives an x.
    Returns the port boxes.
    """
    top.lay_out(x0)
    bottom.lay_out(x0)
    width = snap(max(top.right, bottom.right) + margin)
    near, far = top.rail, bottom.rail
    at = at or {}

    upper, lower = {}, {}
    for row, zone in ((top, upper), (bottom, lower)):
        for net, x, role, *_ in row.terminals:
            if role in ("ch", "gate"):
                zone.setdefault(net, []).append(x)

    # port columns
    bars = {}
    for row in (top, bottom):
        for net, x, role, *_ in row.terminals:
            if role == "bar":
                bars.setdefault(net, []).append(x)
    wanted = {}
    for net in names:
        if net in at:
            wanted[net] = at[net]
        elif net in bars and net not in upper and net not in lower:
            wanted[net] = sum(bars[net]) / len(bars[net])
        else:
            xs = upper.get(net, []) + lower.get(net, [])
            wanted[net] = sum(xs) / len(xs)
    port_x, last = {}, None
    for net in sorted(names, key=lambda net: wanted[net]):
        x = max(wanted[net], 1.5)
        if last is not None:
            space = 3.0 if (net in (near, far) or last in (near, far)) else 1.5
            x = max(x, port_x[last] + space)
        port_x[net] = snap(x)
        last = net
    overflow = port_x[last] - (width - 1.5)
    if overflow > 0:
        width = snap(width + overflow)

    # jumpers between the two zones
    columns = [x for net, x in port_x.items() if net not in (near, far) and net not in bars]
    jumper = {}
    for net in sorted(set(upper) & set(lower)):
        if net in port_x:
            continue
        a1, a2 = min(upper[net]), max(upper[net])
        b1, b2 = min(lower[net]), max(lower[net])
        low, high = max(a1, b1), min(a2, b2)
        x = free_x((low + high) / 2, columns + [port_x[p] for p in (near, far)], 0.6)
        jumper[net] = x
        columns.append(x)

    spans = {}
    for zone, name in ((upper, "u"), (lower, "l")):
        for net, xs in zone.items():
            xs = list(xs)
            if net in jumper:
                xs.append(jumper[net])
            if net in port_x and net not in bars:
                xs.append(port_x[net])
            x1, x2 = min(xs) - 0.15, max(xs) + 0.15
            if x2 - x1 < 0.8:
                middle = (x1 + x2) / 2
                x1, x2 = middle - 0.4, middle + 0.4
            spans[(name, net)] = (snap(x1), snap(x2))
    upper_index, upper_count = pack({k: v for k, v in spans.items() if k[0] == "u"})
    lower_index, lower_count = pack({k: v for k, v in spans.items() if k[0] == "l"})

    # vertical plan
    bar_t, rail_lo_t, rail_w_t = top.levels(False)
    bar_b, rail_lo_b, rail_w_b = bottom.levels(True)
    base_t = NEAR_RAIL_TOP - rail_lo_t - rail_w_t
    track_y = {}
    for (zone, net), index in upper_index.items():
        track_y[(zone, net)] = base_t - 0.85 - TRACK * index
    lower_start = base_t - 0.85 - TRACK * (upper_count + (1 if upper_count else 0))
    for (zone, net), index in lower_index.items():
        track_y[(zone, net)] = lower_start - TRACK * index
    last_track = lower_start - TRACK * max(lower_count - 1, 0)
    base_b = snap(last_track - 0.85)

    geometry = {}
    for row, base, s, bar, rail_lo, rail_w, zone in (
            (top, base_t, 1, bar_t, rail_lo_t, rail_w_t, "u"),
            (bottom, base_b, -1, bar_b, rail_lo_b, rail_w_b, "l")):
        tracks = {net: track_y[(z, net)] for z, net in track_y if z == zone}
        drawn = draw_row(cell, row, base, s, bar, rail_lo, rail_w, width, tracks)
        geometry[row.rail] = drawn.pop("rail")
        geometry.update(drawn)

    # tracks
    for key, (x1, x2) in spans.items():
        y = track_y[key]
        rect(cell, "Metal2", snap(x1), y - LINE / 2, snap(x2), y + LINE / 2)

    # jumpers
    for net, x in jumper.items():
        y1, y2 = track_y[("u", net)], track_y[("l", net)]
        rect(cell, "Metal3", x - LINE / 2, y1 + 0.15, x + LINE / 2, y2 - 0.15)
        cut(cell, 2, x, y1)
        cut(cell, 2, x, y2)

    # ports
    ports = {}
    for net, x in port_x.items():
        if net == near:
            box = pya.DBox(x - 1, geometry[near][0] + 0.2, x + 1, 0)
            rect(cell, "Metal2", box.left, box.bottom, box.right, box.top)
            cut_array(cell, 1, pya.DBox(x - 1, geometry[near][0] + 0.2, x + 1, NEAR_RAIL_TOP))
        elif net == far:
            box = pya.DBox(x - 1, -1.9, x + 1, 0)
            rect(cell, "Metal2", box.left, box.bottom, box.right, box.top)
            pad = pya.DBox(x - 1, -1.85, x + 1, -1.15)
            rect(cell, "Metal3", pad.left, pad.bottom, pad.right, pad.top)
            cut_array(cell, 2, pad)
            cut_array(cell, 3, pad)
            y1, y2 = geometry[far]
            rect(cell, "Metal4", x - 1, y1 + 0.1, x + 1, -1.15)
            foot = pya.DBox(x - 1, y1 + 0.1, x + 1, y2 - 0.1)
            rect(cell, "Metal2", foot.left, foot.bottom, foot.right, foot.top)
            rect(cell, "Metal3", foot.left, foot.bottom, foot.right, foot.top)
            for level in (1, 2, 3):
                cut_array(cell, level, foot)
        elif net in bars:
            y = geometry["bar:" + net]
            box = pya.DBox(x - 0.25, y - 0.15, x + 0.25, 0)
            rect(cell, "Metal2", box.left, box.bottom, box.right, box.top)
            cut(cell, 1, x, y)
        else:
            box = pya.DBox(x - 0.25, PIN_BOTTOM, x + 0.25, 0)
            rect(cell, "Metal2", box.left, box.bottom, box.right, box.top)
            cut(cell, 2, x, PIN_VIA)
            ys = [track_y[(z, net)] for z in ("u", "l") if (z, net) in track_y]
            rect(cell, "Metal3", x - LINE / 2, min(ys) - 0.15, x + LINE / 2, PIN_VIA + 0.15)
            for y in ys:
                cut(cell, 2, x, y)
        ports[net] = box

    # thick gate oxide over every device and tie
    rect(cell, "ThickGateOx", 1.0, base_b - rail_lo_b - 1.6, width - 1.0, base_t + rail_lo_t + 1.6)
    return ports


def draw_row(cell, row, base, s, bar, rail_lo, rail_w, width, tracks):
    """Devices, ties, rail, bars and Metal1 stubs of one row; s = +1 above the channel."""
    def y(distance):
        return snap(base + s * distance)

    layout = cell.layout()
    device_name = "pmosHV" if row.kind == "p" else "nmosHV"
    for device in row.devices:
        ng = len(device.gates)
        variant = pcell(layout, device_name, w="%gu" % (device.w * ng), l="%gu" % device.l,
                        ng=str(ng))
        place(cell, variant, device.x, base if s > 0 else base - device.w)

    # rail and ties
    rail = tuple(sorted((y(rail_lo), y(rail_lo + rail_w))))
    rect(cell, "Metal1", 0, rail[0], width, rail[1])
    tie_y = y(rail_lo + 0.2) if s > 0 else y(rail_lo + 1.2)
    geometry = {}
    if row.kind == "n":
        x1, x2 = row.devices[0].x, row.right
        tie = pcell(layout, "ptap1", w="%gu" % snap(x2 - x1), l="1u")
        place(cell, tie, x1, tie_y)
    else:
        for net, x1, x2, height in row.wells():
            tie = pcell(layout, "ntap1", w="%gu" % snap(x2 - x1), l="1u")
            if net == row.rail:
                place(cell, tie, x1, tie_y)
                outer = rail_lo + 1.82
            else:
                place(cell, tie, x1, y(bar[0]) if s > 0 else y(bar[0] + 1.0))
                outer = bar[0] + 1.62
            rect(cell, "NWell", x1 - 0.62, y(-0.62), x2 + 0.62, y(outer))
            rect(cell, "pSD", x1 - 0.18, y(-0.4), x2 + 0.18, y(height + 0.4))

    # bars
    for net in row.bars:
        xs = [x for n, x, role, *_ in row.terminals if n == net and role == "bar"]
        x1, x2 = min(xs) - 0.08, max(xs) + 0.08
        lo, hi = (bar[0] + 0.05, bar[0] + 0.95) if net in row.well_bars() else bar
        rect(cell, "Metal1", x1, y(lo), x2, y(hi))
        geometry["bar:" + net] = (y(lo) + y(hi)) / 2

    # stubs
    for net, x, role, device, index in row.terminals:
        if role == "rail":
            rect(cell, "Metal1", x - 0.08, y(device.w - 0.1), x + 0.08, y(rail_lo + 0.1))
        elif role == "bar":
            lo = bar[0] + (0.1 if net in row.well_bars() else 0.05)
            rect(cell, "Metal1", x - 0.08, y(device.w - 0.1), x + 0.08, y(lo + 0.1))
        elif role == "ch":
            track = tracks[net]
            rect(cell, "Metal1", x - STUB / 2, y(0.1), x + STUB / 2, track - s * 0.15)
            cut(cell, 1, x, track)
        elif role == "gate":
            track = tracks[net]
            half = device.l / 2
            rect(cell, "GatPoly", x - half, y(0), x + half, y(-0.37))
            rect(cell, "GatPoly", x - 0.15, y(-0.07), x + 0.15, y(-0.37))
            rect(cell, "Cont", x - 0.08, y(-0.14), x + 0.08, y(-0.30))
            rect(cell, "Metal1", x - STUB / 2, y(-0.09), x + STUB / 2, track - s * 0.15)
            cut(cell, 1, x, track)
    geometry["rail"] = rail
    return geometry
