"""The 8x8 macro: the core with a read word-line driver beside each row and a precharge over each column."""

import klayout.db as db

from ..block import new_block
from ..primitives.arrayer import _units, check_reach
from ..tech import DBU, LAYERS

ROWS = 8
COLUMNS = 8


def _port(block, name):
    return next(port for port in block.ports if port.name == name)


def _outline(core, part):
    """The width and height of one of the core's parts, from its boundary shape."""
    layout = core.cell.layout()
    box = layout.cell(core.facts[part]).bbox_per_layer(layout.layer(*LAYERS["boundary"]))
    return box.width() * DBU, box.height() * DBU


def array8x8(core, driver, charge, name="array8x8"):
    """core8x8 with the drivers on its left and the precharge row on its top; driver and charge are drawn for
    the core's cell, at its row and column pitch."""
    column_width, pitch = _outline(core, "cell")
    tap_width = _outline(core, "tap")[0]
    if abs(driver.height - pitch) > 1e-6:
        raise ValueError(f"{driver.name} is {driver.height} um high and the core's rows {pitch:g} um")
    if abs(charge.width - column_width) > 1e-6:
        raise ValueError(f"{charge.name} is {charge.width} um wide and the core's columns {column_width:g} um")
    wl = [f"WL{row}" for row in range(ROWS)]
    rwl = [f"RWL{row}" for row in range(ROWS)]
    lines = [f"RWL_LINE{row}" for row in range(ROWS)]
    bits = [f"{net}{column}" for net in ("BL", "BLB", "RBL") for column in range(COLUMNS)]
    block = new_block(name, wl + rwl + bits + ["PRE_N", "VDD", "VSS"])
    canvas, top = block.canvas, block.cell
    layout = canvas.layout
    children = {}
    for part in (core, driver, charge):
        child = layout.create_cell(part.name)
        child.copy_tree(part.cell)
        children[part.name] = child.cell_index()

    # drivers in a column on the left, mirrored in y with their rows
    x0 = driver.width
    for row in range(ROWS):
        if row % 2:
            trans = db.Trans(db.Trans.M0, 0, _units((row + 1) * pitch))
        else:
            trans = db.Trans(0, _units(row * pitch))
        top.insert(db.CellInstArray(children[driver.name], trans))
    top.insert(db.CellInstArray(children[core.name], db.Trans(_units(x0), 0)))

    # precharge cells over the columns, mirrored in x with them
    y0 = core.height
    for column in range(COLUMNS):
        place = core.facts["places"][(0, column)]
        left = (place * db.Box(0, 0, _units(column_width), _units(pitch))).left * DBU
        if place.is_mirror():
            trans = db.Trans(db.Trans.M90, _units(x0 + left + column_width), _units(y0))
        else:
            trans = db.Trans(_units(x0 + left), _units(y0))
        top.insert(db.CellInstArray(children[charge.name], trans))

    # over each tap column the precharge row's well, n implant, rail and PRE_N line run on unbroken
    facts = charge.facts
    x = x0
    for slot in core.facts["order"]:
        if slot != "tap":
            x += column_width
            continue
        right = x + tap_width
        canvas.rect("nwell", x, y0, right, y0 + facts["well_top"])
        canvas.rect("nsdm", x, y0, right, y0 + facts["nsdm_top"])
        canvas.rect("met1", x, y0, right, y0 + facts["rail"])
        half = facts["met1_line"] / 2
        canvas.rect("met1", x, y0 + facts["pre_n_y"] - half, right, y0 + facts["pre_n_y"] + half)
        x = right
    width = x0 + core.width
    block.outline(round(width, 4), round(y0 + charge.height, 4))
    check_reach(top)

    # pins: word lines at the right edge, driver inputs at the left, bit lines at the bottom
    edge = 0.1
    for row in range(ROWS):
        block.port(wl[row], "met3", width - edge, _port(core, wl[row]).y)
        # the line's label at its far end from the driver, where an unselected line sags the most
        canvas.label("met3", lines[row], width - edge, _port(core, rwl[row]).y)
        input_y = (row + 1) * pitch - driver.facts["in_y"] if row % 2 else row * pitch + driver.facts["in_y"]
        block.port(rwl[row], "met1", edge, input_y)
    for net in bits:
        block.port(net, "met2", x0 + _port(core, net).x, edge)
    block.port("PRE_N", "met1", x0 + core.width / 2, y0 + facts["pre_n_y"])
    vdd, vss = _port(core, "VDD"), _port(core, "VSS")
    block.port("VDD", "met1", x0 + vdd.x, vdd.y, use="power")
    block.port("VSS", "met1", x0 + vss.x, vss.y, use="ground")

    twin = block.twin
    twin.place("core", core.twin, [lines[int(net[3:])] if net.startswith("RWL") else net for net in core.twin.ports])
    for row in range(ROWS):
        nets = {"IN": rwl[row], "RWL": lines[row], "VDD": "VDD", "VSS": "VSS"}
        twin.place(f"row{row}_driver", driver.twin, [nets[port] for port in driver.twin.ports])
    for column in range(COLUMNS):
        nets = {"PRE_N": "PRE_N", "RBL": f"RBL{column}", "VDD": "VDD"}
        twin.place(f"column{column}_precharge", charge.twin, [nets[port] for port in charge.twin.ports])
    return block
