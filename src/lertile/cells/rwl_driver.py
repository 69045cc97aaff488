"""A row's word-line driver, two inverters in series drawn at the row's pitch: the read word-line driver here, and
from the same generator the write word-line driver of wl_driver.py."""

from ..block import new_block
from ..device import CONTACT, TAP_HEIGHT, DiffRow, finger_items, tap_column, wire_node
from ..draw import mcon_met1, poly_contact, via1_pads, via2_pads
from ..primitives.arrayer import check_reach
from ..primitives.series_stack import fingered_size
from ..tech import rule, snap, snap_up

PORTS = ["IN", "RWL", "VDD", "VSS"]
ROLES = ("driver_input_n", "driver_input_p", "driver_output_n", "driver_output_p")
# the devices' names in the twin, one for each of the four roles in their order
STAGES = ("input_n", "input_p", "output_n", "output_p")

HALF = CONTACT / 2
CAP = rule("poly.8")
POLY = rule("poly.1a")
POLY_SPACE = rule("poly.2")
POLY_TO_DIFF = rule("poly.4")
PAD_NARROW = CONTACT + 2 * rule("licon.8")
MET1_LINE = rule("ct.1") + 2 * rule("m1.4")
VIA_PAD = rule("via.1a") / 2 + rule("via.4a")
DIFF_SPACE = rule("difftap.3")
IMPLANT = rule("nsd.enclosure")
IMPLANT_SPACE = rule("nsd.1")
# a gate contact beside a strip's end, from the diffusion's end to the licon's centre
CONTACT_BESIDE = {"nfet": rule("licon.14") + HALF, "pfet": rule("licon.9") + HALF}
CONTACT_TO_TAP = rule("licon.14")
JUMPER = rule("via2.1a") + 2 * rule("via2.4")


def gate_bar(canvas, row, top, x_contact, y_contact):
    """The poly bar under a strip's gates, reaching a contact beside the strip at y_contact."""
    w = row.gates[0].w
    bar_high = snap(top - w - POLY_TO_DIFF)
    bar_low = snap(bar_high - POLY)
    row.draw(canvas, extend={gate.name: (snap(top - w - bar_low), CAP) for gate in row.gates})
    left = min(row.gate_x[0][0], x_contact - POLY / 2)
    right = max(row.gate_x[-1][1], x_contact + POLY / 2)
    canvas.rect("poly", left, bar_low, right, bar_high)
    # the riser is as wide as the pad, which would otherwise leave a notch over the bar
    canvas.rect("poly", x_contact - PAD_NARROW / 2, min(bar_low, y_contact), x_contact + PAD_NARROW / 2,
                max(bar_high, y_contact))
    poly_contact(canvas, x_contact, y_contact, along="v", li_along="v")
    mcon_met1(canvas, x_contact, y_contact, along="h")


