import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(kit, "python"))
sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {
    "Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
    "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25),
}
PIN = {
    "Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
    "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def units(value):
    return int(round(value * 1000))


def layer(layout, name, table=LAYERS):
    number, datatype = table[name]
    return layout.layer(number, datatype)


def pcell(layout, name, **parameters):
    """One kit PCell variant; sizes are strings such as '2u'."""
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))


def place(cell, child, x, y, rotation=0, mirror=False):
    """Instance at (x, y) um; returns its bounding box in um."""
    trans = pya.DTrans(rotation, mirror, x, y)
    instance = cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return instance.dbbox()


def rect(cell, name, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, metal, text, x, y, pin_box=None):
    """Port label on a metal's text layer, with its pin shape where one is given."""
    layout = cell.layout()
    cell.shapes(layer(layout, metal, TEXT)).insert(pya.DText(text, x, y))
    if pin_box is not None:
        cell.shapes(layer(layout, metal, PIN)).insert(pin_box)


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """Stacked vias from one metal to another, centred at (x, y), from the kit's via_stack."""
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows)
    return place(cell, stack, x, y)


def poly_contact(cell, x, y):
    """GatPoly pad with one contact and its Metal1, centred at (x, y)."""
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return rect(cell, "Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def shapes_on(cell, name):
    """Merged shapes of one layer over the cell and its children, as a Region."""
    return pya.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))


def write_alone(cell, ports, path):
    """A block on its own, each port labelled on its Metal2 pin, for a check of the block."""
    for name, box in ports.items():
        label(cell, "Metal2", name, box.center().x, box.center().y, pin_box=box)
    cell.layout().write(path)


def write_top(draw, arguments):
    """Draws one block with draw(layout) and writes it to the GDS path that the command line gives."""
    if len(arguments) != 2:
        sys.exit(f"usage: {os.path.basename(arguments[0])} OUTPUT.gds")
    path = arguments[1]
    layout = new_layout()
    cell = draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{cell.name} {box.width():.2f} x {box.height():.2f} um in {path}")
