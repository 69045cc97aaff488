"""The tap of the bitcell row: n+ tap in the n-well band on VDD and p+ tap on VSS, with the lines the row carries."""

from ..block import new_block
from ..device import TAP_HEIGHT, tap_strip
from ..tech import rule, snap

PORTS = ["VDD", "VSS"]


def bitcell_tap(cell, name="bitcell_tap"):
    """A tap the height of the row cell, reading its rails, well band and word lines from the cell's facts."""
    facts = cell.facts
    height = cell.height
    well_top, vss_y, rail, vdd_y = facts["well_top"], facts["vss_y"], facts["vdd_rail"], facts["vdd_y"]
    block = new_block(name, PORTS)
    canvas = block.canvas
    margin = rule("difftap.10")
    tap_length = rule("licon.1") + 2 * rule("licon.7")
    width = snap(2 * margin + tap_length)
    block.outline(width, height)
    block.row = True
    half_contact = rule("licon.1") / 2
    implant = rule("nsd.enclosure")
    x1, x2 = margin, width - margin

    # n+ tap in the well band, down to the VDD rail
    y_ntap = snap(well_top - rule("difftap.10") - TAP_HEIGHT / 2)
    if y_ntap - TAP_HEIGHT / 2 < rule("difftap.10") - 1e-9:
        raise ValueError(f"{name}: the well band under {well_top} um has no room for an n+ tap")
    for x in tap_strip(canvas, "n", x1, x2, y_ntap):
        canvas.rect("li", x - half_contact, 0, x + half_contact, y_ntap)
        canvas.centred("mcon", x, vdd_y, rule("ct.1"), rule("ct.1"))

    # p+ tap joined to the VSS line, its implant nsd.1 clear of the cell's p+ band at the side edges
    y_ptap = snap(max(vss_y, well_top + rule("nsd.1") + implant + TAP_HEIGHT / 2))
    for x in tap_strip(canvas, "p", x1, x2, y_ptap):
        canvas.rect("li", x - half_contact, vss_y - half_contact, x + half_contact, y_ptap)
        canvas.centred("mcon", x, vss_y, rule("ct.1"), rule("ct.1"))

    line = facts["met1_line"]
    canvas.rect("met1", 0, 0, width, rail)
    canvas.rect("met1", 0, vss_y - line / 2, width, vss_y + line / 2)
    for y in (facts["wl_y"], facts["rwl_y"]):
        canvas.rect("met3", 0, y - facts["met3_line"] / 2, width, y + facts["met3_line"] / 2)

    # VDD strap on the left and VSS strap on the right, which join the rails of every row in an array.
    # The VDD via sits m2.5 over the edge, which keeps it via.2 from its copy in the row below.
    via = rule("via.1a")
    strap = via + 2 * rule("m2.4")
    pitch = strap + rule("m2.2")
    for x, y in ((snap(width / 2 - pitch / 2), snap(rule("m2.5") + via / 2)),
                 (snap(width / 2 + pitch / 2), vss_y)):
        canvas.centred("via1", x, y, via, via)
        canvas.centred("met1", x, y, via + 2 * rule("via.5a"), via + 2 * rule("via.4a"))
        canvas.rect("met2", x - strap / 2, 0, x + strap / 2, height)
    canvas.rect("nwell", 0, 0, width, well_top)
    # n+ implant up to the p+ tap's, so that no corner at a side edge has the implants crossed
    p_low = snap(y_ptap - TAP_HEIGHT / 2 - implant)
    p_top = snap(y_ptap + TAP_HEIGHT / 2 + implant)
    canvas.rect("nsdm", 0, 0, width, p_low)
    canvas.rect("psdm", 0, p_low, width, p_top)
    canvas.rect("nsdm", 0, p_top, width, height)
    block.port("VSS", "met1", width / 2, vss_y, use="ground")
    block.port("VDD", "met1", width / 2, rail / 2, use="power")
    block.facts = {"p_tap": (x1, y_ptap - TAP_HEIGHT / 2, x2, y_ptap + TAP_HEIGHT / 2),
                   "n_tap": (x1, y_ntap - TAP_HEIGHT / 2, x2, y_ntap + TAP_HEIGHT / 2)}
    return block
