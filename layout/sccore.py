import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import place, rect, label, via, write_top  # noqa: E402
import caparray  # noqa: E402
import comparator  # noqa: E402
import ota  # noqa: E402
import switches  # noqa: E402

# blocks left to right with their top edges on y = 0, and each block port's net in sccore
BLOCKS = [
    (caparray, {}),
    (switches, {"OUT": "VOUT"}),
    (ota, {"INP": "VCM", "OUT": "AOUT"}),
    (comparator, {"OUT": "VOUT"}),
]
SPACE = 5.0

# channel tracks above the blocks, from the block edge up. INN runs between VSS and VCM,
# away from the phase lines, and the supplies take the outer tracks.
TRACKS = ["VSS", "INN", "VCM", "CSB", "CFA", "CFB", "KAS", "KAO", "KBS", "KBO", "VREF",
          "VKNL", "VKNH", "VKN", "VOUT", "AOUT", "KFLAG", "KEN", "COL", "IBA", "IBC",
          "SH", "AZ", "TR", "STB", "KN", "RNG", "PWDN", "VDD"]
SUPPLIES = {"VDD", "VSS"}
PORTS = ["COL", "INN", "VOUT", "AOUT", "KFLAG", "SH", "AZ", "TR", "STB", "KN", "RNG", "PWDN",
         "VCM", "VREF", "VKNL", "VKNH", "IBA", "IBC", "VDD", "VSS"]
PITCH = 1.4
WIDE = 3.0
NARROW = 0.5
FIRST = 2.5


def track_levels():
    levels = {}
    y = FIRST
    for index, net in enumerate(TRACKS):
        width = WIDE if net in SUPPLIES else NARROW
        if index > 0:
            previous = TRACKS[index - 1]
            y += PITCH + (WIDE - NARROW) / 2 * ((net in SUPPLIES) + (previous in SUPPLIES))
        levels[net] = (y, width)
    return levels


def draw(layout):
    top = layout.create_cell("sccore")

    # blocks
    pins = {}
    x = 0.0
    for module, renames in BLOCKS:
        block, ports = module.draw(layout)
        box = place(top, block, x, 0.0)
        for port, pin in ports.items():
            net = renames.get(port, port)
            pins.setdefault(net, []).append(pin.moved(x, 0.0))
        x = box.right + SPACE

    # one metal3 track a net, metal2 from each pin up to it
    levels = track_levels()
    for net, (y, width) in levels.items():
        if net not in pins:
            raise RuntimeError(f"no block has a pin on {net}")
        centres = [pin.center().x for pin in pins[net]]
        left = min(centres) - width / 2
        right = max(centres) + width / 2
        if net in PORTS and len(centres) == 1:
            right += 4.0
        rect(top, "Metal3", left, y - width / 2, right, y + width / 2)
        for pin in pins[net]:
            rect(top, "Metal2", pin.left, 0.0, pin.right, y + width / 2)
            columns = max(1, int((pin.width() - 0.1) / 0.48))
            rows = max(1, int((width - 0.1) / 0.48))
            via(top, "Metal2", "Metal3", pin.center().x, y, columns=columns, rows=rows)
        if net in PORTS:
            label(top, "Metal3", net, right - width / 2 - 0.2 if len(centres) > 1 else right - 1.0, y)
    missing = set(pins) - set(levels)
    if missing:
        raise RuntimeError(f"block pins without a track: {sorted(missing)}")
    return top


if __name__ == "__main__":
    write_top(draw, sys.argv)
