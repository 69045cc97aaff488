"""The 9T read-decoupled bitcell, a tapless row cell.

The n devices stand in columns along the bit lines, with the bit-line contacts on the top edge,
and the stacked pull-ups lie in two strips along the bottom edge in an n-well band.
"""

from ..block import new_block
from ..device import CONTACT, Column, DiffRow, Gate, Node
from ..primitives.series_stack import stack_items
from ..draw import mcon_met1, poly_contact, via1_pads, via2_pads
from ..tech import rule, snap, snap_up

PORTS = ["BL", "BLB", "RBL", "WL", "RWL", "Q", "QB", "VDD", "VSS"]
ORDER = ["pu_q_top", "pu_q_bottom", "pd_q", "pu_qb_top", "pu_qb_bottom", "pd_qb",
         "access_q", "access_qb", "read"]
ROLES = ("access", "pull_down", "pull_up", "read")

HALF = CONTACT / 2
CAP = rule("poly.8")
POLY = rule("poly.1a")
POLY_SPACE = rule("poly.2")
POLY_TO_DIFF = rule("poly.4")
# a gate's end cap facing the same end cap of the neighbour mirrored about the cell's edge
EDGE_CAP = CAP + POLY_SPACE / 2
LI_PAD = CONTACT + 2 * rule("li.5")
MET1_LINE = rule("ct.1") + 2 * rule("m1.4")
MET3_LINE = rule("via2.1a") + 2 * rule("m3.4")
# a poly pad is 0.27 across its licon's narrow sides
PAD_NARROW = CONTACT + 2 * rule("licon.8")
NPC_HALF = HALF + rule("licon.15")
STRIP_MARGIN = rule("difftap.3") / 2
# an end node's contact centre lies this far in from the strip's end
END_CENTRE = rule("licon.5c") + HALF
# a column's VSS contact and the storage node's li, flush with the column's inner side, pass side by side
COLUMN_FLOOR = rule("licon.5a") + CONTACT + rule("li.3") + CONTACT
# the word-line contact's depth under the top edge, where its poly keeps poly.2 and its li li.3
# from the copies in the row mirrored above
WL_DROP = snap_up(max(POLY_SPACE / 2 + PAD_NARROW / 2, rule("li.3") / 2 + LI_PAD / 2))
# a met2 jumper as wide as the via2 pad it ends in, so that no notch is left beside the pads
JUMPER = rule("via2.1a") + 2 * rule("via2.4")


