"""The 9T read-decoupled bitcell, a tapless row cell."""

from ..block import new_block
from ..device import DiffRow, Gate, Node
from ..draw import mcon_met1, poly_contact, via1_pads, via2_pads
from ..tech import diagonal_clearance, rule, snap, snap_up

PORTS = ["BL", "BLB", "RBL", "WL", "RWL", "Q", "QB", "VDD", "VSS"]
ORDER = ["pu_q_top", "pu_q_bottom", "pd_q", "pu_qb_top", "pu_qb_bottom", "pd_qb",
         "access_q", "access_qb", "read"]
ROLES = ("access", "pull_down", "pull_up", "read")

RAIL = 0.3
# a poly pad is 0.33 by 0.27; the cross-coupling pads sit off their gate's centre by this much
PAD_LONG = rule("licon.1") + 2 * rule("licon.8a")
PAD_SHORT = rule("licon.1") + 2 * rule("licon.8")
PAD_SHIFT = 0.057


def _size(sizes, role):
    try:
        w, l = float(sizes[role]["w"]), float(sizes[role]["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"bitcell9t sizes: {role} needs numbers w and l ({error})") from error
    return snap(w), snap(l)


def bitcell9t(sizes, name="bitcell9t"):
    access, pull_down, pull_up, read = (_size(sizes, role) for role in ROLES)
    block = new_block(name, PORTS)
    canvas = block.canvas
    margin = rule("difftap.3") / 2
    half_contact = rule("licon.1") / 2

    # word-line strap under the n row, contacted in one place
    strap_low = rule("poly.2") / 2
    strap_high = strap_low + PAD_SHORT
    n_bottom = snap(strap_high + rule("poly.2") + rule("poly.8"))

    n_row = DiffRow("nfet", [
        Node("BL"), Gate("access_q", "WL", *access, drain_right=False),
        Node("Q"), Gate("pd_q", "QB", *pull_down, drain_right=False),
        Node("VSS"), Gate("pd_qb", "Q", *pull_down),
        Node("QB"), Gate("access_qb", "WL", *access),
        Node("BLB"),
    ], margin, n_bottom)
    read_row = DiffRow("nfet", [
        Node("RBL"), Gate("read", "QB", *read, drain_right=False), Node("RWL"),
    ], snap(n_row.x_right + rule("difftap.3")), n_bottom)
    n_top = snap(n_bottom + max(access[0], pull_down[0], read[0]))

    # cross-coupling pads: Q at y_q (li), QB at y_qb (met1)
    gate3_left, gate3_right = n_row.gate_x[1]
    gate5_left = n_row.gate_x[2][0]
    pad5_left = snap(gate5_left - PAD_SHIFT)
    pad3_right = snap(gate3_right + PAD_SHIFT)
    access_cap = n_bottom + access[0] + rule("poly.8")
    y_q = max(
        n_top + rule("licon.14") + half_contact,
        access_cap + rule("poly.2") + PAD_SHORT / 2,
        n_top - rule("licon.5a") + rule("li.5") + rule("li.3") + half_contact,
    )
    y_q = snap_up(y_q)
    pad_gap = (pad5_left - pad3_right)
    y_qb = snap_up(y_q + max(PAD_SHORT + diagonal_clearance(pad_gap, rule("poly.2")),
                             rule("licon.1") + rule("li.3")))
    p_bottom = snap(y_qb + half_contact + rule("licon.9"))

    p_x0 = snap(gate3_left - (rule("licon.5c") + rule("licon.1") + rule("licon.11"))
                - pull_up[1] - rule("poly.2"))
    p_row = DiffRow("pfet", [
        Node("Q"), Gate("pu_q_bottom", "QB", *pull_up, drain_right=False),
        Node("xq", contacted=False), Gate("pu_q_top", "QB", *pull_up, drain_right=False),
        Node("VDD"), Gate("pu_qb_top", "Q", *pull_up),
        Node("xqb", contacted=False), Gate("pu_qb_bottom", "Q", *pull_up),
        Node("QB"),
    ], p_x0, p_bottom)
    if p_row.x_left < margin - 1e-9:
        raise ValueError(f"{name}: the p row starts {p_row.x_left:.3f} um from the edge")
    p_top = snap(p_bottom + pull_up[0])
    height = snap(p_top + rule("poly.8") + rule("poly.2") / 2)
    width = snap(read_row.x_right + margin)
    block.outline(width, height)
    block.row = True

    # devices and gate poly
    bar_low, bar_high = snap(y_qb - PAD_SHORT / 2), snap(y_qb + PAD_SHORT / 2)
    cap = rule("poly.8")
    n_row.draw(canvas, extend={
        "access_q": (n_bottom - strap_low, cap),
        "access_qb": (n_bottom - strap_low, cap),
        "pd_q": (cap, p_bottom - cap - (n_bottom + pull_down[0])),
        "pd_qb": (cap, p_bottom - cap - (n_bottom + pull_down[0])),
    })
    read_row.draw(canvas, extend={"read": (cap, y_qb - n_bottom - read[0])})
    p_row.draw(canvas, extend={
        "pu_q_bottom": (p_bottom - bar_low, cap),
        "pu_qb_bottom": (p_bottom - (y_q - PAD_SHORT / 2), cap),
    })
    canvas.rect("poly", n_row.gate_x[0][0], strap_low, n_row.gate_x[3][1], strap_high)
    canvas.rect("poly", p_row.gate_x[0][0], bar_low, pad3_right, bar_high)
    canvas.rect("poly", pad5_left, y_q - PAD_SHORT / 2, p_row.gate_x[3][1], y_q + PAD_SHORT / 2)

    # word-line contact and line on met1
    x_wl = n_row.node_x[1]
    y_wl = (strap_low + strap_high) / 2
    canvas.centred("licon", x_wl, y_wl, rule("licon.1"), rule("licon.1"))
    canvas.centred("npc", x_wl, y_wl, 0.37, 0.37)
    wl_low = RAIL / 2 + rule("m1.2")
    wl_high = wl_low + rule("ct.1") + 2 * rule("m1.4")
    y_wl_mcon = (wl_low + wl_high) / 2
    canvas.rect("li", x_wl - half_contact, y_wl - half_contact - rule("li.5"),
                x_wl + half_contact, y_wl_mcon + half_contact)
    canvas.centred("mcon", x_wl, y_wl_mcon, rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, wl_low, width, wl_high)
    block.port("WL", "met1", width / 2, (wl_low + wl_high) / 2)

    # cross-coupling contacts
    x_pad5 = pad5_left + PAD_LONG / 2
    x_pad3 = pad3_right - PAD_LONG / 2
    x_read = sum(read_row.gate_x[0]) / 2
    poly_contact(canvas, x_pad5, y_q, along="h", li_along="h", npc=False)
    poly_contact(canvas, x_pad3, y_qb, along="h", li_along="h", npc=False)
    poly_contact(canvas, x_read, y_qb, along="h", li_along="v", npc=False)
    canvas.rect("npc", min(x_pad3, p_row.gate_x[0][0]) - 0.185, y_q - 0.185, x_read + 0.185, y_qb + 0.185)

    # storage node Q on li
    x_nq, x_pq = n_row.node_x[1], p_row.node_x[0]
    n_q_top = n_row.contact_centres(1)[-1][1]
    p_q_low = p_row.contact_centres(0)[0][1]
    canvas.rect("li", x_nq - half_contact, n_q_top, x_nq + half_contact, y_q)
    canvas.rect("li", x_pq - half_contact, y_q - half_contact, x_pad5, y_q + half_contact)
    canvas.rect("li", x_pq - half_contact, y_q, x_pq + half_contact, p_q_low)
    block.port("Q", "li", x_nq, y_q)

    # storage node QB on met1
    x_nqb, x_pqb = n_row.node_x[3], p_row.node_x[4]
    y_nqb = n_row.contact_centres(3)[-1][1]
    y_pqb = p_row.contact_centres(4)[0][1]
    line = rule("ct.1") + 2 * rule("m1.4")
    for x, y in ((x_nqb, y_nqb), (x_pqb, y_pqb), (x_pad3, y_qb), (x_read, y_qb)):
        mcon_met1(canvas, x, y, along="v")
    canvas.rect("met1", x_nqb - line / 2, y_nqb, x_nqb + line / 2, y_qb)
    canvas.rect("met1", x_pqb - line / 2, y_qb, x_pqb + line / 2, y_pqb)
    canvas.rect("met1", x_pad3 - line / 2, y_qb - line / 2, x_read + line / 2, y_qb + line / 2)
    block.port("QB", "met1", x_nqb, y_qb)

    # rails
    x_vss = n_row.node_x[2]
    x_vdd = p_row.node_x[2]
    canvas.rect("li", x_vss - half_contact, -half_contact, x_vss + half_contact, n_row.contact_centres(2)[0][1])
    canvas.centred("mcon", x_vss, 0, rule("ct.1"), rule("ct.1"))
    canvas.rect("li", x_vdd - half_contact, p_row.contact_centres(2)[-1][1], x_vdd + half_contact, height + half_contact)
    canvas.centred("mcon", x_vdd, height, rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, -RAIL / 2, width, RAIL / 2)
    canvas.rect("met1", 0, height - RAIL / 2, width, height + RAIL / 2)
    block.port("VSS", "met1", width / 2, 0, use="ground")
    block.port("VDD", "met1", width / 2, height, use="power")

    # bit lines on met2, read word line on met3
    for net, row, index in (("BL", n_row, 0), ("BLB", n_row, 4), ("RBL", read_row, 0)):
        x, y = row.contact_centres(index)[0]
        mcon_met1(canvas, x, y)
        via1_pads(canvas, x, y)
        canvas.rect("met2", x - rule("m2.1") / 2, 0, x + rule("m2.1") / 2, height)
        block.port(net, "met2", x, y)
    x_rwl, y_rwl = read_row.contact_centres(1)[0]
    mcon_met1(canvas, x_rwl, y_rwl)
    via1_pads(canvas, x_rwl, y_rwl)
    via2_pads(canvas, x_rwl, y_rwl)
    side = rule("via2.1a") + 2 * rule("m3.4")
    canvas.rect("met3", 0, y_rwl - side / 2, width, y_rwl + side / 2)
    block.port("RWL", "met3", width / 2, y_rwl)

    # wells and implants
    y_well = snap((n_top + rule("difftap.9") + p_bottom - rule("difftap.8")) / 2)
    canvas.rect("nwell", 0, y_well, width, height)
    canvas.rect("nsdm", 0, 0, width, y_well)
    canvas.rect("psdm", 0, y_well, width, height)

    devices = {}
    for row in (n_row, p_row, read_row):
        for device in row.devices():
            devices[device[0]] = device
    for key in ORDER:
        block.twin.add(*devices[key])
    block.facts = {"area_um2": round(width * height, 4), "y_well": y_well,
                   "n_bottom": n_bottom, "p_top": p_top, "rail": RAIL}
    return block
