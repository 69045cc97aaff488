"""Two inverters whose inputs and outputs cross at Q and QB, with taps tying well and substrate."""

from ..block import new_block
from ..device import DiffRow, Gate, Node, tap_strip
from ..draw import mcon_met1, poly_contact
from ..tech import rule, snap, snap_up
from .series_stack import (HALF_CONTACT, HALF_TAP, LI_LINE, NPC_TO_GATE, P_CONTACT_SPACE, PAD_NARROW,
                           PAD_WIDE, device_size, li_reach, settle, tap_above, tap_below)

PORTS = ["Q", "QB", "VDD", "VSS"]


def _pull_up_items(w, l, depth):
    if depth == 1:
        return [
            Node("Q"), Gate("pu_q", "QB", w, l, drain_right=False),
            Node("VDD"), Gate("pu_qb", "Q", w, l),
            Node("QB"),
        ]
    return [
        Node("Q"), Gate("pu_q_bottom", "QB", w, l, drain_right=False),
        Node("xq", contacted=False), Gate("pu_q_top", "QB", w, l, drain_right=False),
        Node("VDD"), Gate("pu_qb_top", "Q", w, l),
        Node("xqb", contacted=False), Gate("pu_qb_bottom", "Q", w, l),
        Node("QB"),
    ]


