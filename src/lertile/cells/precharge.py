"""The precharge of one read bit line, a pFET from VDD to RBL, drawn at the column's pitch."""

from ..block import new_block
from ..device import CONTACT, TAP_HEIGHT, DiffRow, finger_items, tap_column, wire_node
from ..draw import mcon_met1, poly_contact, via1_pads
from ..primitives.arrayer import check_reach
from ..primitives.series_stack import fingered_size
from ..tech import rule, snap, snap_up

PORTS = ["PRE_N", "RBL", "VDD"]
ROLE = "precharge"

HALF = CONTACT / 2
CAP = rule("poly.8")
POLY = rule("poly.1a")
POLY_TO_DIFF = rule("poly.4")
MET1_LINE = rule("ct.1") + 2 * rule("m1.4")
VIA_PAD = rule("via.1a") / 2 + rule("via.4a")
IMPLANT = rule("nsd.enclosure")
WELL = rule("difftap.10")
NPC_HALF = HALF + rule("licon.15")


def precharge(sizes, cell, name="precharge"):
    """One pFET the width of cell's column, its RBL line over the cell's."""
    w, l, fingers = fingered_size(sizes, ROLE, name)
    width = cell.width
    x_rbl = next(port.x for port in cell.ports if port.name == "RBL")
    block = new_block(name, PORTS)
    canvas = block.canvas

    # the core's poly ends poly.2 / 2 under the edge and its li reaches it, so the strip stands
    # as far over the edge and its li li.3 clear
    bottom = snap(max(rule("poly.2") / 2 + CAP, rule("li.3") + rule("li.5") - rule("licon.5a")))
    top = snap(bottom + w)
    # the n+ tap is centred on the left edge, drawn whole and shared with the neighbour mirrored about it,
    # so that the strip has room for another finger
    tap_right = snap(TAP_HEIGHT / 2)
    row = DiffRow("pfet", finger_items("precharge", w, l, fingers, "PRE_N", "RBL", "VDD"),
                  snap(tap_right + rule("difftap.3")), top, "top")
    if row.x_right > width - rule("difftap.3") / 2 + 1e-9:
        raise ValueError(f"{name}: {fingers} fingers of {w} um need {row.x_right - row.x_left:.3f} um of a "
                         f"{width} um column beside the tap; use fewer and wider fingers")
    outside = snap(tap_right + WELL)

    # gates joined by a bar over the strip, contacted in its middle
    bar_low = snap(top + POLY_TO_DIFF)
    bar_high = snap(bar_low + POLY)
    row.draw(canvas, extend={gate.name: (CAP, snap(bar_high - top)) for gate in row.gates})
    canvas.rect("poly", row.gate_x[0][0], bar_low, row.gate_x[-1][1], bar_high)
    x_gate = snap((row.gate_x[0][0] + row.gate_x[-1][1]) / 2)
    y_gate = snap(top + rule("licon.9") + HALF)
    poly_contact(canvas, x_gate, y_gate, along="h", li_along="h")
    mcon_met1(canvas, x_gate, y_gate, along="h")
    canvas.rect("met1", 0, y_gate - MET1_LINE / 2, width, y_gate + MET1_LINE / 2)

    # sources and tap onto the VDD rail, which merges with the core's along the bottom edge
    y_vdd = snap(bottom + rule("licon.5a") - rule("li.5") + HALF)
    rail = snap(y_vdd + HALF + rule("m1.4"))
    canvas.rect("met1", -(HALF + rule("m1.5")), 0, width, rail)
    tap_top = snap(max(top, bottom + TAP_HEIGHT))
    ys = tap_column(canvas, "n", bottom, tap_top, 0)
    canvas.rect("li", -HALF, y_vdd - HALF, HALF, ys[0])
    canvas.centred("mcon", 0, y_vdd, rule("ct.1"), rule("ct.1"))

    # drains over to the RBL line, which comes up on met2 from the edge
    y_rbl = snap_up(rail + rule("m1.2") + VIA_PAD)
    drains = []
    for index, node in enumerate(row.nodes):
        if node.net == "VDD":
            wire_node(canvas, row, index, y_vdd)
        else:
            drains.append(wire_node(canvas, row, index, y_rbl))
    reach = HALF + rule("m1.5")
    canvas.rect("met1", min(drains + [x_rbl]) - reach, y_rbl - MET1_LINE / 2, max(drains + [x_rbl]) + reach,
                y_rbl + MET1_LINE / 2)
    via1_pads(canvas, x_rbl, y_rbl, along="h")
    canvas.rect("met2", x_rbl - rule("m2.1") / 2, 0, x_rbl + rule("m2.1") / 2, y_rbl)

    # well and implants; the contact over the strip keeps licon.9 from the psdm
    well_top = snap(max(top, tap_top) + WELL)
    canvas.rect("nwell", -outside, 0, width, well_top)
    boundary = snap((tap_right + row.x_left) / 2)
    canvas.rect("nsdm", -boundary, 0, boundary, tap_top + IMPLANT)
    canvas.rect("psdm", boundary, 0, width, top + IMPLANT)
    height = snap(y_gate + NPC_HALF)
    block.outline(width, height)

    block.port("PRE_N", "met1", width / 2, y_gate)
    block.port("RBL", "met2", x_rbl, y_rbl / 2)
    block.port("VDD", "met1", width / 2, rail / 2, use="power")
    row.add_to(block.twin)
    check_reach(block.cell)
    block.facts = {"rail": rail, "pre_n_y": y_gate, "well_top": well_top, "nsdm_top": snap(tap_top + IMPLANT),
                   "met1_line": MET1_LINE}
    return block
