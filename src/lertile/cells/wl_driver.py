"""The write word-line driver of one row, and the column of eight that stands on the right of array8x8.

The driver comes from the read driver's generator: two inverters from IN through INB to the row's WL line, so that
the line is high while the pin is, its met3 line at the height of the cell's WL line and reaching its right edge.
"""

import klayout.db as db

from ..block import new_block
from ..primitives.arrayer import _placement, check_reach
from .array8x8 import ROWS
from .rwl_driver import row_driver

PORTS = ["IN", "WL", "VDD", "VSS"]
ROLES = ("wl_input_n", "wl_input_p", "wl_output_n", "wl_output_p")


def wl_driver(sizes, cell, name="wl_driver"):
    """One write word-line driver at the height of cell's row, sized by ROLES in sizes."""
    return row_driver(sizes, cell, name, "WL", "wl_y", ROLES)


def _port(block, name):
    return next(port for port in block.ports if port.name == name)


def placement(row, pitch, left, width):
    """The transform of row's driver in the column: mirrored in x, so that its line's end is on the column's left
    edge at x = left and IN on its right edge, and on odd rows mirrored in y as well, as array8x8 mirrors its rows."""
    return _placement(True, bool(row % 2), left, row * pitch, width, pitch)


def wl_column(array, driver, name="wl_column"):
    """The eight drivers of array's write word lines, drawn in array's frame: the column's left edge is at
    x = array.width, row 0 at y = 0, and each driver's line meets the array's WL pin of its row at that edge.

    Ports IN0..IN7 (met1, the column's right edge), WL0..WL7 (met3, its left edge), VDD and VSS (met1)."""
    pitch = driver.height
    left = array.width
    line_y, in_y = driver.facts["line_y"], driver.facts["in_y"]
    row_y = [(row + 1) * pitch - line_y if row % 2 else row * pitch + line_y for row in range(ROWS)]
    for row, y in enumerate(row_y):
        pin = _port(array, f"WL{row}")
        if pin.metal != "met3" or abs(pin.y - y) > 1e-6:
            raise ValueError(f"{driver.name}'s line meets row {row} at y = {y:.3f} um on met3 and {array.name}'s "
                             f"WL{row} is at y = {pin.y:.3f} um on {pin.metal}")
    inputs, lines = [f"IN{row}" for row in range(ROWS)], [f"WL{row}" for row in range(ROWS)]
    block = new_block(name, inputs + lines + ["VDD", "VSS"])
    canvas, top = block.canvas, block.cell
    child = canvas.layout.create_cell(driver.name)
    child.copy_tree(driver.cell)
    for row in range(ROWS):
        top.insert(db.CellInstArray(child.cell_index(), placement(row, pitch, left, driver.width)))
    right = round(left + driver.width, 4)
    # the column's boundary over the drivers' own; its outline runs from the array's origin
    canvas.rect("boundary", left, 0, right, ROWS * pitch)
    block.width, block.height = right, round(ROWS * pitch, 4)
    check_reach(top)

    # the ports 0.1 um inside the edges, as array8x8's, on the metals of the drivers' own
    edge = 0.1
    for row in range(ROWS):
        block.port(lines[row], "met3", left + edge, row_y[row])
        y = (row + 1) * pitch - in_y if row % 2 else row * pitch + in_y
        block.port(inputs[row], "met1", right - edge, y)
    vdd, vss = _port(driver, "VDD"), _port(driver, "VSS")
    block.port("VDD", "met1", right - vdd.x, vdd.y, use="power")
    block.port("VSS", "met1", right - vss.x, vss.y, use="ground")
    for row in range(ROWS):
        nets = {"IN": inputs[row], "WL": lines[row], "VDD": "VDD", "VSS": "VSS"}
        block.twin.place(f"row{row}_driver", driver.twin, [nets[port] for port in driver.twin.ports])
    block.facts = {"left": left, "pitch": pitch, "row_y": row_y}
    return block