def _size(sizes, role):
    try:
        w, l = float(sizes[role]["w"]), float(sizes[role]["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"bitcell9t sizes: {role} needs numbers w and l ({error})") from error
    return snap(w), snap(l)


def _single(items):
    """Items whose nodes take one contact each, as the cell's wiring expects."""
    for item in items:
        if isinstance(item, Node):
            item.contacts = 1
    return items


def _strips(pull_up):
    wp, lp = pull_up
    strip_qb = _single(stack_items(["Q", "Q"], wp, lp, "QB", "VDD", ["pu_qb_bottom", "pu_qb_top"], ["xqb"],
                                   drain_end="right"))
    strip_q = _single(stack_items(["QB", "QB"], wp, lp, "Q", "VDD", ["pu_q_bottom", "pu_q_top"], ["xq"]))
    return strip_qb, strip_q


def _columns(access, pull_down, read, strip_length, n_bottom):
    """The three n columns, their tops at the height that n_bottom leaves for them."""
    wa, la = access
    wn, ln = pull_down
    wr, lr = read
    wide = max(wa, wn)
    if wide < COLUMN_FLOOR - 1e-9:
        raise ValueError(f"bitcell9t: the wider of access and pull-down is {wide} um; this drawing needs "
                         f"{COLUMN_FLOOR:.2f} um for a column's VSS contact beside the storage node's li")
    # the Q line comes down between the columns and clears the QB line's end cap
    gap = snap(max(POLY_TO_DIFF + POLY + POLY_SPACE + CAP, 2 * rule("licon.14") + CONTACT))
    # the QB end of the left strip keeps li.3 from the Q li that runs down the q column's left side
    qb_right = snap_up(max(EDGE_CAP + wide, STRIP_MARGIN + strip_length - END_CENTRE + HALF + rule("li.3") - gap))
    q_left = snap(qb_right + gap)
    read_left = snap(q_left + wide + 2 * POLY_TO_DIFF + POLY)

    # the word-line pad hangs under the mirrored copy's and must keep poly.2 from the pd lines
    node_length = snap_up(WL_DROP + PAD_NARROW / 2 + POLY_SPACE - (rule("licon.11") + HALF) - la)

    def q_items(bit, node, access_name, down_name, gate):
        return _single([
            Node(bit, edge=True), Gate(access_name, "WL", wa, la, drain_right=False),
            Node(node, length=node_length), Gate(down_name, gate, wn, ln, drain_right=False),
            Node("VSS", at="low" if node == "QB" else "high"),
        ])

    probe = Column("nfet", q_items("BL", "Q", "access_q", "pd_q", "QB"), 0, 0)
    # the read port is a one-device stack whose gate lines up with pd_q, so that one QB line crosses both
    reach = probe.row.gate_x[1][0]
    port = _single(stack_items(["QB"], wr, lr, "RBL", "RWL", ["read"], [], drain_edge=True, drain_length=reach))
    port[-1].at = "high"
    read_probe = Column("nfet", port, 0, 0)
    height = snap(n_bottom + max(probe.row.x_right, read_probe.row.x_right))
    qb = Column("nfet", q_items("BLB", "QB", "access_qb", "pd_qb", "Q"), qb_right, height, "right")
    q = Column("nfet", q_items("BL", "Q", "access_q", "pd_q", "QB"), q_left, height, "left")
    read_column = Column("nfet", port, read_left, height, "left")
    return qb, q, read_column, height


def bitcell9t(sizes, name="bitcell9t"):
    access, pull_down, pull_up, read = (_size(sizes, role) for role in ROLES)
    wp, lp = pull_up
    block = new_block(name, PORTS)
    canvas = block.canvas

    # p strips along the bottom edge, in an n-well band that reaches both sides
    p_bottom = EDGE_CAP
    p_top = snap(p_bottom + wp)
    well_top = snap(max(p_top + rule("difftap.8"), rule("nwell.1")))
    bar_low = snap(p_top + POLY_TO_DIFF)
    bar_high = snap(bar_low + POLY)
    # both poly contacts sit licon.9 over the strips, which puts them licon.14 under the columns
    contact_floor = snap_up(p_top + rule("licon.9") + HALF)
    n_bottom = snap_up(max(well_top + rule("difftap.9"), contact_floor + HALF + rule("licon.14")))
    items_qb, items_q = _strips(pull_up)
    strip_length = DiffRow("pfet", items_qb, 0, 0).x_right
    qb, q, read_column, height = _columns(access, pull_down, read, strip_length, n_bottom)

    qb_right = qb.side
    q_left = q.side
    q_right = max(q.gate_x(0)[1], q.gate_x(1)[1])
    read_left = read_column.side
    read_right = read_column.gate_x(0)[1]
    q_line_high = qb.gate_y(1)[1]
    qb_line_high = q.gate_y(1)[1]
    q_down = (snap(qb_right + POLY_TO_DIFF), snap(qb_right + POLY_TO_DIFF + POLY))
    qb_down = (snap(q_right + POLY_TO_DIFF), snap(q_right + POLY_TO_DIFF + POLY))
    qb_li = (snap(qb_right - CONTACT), qb_right)
    q_li = (q_left, snap(q_left + CONTACT))

    # the strips' storage-node ends sit under the li that come down the columns, where there is room
    strip_qb = DiffRow("pfet", items_qb, snap(max(STRIP_MARGIN, qb_li[0] + HALF + END_CENTRE - strip_length)),
                       p_bottom)
    strip_q = DiffRow("pfet", items_q, snap(max(strip_qb.x_right + rule("difftap.3"), q_li[0] + HALF - END_CENTRE)),
                      p_bottom)
    width = snap(max(read_right + EDGE_CAP, strip_q.x_right + STRIP_MARGIN))
    block.outline(width, height)
    block.row = True

    # p strips, their gates joined by bars to the lines that come down from the columns
    up = bar_high - p_top
    strip_qb.draw(canvas, extend={gate.name: (CAP, up) for gate in strip_qb.gates})
    strip_q.draw(canvas, extend={gate.name: (CAP, up) for gate in strip_q.gates})
    canvas.rect("poly", strip_qb.gate_x[0][0], bar_low, max(q_down[1], strip_qb.gate_x[1][1]), bar_high)
    canvas.rect("poly", min(qb_down[0], strip_q.gate_x[0][0]), bar_low,
                max(qb_down[1], strip_q.gate_x[1][1]), bar_high)

    # n columns, the WL line joining the access gates across the gap
    gap = q_left - qb_right
    qb.draw(canvas, extend={"access_qb": (CAP, gap), "pd_qb": (CAP, q_down[1] - qb_right)},
            li_along={2: "along"})
    # pd_q and the read gate each reach only the line coming down between them, which joins them
    q.draw(canvas, extend={"access_q": (gap, CAP), "pd_q": (CAP, qb_down[1] - q.gate_x(1)[1])},
           li_along={2: "along"})
    read_column.draw(canvas, extend={"read": (read_left - qb_down[0], CAP)}, li_along={1: "along"})
    canvas.rect("poly", q_down[0], bar_low, q_down[1], q_line_high)
    canvas.rect("poly", qb_down[0], bar_low, qb_down[1], max(qb_line_high, read_column.gate_y(0)[1]))

    # word-line contact in the gap, under the copy mirrored above
    x_wl = snap((qb_right + q_left) / 2)
    y_wl = snap(height - WL_DROP)
    poly_contact(canvas, x_wl, y_wl, along="h", li_along="v", npc=False)
    canvas.rect("npc", x_wl - NPC_HALF, y_wl - NPC_HALF, x_wl + NPC_HALF, height)
    mcon_met1(canvas, x_wl, y_wl)
    via1_pads(canvas, x_wl, y_wl)

    # Q and QB poly contacts, QB's kept li.3 from the q column's VSS li
    x_q, y_q = x_wl, contact_floor
    x_qb = snap_up(q_right - rule("licon.5a") + rule("li.3") + HALF)
    y_qb = contact_floor
    poly_contact(canvas, x_q, y_q, along="h", li_along="v")
    canvas.rect("poly", q_down[0], y_q - PAD_NARROW / 2, x_q, y_q + PAD_NARROW / 2)
    poly_contact(canvas, x_qb, y_qb, along="v", li_along="v")
    canvas.rect("poly", qb_down[0], y_qb - PAD_NARROW / 2, x_qb, y_qb + PAD_NARROW / 2)

    # bit-line contacts on the top edge, up to met2
    bit_lines = {}
    for net, column in (("BLB", qb), ("BL", q), ("RBL", read_column)):
        x, y = column.contact_centres(0)[0]
        mcon_met1(canvas, x, y, along="h")
        via1_pads(canvas, x, y, along="h")
        canvas.rect("met2", x - rule("m2.1") / 2, 0, x + rule("m2.1") / 2, height)
        block.port(net, "met2", x, height / 2)
        bit_lines[net] = x

    # VSS contacts onto a met1 line across the cell
    y_vss = qb.contact_centres(2)[0][1]
    for column in (qb, q):
        x, y = column.contact_centres(2)[0]
        canvas.centred("mcon", x, y, rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, y_vss - MET1_LINE / 2, width, y_vss + MET1_LINE / 2)
    block.port("VSS", "met1", width / 2, y_vss, use="ground")

    # VDD contacts down to a rail along the bottom edge, which merges with the row's below,
    # each contact ct.2 clear of its copy in that row
    y_vdd = snap(rule("ct.2") / 2 + rule("ct.1") / 2)
    rail = snap(y_vdd + rule("ct.1") / 2 + rule("m1.4"))
    for strip in (strip_qb, strip_q):
        index = [node.net for node in strip.nodes].index("VDD")
        x, y = strip.contact_centres(index)[0]
        canvas.rect("li", x - HALF, 0, x + HALF, y)
        canvas.centred("mcon", x, y_vdd, rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, 0, width, rail)
    block.port("VDD", "met1", width / 2, rail / 2, use="power")

    # QB down the right of its column to its strip's end, then over on met1 to its poly contact
    qb_node_x, qb_node_y = qb.contact_centres(1)[0]
    qb_end_x, qb_end_y = strip_qb.contact_centres(2)[0]
    run_y = snap(y_q - LI_PAD / 2 - rule("li.3") - HALF)
    canvas.rect("li", qb_node_x - HALF, qb_node_y - HALF, qb_li[1], qb_node_y + HALF)
    canvas.rect("li", qb_li[0], run_y - HALF, qb_li[1], qb_node_y)
    canvas.rect("li", min(qb_li[0], qb_end_x - HALF), run_y - HALF, max(qb_li[1], qb_end_x + HALF), run_y + HALF)
    canvas.rect("li", qb_end_x - HALF, qb_end_y, qb_end_x + HALF, run_y)
    x_mid = snap((qb_li[0] + qb_li[1]) / 2)
    canvas.centred("mcon", x_mid, run_y, rule("ct.1"), rule("ct.1"))
    mcon_met1(canvas, x_qb, y_qb, along="v")
    reach = rule("ct.1") / 2 + rule("m1.5")
    canvas.rect("met1", x_mid - reach, run_y - MET1_LINE / 2, x_qb + MET1_LINE / 2, run_y + MET1_LINE / 2)
    canvas.rect("met1", x_qb - MET1_LINE / 2, run_y, x_qb + MET1_LINE / 2, y_qb)
    block.port("QB", "li", x_mid, (run_y + qb_node_y) / 2)

    # Q down the left of its column to its strip's end, with a branch to its poly contact
    q_node_x, q_node_y = q.contact_centres(1)[0]
    q_end_x, q_end_y = strip_q.contact_centres(0)[0]
    canvas.rect("li", q_li[0], q_node_y - HALF, q_node_x + HALF, q_node_y + HALF)
    canvas.rect("li", q_li[0], q_end_y, q_li[1], q_node_y)
    canvas.rect("li", x_q - HALF, y_q - HALF, q_li[1], y_q + HALF)
    canvas.rect("li", q_li[0], q_end_y - LI_PAD / 2, max(q_li[1], q_end_x + HALF), q_end_y + LI_PAD / 2)
    block.port("Q", "li", q_li[0] + HALF, (y_q + q_node_y) / 2)

    # RWL up the read column, over on met1, down a met2 jumper to its met3 line
    x_rwl, y_rwl = read_column.contact_centres(1)[0]
    via_pad = rule("via.1a") / 2 + rule("via.4a")
    y_stack = snap(y_vss + MET1_LINE / 2 + rule("m1.2") + via_pad)
    canvas.rect("li", x_rwl - HALF, y_rwl, x_rwl + HALF, y_stack + HALF)
    mcon_met1(canvas, x_rwl, y_stack, along="h")
    x_jumper = snap(bit_lines["RBL"] - rule("m2.1") / 2 - rule("m2.2") - JUMPER / 2)
    # met1 is held low here by the VSS line and met2 by the RBL line, so each pad takes its wide side the free way
    canvas.centred("via1", x_jumper, y_stack, rule("via.1a"), rule("via.1a"))
    canvas.rect("met1", x_jumper - rule("via.1a") / 2 - rule("via.5a"), y_stack - via_pad, x_rwl, y_stack + via_pad)
    jumper_end = rule("via.1a") / 2 + rule("m2.5")

    # met3 lines, WL a via pitch under its contact and RWL below it
    y_wl3 = snap(y_wl - rule("via.1a") / 2 - rule("via2.2") - rule("via2.1a") / 2)
    y_rwl3 = snap(y_wl3 - MET3_LINE - rule("m3.2"))
    for x, y_from, y_to, net in ((x_wl, y_wl, y_wl3, "WL"), (x_jumper, y_stack, y_rwl3, "RWL")):
        canvas.rect("met2", x - JUMPER / 2, min(y_from - jumper_end, y_to),
                    x + JUMPER / 2, max(y_from + jumper_end, y_to))
        via2_pads(canvas, x, y_to)
        canvas.rect("met3", 0, y_to - MET3_LINE / 2, width, y_to + MET3_LINE / 2)
        block.port(net, "met3", width / 2, y_to)

    # wells and implants, nsdm enclosing the shared contacts' diffusion past the top edge
    implant = rule("nsd.enclosure")
    canvas.rect("nwell", 0, 0, width, well_top)
    canvas.rect("psdm", 0, 0, width, well_top)
    canvas.rect("nsdm", 0, well_top, width, height + rule("licon.5a") + HALF + implant)

    devices = {}
    for part in (qb, q, read_column, strip_qb, strip_q):
        for device in part.devices():
            devices[device[0]] = device
    for key in ORDER:
        block.twin.add(*devices[key])
    block.facts = {"area_um2": round(width * height, 4), "well_top": well_top,
                   "vss_y": y_vss, "vdd_rail": rail, "vdd_y": y_vdd,
                   "wl_y": y_wl3, "rwl_y": y_rwl3, "met1_line": MET1_LINE, "met3_line": MET3_LINE}
    return block