def cross_coupled(pull_up, pull_down, depth=1, name="cross_coupled"):
    """pull_up and pull_down are (w, l) in um, and depth is the number of series pull-ups on each side."""
    if isinstance(depth, bool) or depth not in (1, 2):
        raise ValueError(f"pull-up stack depth must be 1 or 2, not {depth!r}")
    try:
        (wp, lp), (wn, ln) = pull_up, pull_down
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: pull_up and pull_down are each (w, l) in um") from error
    wp, lp = device_size(f"{name} pull-up", wp, lp)
    wn, ln = device_size(f"{name} pull-down", wn, ln)
    block = new_block(name, PORTS)
    canvas = block.canvas
    cap = rule("poly.8")

    # the inner gates of both rows share their edges beside VSS and VDD
    n_row = DiffRow("nfet", [
        Node("Q"), Gate("pd_q", "QB", wn, ln, drain_right=False),
        Node("VSS"), Gate("pd_qb", "Q", wn, ln),
        Node("QB"),
    ], 0, 0)
    inner_left = n_row.gate_x[0][1]
    inner_right = n_row.gate_x[1][0]
    pull_up_items = _pull_up_items(wp, lp, depth)
    probe = DiffRow("pfet", pull_up_items, 0, 0)
    p_x0 = snap(inner_left - probe.gate_x[depth - 1][1])
    p_li_low = li_reach(probe)[0]

    # Q's gate bar under QB's, both between the rows
    n_li_low, n_li_high = li_reach(n_row)
    y_q = snap_up(max(wn + rule("licon.14") + HALF_CONTACT,
                      n_li_high + rule("li.3") + LI_LINE / 2,
                      wn + NPC_TO_GATE + rule("licon.15") + HALF_CONTACT))
    y_qb = snap_up(y_q + LI_LINE + rule("li.3"))
    p_bottom = snap_up(max(y_qb + HALF_CONTACT + P_CONTACT_SPACE,
                           y_qb + LI_LINE / 2 + rule("li.3") - p_li_low,
                           y_qb + HALF_CONTACT + rule("licon.15") + NPC_TO_GATE,
                           wn + rule("difftap.9") + rule("difftap.8")))
    p_row = DiffRow("pfet", pull_up_items, p_x0, p_bottom)
    p_li_high = li_reach(p_row)[1]
    p_top = snap(p_bottom + wp)
    left_gates = [index for index, gate in enumerate(p_row.gates) if gate.net == "QB"]
    right_gates = [index for index, gate in enumerate(p_row.gates) if gate.net == "Q"]

    # gate poly and bars
    n_row.draw(canvas, extend={"pd_q": (cap, y_qb - wn), "pd_qb": (cap, y_q - wn)})
    p_row.draw(canvas, extend={
        gate.name: (p_bottom - (y_qb if gate.net == "QB" else y_q), cap) for gate in p_row.gates
    })
    x_qb_contact = snap(inner_left - PAD_WIDE / 2)
    x_q_contact = snap(inner_right + PAD_WIDE / 2)
    qb_left = min([n_row.gate_x[0][0], x_qb_contact - PAD_WIDE / 2]
                  + [p_row.gate_x[index][0] for index in left_gates])
    q_right = max([n_row.gate_x[1][1], x_q_contact + PAD_WIDE / 2]
                  + [p_row.gate_x[index][1] for index in right_gates])
    canvas.rect("poly", qb_left, y_qb - PAD_NARROW / 2, inner_left, y_qb + PAD_NARROW / 2)
    canvas.rect("poly", inner_right, y_q - PAD_NARROW / 2, q_right, y_q + PAD_NARROW / 2)
    poly_contact(canvas, x_qb_contact, y_qb, along="h", li_along="h", npc=False)
    poly_contact(canvas, x_q_contact, y_q, along="h", li_along="h", npc=False)
    npc = HALF_CONTACT + rule("licon.15")
    canvas.rect("npc", x_qb_contact - npc, y_q - npc, x_q_contact + npc, y_qb + npc)

    # Q on li at y_q, up to the p row on met1
    x_nq, x_pq = n_row.node_x[0], p_row.node_x[0]
    x_nqb, x_pqb = n_row.node_x[-1], p_row.node_x[-1]
    half_line = LI_LINE / 2
    n_q_top = n_row.contact_centres(0)[-1][1]
    p_q_low = p_row.contact_centres(0)[0][1]
    canvas.rect("li", x_nq - half_line, n_q_top, x_nq + half_line, y_q)
    canvas.rect("li", min(x_nq, x_pq) - half_line, y_q - half_line, x_q_contact, y_q + half_line)
    metal = rule("ct.1") + 2 * rule("m1.4")
    for y in (y_q, p_q_low):
        mcon_met1(canvas, x_pq, y, along="v")
    canvas.rect("met1", x_pq - metal / 2, y_q, x_pq + metal / 2, p_q_low)

    # QB on li at y_qb, down to the n row on met1
    n_qb_top = n_row.contact_centres(len(n_row.nodes) - 1)[-1][1]
    p_qb_low = p_row.contact_centres(len(p_row.nodes) - 1)[0][1]
    canvas.rect("li", x_qb_contact, y_qb - half_line, max(x_nqb, x_pqb) + half_line, y_qb + half_line)
    canvas.rect("li", x_pqb - half_line, y_qb, x_pqb + half_line, p_qb_low)
    for y in (y_qb, n_qb_top):
        mcon_met1(canvas, x_nqb, y, along="v")
    canvas.rect("met1", x_nqb - metal / 2, n_qb_top, x_nqb + metal / 2, y_qb)

    # p+ tap to VSS under the n row, n+ tap to VDD over the p row
    x1 = min(n_row.x_left, p_row.x_left)
    x2 = max(n_row.x_right, p_row.x_right)
    y_ptap = tap_below([("diff", 0.0), ("poly", -cap), ("li", n_li_low)], "p")
    y_ntap = tap_above([("diff", p_top), ("poly", p_top + cap), ("li", p_li_high)], "n")
    tap_strip(canvas, "p", x1, x2, y_ptap)
    tap_strip(canvas, "n", x1, x2, y_ntap)
    vss_index = [node.net for node in n_row.nodes].index("VSS")
    vdd_index = [node.net for node in p_row.nodes].index("VDD")
    x_vss = n_row.node_x[vss_index]
    x_vdd = p_row.node_x[vdd_index]
    canvas.rect("li", x_vss - half_line, y_ptap, x_vss + half_line, n_row.contact_centres(vss_index)[0][1])
    canvas.rect("li", x_vdd - half_line, p_row.contact_centres(vdd_index)[-1][1], x_vdd + half_line, y_ntap)

    # wells and implants
    implant = rule("nsd.enclosure")
    y_well = snap(p_bottom - rule("difftap.8"))
    canvas.rect("nsdm", x1 - implant, y_ptap + HALF_TAP + implant, x2 + implant, y_well)
    canvas.rect("psdm", x1 - implant, y_well, x2 + implant, y_ntap - HALF_TAP - implant)
    well = rule("difftap.10")
    canvas.rect("nwell", x1 - well, y_well, x2 + well, y_ntap + HALF_TAP + well)

    # ports after the move to the origin
    dx, dy = settle(block)
    block.port("Q", "li", x_nq + dx, y_q + dy)
    block.port("QB", "li", x_pqb + dx, y_qb + dy)
    block.port("VSS", "li", (x1 + x2) / 2 + dx, y_ptap + dy, use="ground")
    block.port("VDD", "li", (x1 + x2) / 2 + dx, y_ntap + dy, use="power")

    order = (["pu_q", "pd_q", "pu_qb", "pd_qb"] if depth == 1 else
             ["pu_q_top", "pu_q_bottom", "pd_q", "pu_qb_top", "pu_qb_bottom", "pd_qb"])
    devices = {device[0]: device for row in (n_row, p_row) for device in row.devices()}
    for key in order:
        block.twin.add(*devices[key])
    block.facts = {"depth": depth, "area_um2": round(block.width * block.height, 4)}
    return block
