"""A built cell read from its GDS for the layout checks."""

import os

import klayout.db as db

from ..tech import LAYERS


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def read_cell(gds, cell, error):
    """The layout and the named cell of a GDS; a missing file, unreadable data or a missing cell raises error."""
    if not os.path.isfile(gds):
        raise error(f"{gds}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as failure:
        raise error(f"{gds}: unreadable GDS ({failure})") from failure
    if not layout.has_cell(cell):
        raise error(f"{gds}: no cell {cell}")
    return layout, layout.cell(cell)
