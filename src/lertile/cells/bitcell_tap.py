"""The tap of the bitcell row: n+ tap in the n-well and p+ tap in the substrate, with the rails."""

from ..block import new_block
from ..device import TAP_HEIGHT, tap_strip
from ..tech import rule, snap

PORTS = ["VDD", "VSS"]


def bitcell_tap(height, y_well, rail, name="bitcell_tap"):
    block = new_block(name, PORTS)
    canvas = block.canvas
    margin = rule("difftap.10")
    tap_length = rule("licon.1") + 2 * rule("licon.7")
    width = snap(2 * margin + tap_length)
    block.outline(width, height)
    block.row = True
    half_contact = rule("licon.1") / 2
    implant = rule("nsd.enclosure")

    # the p+ tap straddles the bottom edge and coincides with the copy of the row below
    x1, x2 = margin, width - margin
    for x in tap_strip(canvas, "p", x1, x2, 0):
        canvas.centred("mcon", x, 0, rule("ct.1"), rule("ct.1"))

    # the n+ tap stays inside the cell so that the well encloses it without the row above
    y_ntap = snap(height - rule("difftap.10") - TAP_HEIGHT / 2)
    if y_ntap - TAP_HEIGHT / 2 - rule("difftap.10") < y_well - 1e-9:
        raise ValueError(f"{name}: no room for the n+ tap above the well edge at {y_well}")
    for x in tap_strip(canvas, "n", x1, x2, y_ntap):
        canvas.rect("li", x - half_contact, y_ntap, x + half_contact, height + half_contact)
        canvas.centred("mcon", x, height, rule("ct.1"), rule("ct.1"))

    canvas.rect("met1", 0, -rail / 2, width, rail / 2)
    canvas.rect("met1", 0, height - rail / 2, width, height + rail / 2)
    canvas.rect("nwell", 0, y_well, width, height)
    # implants match the bitcell's on both sides, so only the p+ tap has psdm
    p_implant = TAP_HEIGHT / 2 + implant
    canvas.rect("psdm", 0, -p_implant, width, p_implant)
    canvas.rect("nsdm", 0, p_implant, width, height)
    block.port("VSS", "met1", width / 2, 0, use="ground")
    block.port("VDD", "met1", width / 2, height, use="power")
    block.facts = {"p_tap": (x1, -TAP_HEIGHT / 2, x2, TAP_HEIGHT / 2),
                   "n_tap": (x1, y_ntap - TAP_HEIGHT / 2, x2, y_ntap + TAP_HEIGHT / 2)}
    return block
