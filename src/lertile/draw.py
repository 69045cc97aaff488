"""Shapes on the 5 nm grid and the contact and via stacks used by every generator."""

import klayout.db as db

from .tech import DBU, LABEL_LAYER, LAYERS, rule, snap


class Canvas:
    """One klayout cell, drawn in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            number, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty {layer} rectangle {x1} {y1} {x2} {y2}")
        box = db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))
        self.cell.shapes(self.layer(layer)).insert(box)
        return (x1, y1, x2, y2)

    def centred(self, layer, x, y, width, height):
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, metal, text, x, y):
        trans = db.Trans(round(snap(x) / DBU), round(snap(y) / DBU))
        self.cell.shapes(self.layer(LABEL_LAYER[metal])).insert(db.Text(text, trans))

    def scratch(self):
        """A cell of the same layout to draw in before it is pasted here, moved or turned."""
        return Canvas(self.layout, f"{self.cell.name}__scratch{self.layout.cells()}")

    def paste(self, other, trans):
        """Copy every shape of another canvas here through trans, and delete that canvas's cell."""
        for index in self.layout.layer_indexes():
            for shape in other.cell.shapes(index).each():
                self.cell.shapes(index).insert(shape, trans)
        self._layers.update(other._layers)
        self.layout.delete_cell(other.cell.cell_index())

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def merge(self, layer):
        """Merge a layer's shapes so that abutting rectangles become one polygon."""
        merged = self.region(layer).merged()
        self.cell.shapes(self.layer(layer)).clear()
        self.cell.shapes(self.layer(layer)).insert(merged)

    def bbox(self, layer):
        box = self.region(layer).bbox()
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def _pad(size, inner, outer):
    return size + 2 * inner, size + 2 * outer


def licon_li(canvas, x, y, along="v"):
    """A licon with its li pad; the 0.08 li enclosure goes along y ('v') or x ('h')."""
    size = rule("licon.1")
    canvas.centred("licon", x, y, size, size)
    narrow, wide = size, size + 2 * rule("li.5")
    if along == "v":
        return canvas.centred("li", x, y, narrow, wide)
    return canvas.centred("li", x, y, wide, narrow)


def mcon_met1(canvas, x, y, along="v"):
    size = rule("ct.1")
    canvas.centred("mcon", x, y, size, size)
    narrow, wide = _pad(size, rule("m1.4"), rule("m1.5"))
    if along == "v":
        return canvas.centred("met1", x, y, narrow, wide)
    return canvas.centred("met1", x, y, wide, narrow)


def via1_pads(canvas, x, y, along="v"):
    size = rule("via.1a")
    canvas.centred("via1", x, y, size, size)
    narrow1, wide1 = _pad(size, rule("via.4a"), rule("via.5a"))
    narrow2, wide2 = _pad(size, rule("m2.4"), rule("m2.5"))
    if along == "v":
        canvas.centred("met1", x, y, narrow1, wide1)
        return canvas.centred("met2", x, y, narrow2, wide2)
    canvas.centred("met1", x, y, wide1, narrow1)
    return canvas.centred("met2", x, y, wide2, narrow2)


def via2_pads(canvas, x, y, along="v"):
    size = rule("via2.1a")
    canvas.centred("via2", x, y, size, size)
    narrow, wide = _pad(size, rule("via2.4"), rule("via2.5"))
    if along == "v":
        canvas.centred("met2", x, y, narrow, wide)
    else:
        canvas.centred("met2", x, y, wide, narrow)
    side = size + 2 * rule("m3.4")
    return canvas.centred("met3", x, y, side, side)


def poly_contact(canvas, x, y, along="h", li_along="v", npc=True):
    """Poly pad with a licon, its npc and li; along names the side with the 0.08 poly enclosure."""
    size = rule("licon.1")
    narrow, wide = _pad(size, rule("licon.8"), rule("licon.8a"))
    if along == "h":
        pad = canvas.centred("poly", x, y, wide, narrow)
    else:
        pad = canvas.centred("poly", x, y, narrow, wide)
    if npc:
        npc_side = max(size + 2 * rule("licon.15"), rule("npc.1"))
        canvas.centred("npc", x, y, npc_side, npc_side)
    licon_li(canvas, x, y, li_along)
    return pad