def row_driver(sizes, cell, name, line, line_fact, roles):
    """One driver at the height of cell's row, reading its rails from cell's facts: its output line is the net
    line, a met3 line at the height cell.facts[line_fact] that reaches the right edge, and roles name the sizes
    of the input nFET, input pFET, output nFET and output pFET in sizes."""
    if len(roles) != len(STAGES):
        raise ValueError(f"{name}: roles takes {len(STAGES)} names, for {', '.join(STAGES)}")
    sizes_of = {role: fingered_size(sizes, role, name) for role in roles}
    role_of = dict(zip(STAGES, roles))
    facts = cell.facts
    height = cell.height
    rail, vdd_y, vss_y, line_width = facts["vdd_rail"], facts["vdd_y"], facts["vss_y"], facts["met1_line"]
    line_y, met3_line = facts[line_fact], facts["met3_line"]
    block = new_block(name, ["IN", line, "VDD", "VSS"])
    canvas = block.canvas

    # every strip ends under the row's top edge, its poly poly.2 clear of the copy mirrored above,
    # and its bar above the bottom edge by as much
    top = snap(height - POLY_SPACE / 2 - CAP)
    widest = snap(top - POLY_SPACE / 2 - POLY - POLY_TO_DIFF)
    for role, (w, _, _) in sizes_of.items():
        if w > widest + 1e-9:
            raise ValueError(f"{name}: {role} fingers of {w} um do not fit a {height} um row, which takes "
                             f"{widest:.3f} um; use more and narrower fingers")

    # INB runs between the VDD rail and the VSS line, IN and the output above the VSS line
    low_track = snap((rail + vss_y - line_width / 2) / 2)
    if low_track - MET1_LINE / 2 < rail + rule("m1.2") - 1e-9:
        raise ValueError(f"{name}: no met1 track between the VDD rail and the VSS line")
    high_track = snap_up(vss_y + line_width / 2 + rule("m1.2") + VIA_PAD)

    # n and p strips side by side along the row, so that a finger can be as wide as the row allows,
    # with a gate contact beside each strip and the taps between them
    first_tap = IMPLANT
    input_n = DiffRow("nfet", finger_items("input_n", *sizes_of[role_of["input_n"]], "IN", "INB", "VSS"),
                      snap(first_tap + TAP_HEIGHT + DIFF_SPACE), top, "top")
    input_n_gate = snap(input_n.x_right + CONTACT_BESIDE["nfet"])
    left_well_tap = snap(max(input_n_gate + HALF + CONTACT_TO_TAP,
                             input_n.x_right + rule("difftap.9") + rule("difftap.10")))
    input_p = DiffRow("pfet", finger_items("input_p", *sizes_of[role_of["input_p"]], "IN", "INB", "VDD"),
                      snap(left_well_tap + TAP_HEIGHT + DIFF_SPACE), top, "top")
    input_p_gate = snap(input_p.x_right + CONTACT_BESIDE["pfet"])
    output_p_gate = snap(input_p_gate + PAD_NARROW + POLY_SPACE)
    output_p = DiffRow("pfet", finger_items("output_p", *sizes_of[role_of["output_p"]], "INB", line, "VDD"),
                       snap(output_p_gate + CONTACT_BESIDE["pfet"]), top, "top")
    right_well_tap = snap(output_p.x_right + DIFF_SPACE)
    output_n_gate = snap(right_well_tap + TAP_HEIGHT + CONTACT_TO_TAP + HALF)
    output_n = DiffRow("nfet", finger_items("output_n", *sizes_of[role_of["output_n"]], "INB", line, "VSS"),
                       snap(max(output_n_gate + CONTACT_BESIDE["nfet"],
                                right_well_tap + TAP_HEIGHT + rule("difftap.10") + rule("difftap.9"))), top, "top")
    last_tap = snap(output_n.x_right + DIFF_SPACE)
    # the implants end nsd.1 short of the right edge, clear of whatever implant the core's tap column has there
    width = snap(last_tap + TAP_HEIGHT + IMPLANT + IMPLANT_SPACE)
    block.outline(width, height)

    for row, x, y in ((input_n, input_n_gate, high_track), (input_p, input_p_gate, high_track),
                      (output_p, output_p_gate, low_track), (output_n, output_n_gate, low_track)):
        gate_bar(canvas, row, top, x, y)

    # taps, the n+ ones down to the VDD rail and the p+ ones onto the VSS line
    tap_low = snap_up(max(DIFF_SPACE / 2, rule("difftap.10")))
    for kind, left in (("p", first_tap), ("n", left_well_tap), ("n", right_well_tap), ("p", last_tap)):
        x = snap(left + TAP_HEIGHT / 2)
        ys = tap_column(canvas, kind, tap_low, top, x)
        if kind == "n":
            canvas.rect("li", x - HALF, 0, x + HALF, ys[0])
            canvas.centred("mcon", x, vdd_y, rule("ct.1"), rule("ct.1"))
        else:
            canvas.centred("mcon", x, vss_y, rule("ct.1"), rule("ct.1"))

    # sources onto the rails, drains onto their tracks
    tracks = {"INB": [], line: []}
    for row, drain_track in ((input_n, low_track), (input_p, low_track), (output_p, high_track),
                             (output_n, high_track)):
        for index, node in enumerate(row.nodes):
            if node.net == "VDD":
                wire_node(canvas, row, index, vdd_y, down_to=0)
            elif node.net == "VSS":
                wire_node(canvas, row, index, vss_y)
            else:
                tracks[node.net].append(wire_node(canvas, row, index, drain_track))

    # met1: rails, the INB track to the output gates, IN from the left edge, the output to the via stack
    reach = HALF + rule("m1.5")
    canvas.rect("met1", 0, 0, width, rail)
    canvas.rect("met1", 0, vss_y - line_width / 2, width, vss_y + line_width / 2)
    canvas.rect("met1", min(tracks["INB"]) - reach, low_track - MET1_LINE / 2, output_n_gate + MET1_LINE / 2,
                low_track + MET1_LINE / 2)
    canvas.rect("met1", 0, high_track - MET1_LINE / 2, input_p_gate + MET1_LINE / 2, high_track + MET1_LINE / 2)
    # the via stack keeps its met2 m2.2 inside the right edge, whatever met2 the core's tap column has there
    x_via = snap(width - rule("m2.2") - rule("via.1a") / 2 - rule("via.5a"))
    canvas.rect("met1", min(tracks[line]) - reach, high_track - MET1_LINE / 2, x_via, high_track + MET1_LINE / 2)
    via1_pads(canvas, x_via, high_track, along="h")
    jumper_end = rule("via.1a") / 2 + rule("m2.4")
    canvas.rect("met2", x_via - JUMPER / 2, line_y, x_via + JUMPER / 2, high_track + jumper_end)
    via2_pads(canvas, x_via, line_y)
    # long enough for m3.6 in the lone cell, where no core line continues it
    met3_start = min(x_via, snap(width - snap_up(rule("m3.6") / met3_line)))
    canvas.rect("met3", met3_start, line_y - met3_line / 2, width, line_y + met3_line / 2)

    # wells and implants, each implant a column the row's height so that it merges with the mirrored rows
    canvas.rect("nwell", left_well_tap - rule("difftap.10"), 0, right_well_tap + TAP_HEIGHT + rule("difftap.10"),
                height)
    first_boundary = (first_tap + TAP_HEIGHT + input_n.x_left) / 2
    well_boundary = (left_well_tap + TAP_HEIGHT + input_p.x_left) / 2
    last_boundary = (output_n.x_right + last_tap) / 2
    implants = [
        ("psdm", 0, first_boundary),
        ("nsdm", first_boundary, well_boundary),
        ("psdm", well_boundary, input_p.x_right + IMPLANT),
        ("psdm", output_p.x_left - IMPLANT, (output_p.x_right + right_well_tap) / 2),
        ("nsdm", (output_p.x_right + right_well_tap) / 2, last_boundary),
        ("psdm", last_boundary, last_tap + TAP_HEIGHT + IMPLANT),
    ]
    for layer, x1, x2 in implants:
        canvas.rect(layer, snap(x1), 0, snap(x2), height)

    block.port("IN", "met1", MET1_LINE / 2, high_track)
    block.port(line, "met3", width - met3_line / 2, line_y)
    block.port("VDD", "met1", width / 2, rail / 2, use="power")
    block.port("VSS", "met1", width / 2, vss_y, use="ground")
    for row in (input_n, input_p, output_n, output_p):
        row.add_to(block.twin)
    check_reach(block.cell)
    block.facts = {"in_y": high_track, "line_y": line_y}
    return block


def rwl_driver(sizes, cell, name="rwl_driver"):
    """The read word-line driver, its line RWL at the height of the cell's RWL line, sized by ROLES."""
    return row_driver(sizes, cell, name, "RWL", "rwl_y", ROLES)
