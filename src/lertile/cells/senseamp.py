"""The latch-type sense amplifier: pass devices and hold gates on both inputs, a StrongARM latch on a delayed
tail, output inverters and a set-reset latch that holds DOUT while SAE is low.

The matched parts stand in a column on the axis between the INP side (left) and the INN side (right): the latch's
pFETs over its nFETs over the input pair over the hold gates. The other devices lie in a band of rows over the
column, the INN side's half drawn once and mirrored for the INP side, with the delay inverters and the tail in
the middle. X and Y, and HP and HN, come up to the band in channels beside the column.
"""

import klayout.db as db

from ..block import new_block
from ..device import DiffRow, Gate, Node, tap_strip
from ..draw import mcon_met1, poly_contact, via1_pads, via2_pads
from ..primitives.common_centroid import common_centroid_pair, strip_items
from ..primitives.guard_ring import moved
from ..primitives.interdigitated import BAR_CLEAR, DRAIN_LINE, interdigitated_pair
from ..primitives.series_stack import PAD_NARROW, PAD_WIDE, device_size, settle
from ..primitives.split import split_pair
from ..tech import DBU, LAYERS, rule, snap, snap_up

PORTS = ["INP", "INN", "SAE", "OUT", "OUTB", "DOUT", "VDD", "VSS"]
SIZED = ("pass", "hold", "input", "latch_n", "latch_p", "tail", "reset", "delay_n", "delay_p", "output_n",
         "output_p", "nor_n", "nor_p")

# each matched part's ports, as the amplifier's nets
HOLD_NETS = {"GA": "HP", "GB": "HN", "DA": "VSS", "DB": "VSS", "S": "VSS"}
INPUT_NETS = {"GA": "HP", "GB": "HN", "DA": "P", "DB": "Q", "S": "T"}
LATCH_N_NETS = {"GA": "Y", "GB": "X", "DA": "X", "DB": "Y", "SA": "P", "SB": "Q"}
LATCH_P_NETS = {"GA": "Y", "GB": "X", "DA": "X", "DB": "Y", "S": "VDD"}
COLUMN = ("hold", "input", "latch_n", "latch_p")

# the other devices: name, kind, role, drain, gate, source
SINGLES = [
    ("delay_n0", "nfet", "delay_n", "SAEB", "SAE", "VSS"),
    ("delay_p0", "pfet", "delay_p", "SAEB", "SAE", "VDD"),
    ("delay_n1", "nfet", "delay_n", "SAED", "SAEB", "VSS"),
    ("delay_p1", "pfet", "delay_p", "SAED", "SAEB", "VDD"),
    ("tail", "nfet", "tail", "T", "SAED", "VSS"),
    ("reset_x", "pfet", "reset", "X", "SAED", "VDD"),
    ("reset_y", "pfet", "reset", "Y", "SAED", "VDD"),
    ("output_n", "nfet", "output_n", "OUT", "X", "VSS"),
    ("output_p", "pfet", "output_p", "OUT", "X", "VDD"),
    ("outputb_n", "nfet", "output_n", "OUTB", "Y", "VSS"),
    ("outputb_p", "pfet", "output_p", "OUTB", "Y", "VDD"),
    # DOUTB = NOR(OUT, DOUT) and DOUT = NOR(OUTB, DOUTB)
    ("set_n0", "nfet", "nor_n", "DOUTB", "OUT", "VSS"),
    ("set_n1", "nfet", "nor_n", "DOUTB", "DOUT", "VSS"),
    ("set_p0", "pfet", "nor_p", "DOUTB", "OUT", "NS"),
    ("set_p1", "pfet", "nor_p", "NS", "DOUT", "VDD"),
    ("reset_n0", "nfet", "nor_n", "DOUT", "OUTB", "VSS"),
    ("reset_n1", "nfet", "nor_n", "DOUT", "DOUTB", "VSS"),
    ("reset_p0", "pfet", "nor_p", "DOUT", "OUTB", "NR"),
    ("reset_p1", "pfet", "nor_p", "NR", "DOUTB", "VDD"),
]

# the halves of the band by the sign of x: the INN side's nets and device names, and the INP side's
HALVES = {
    1: {"nor": "reset", "latch": "Y", "out": "OUTB", "q": "DOUT", "qb": "DOUTB", "mid": "NR", "held": "HN",
        "input": "INN", "pass": "n", "reset": "reset_y", "inverter": "outputb"},
    -1: {"nor": "set", "latch": "X", "out": "OUT", "q": "DOUTB", "qb": "DOUT", "mid": "NS", "held": "HP",
         "input": "INP", "pass": "p", "reset": "reset_x", "inverter": "output"},
}
# the lines that cross the axis over the band, from the lowest
LINES = ("SAE", "SAED", "DOUT", "DOUTB")

HALF = rule("licon.1") / 2
LI = rule("li.1")
CAP = rule("poly.8")
TAP = 2 * rule("licon.7") + rule("licon.1")
METAL = rule("ct.1") + 2 * rule("m1.4")
MET3 = rule("via2.1a") + 2 * rule("m3.4")
# a pair's bar contact carries an mcon this far out from the bar, where its met1 clears the drain line
BAR_MCON = snap_up(METAL + rule("m1.2") - (BAR_CLEAR - DRAIN_LINE))
# met2 tracks in the channels, a met3 line apart
TRACK = rule("via.1a") + 2 * rule("m2.5")
TRACK_PITCH = snap_up(MET3 + rule("m3.2"))
# the n ring's n-well and a p+ tap's room from it
WELL_GAP = snap_up(rule("difftap.10") + rule("difftap.11") + 0.05)
# P and Q go up to the latch nearest this far either side of the axis
PQ_OFFSET = 0.32
# room between the band's strips; inner nodes wide enough for gate contacts side by side; an end node that keeps
# a gate contact clear of its own contact's li; the inverter's supply node, whose li passes the reset gate's contact
STRIP_GAP = 0.3
PAD_NODE = 0.5
WIDE_NODE = 0.5
SUPPLY_NODE = 0.7
# the spacing kept from shapes of other nets where a stack is fitted in among a part's shapes
SPACING = {"poly": "poly.2", "li": "li.3", "npc": "npc.2", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2",
           "licon": "licon.2", "mcon": "ct.2", "via1": "via.2", "via2": "via2.2"}
UNCOPIED = {LAYERS[name] for name in ("li_label", "met1_label", "met2_label", "met3_label", "boundary")}


def sizes_of(sizes):
    """Every role's checked (w, l), with the pass fingers, hold units, input patterns and latch pattern."""
    found = {}
    for role in SIZED:
        try:
            found[role] = device_size(f"senseamp {role}", sizes[role]["w"], sizes[role]["l"])
        except (KeyError, TypeError) as error:
            raise ValueError(f"senseamp sizes: {role} needs w and l ({error})") from error
    try:
        found["fingers"] = int(sizes["pass"]["fingers"])
        found["units"] = int(sizes["hold"]["units"])
        found["latch_p_units"] = int(sizes["latch_p"]["units"])
        found["patterns"] = tuple(sizes["input"]["patterns"])
        found["pattern"] = str(sizes["latch_n"]["pattern"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"senseamp sizes: pass fingers, hold and latch_p units, input patterns and latch_n "
                         f"pattern are needed ({error})") from error
    if found["fingers"] < 1:
        raise ValueError(f"senseamp sizes: pass fingers must be at least 1, not {found['fingers']}")
    if set(found["pattern"]) != {"A", "B"}:
        raise ValueError(f"senseamp sizes: the latch_n pattern holds units of A and B, not {found['pattern']!r}")
    return found


def matched_parts(found):
    """The matched parts as drawn by the primitives, each with its map from the part's ports to the nets."""
    hold = interdigitated_pair("nfet", *found["hold"], units=found["units"], name="senseamp_hold")
    pair = common_centroid_pair("nfet", *found["input"], patterns=found["patterns"], name="senseamp_input")
    latch_p = interdigitated_pair("pfet", *found["latch_p"], units=found["latch_p_units"], name="senseamp_latch_p")
    latch_n = split_pair("nfet", *found["latch_n"], pattern=found["pattern"], name="senseamp_latch_n")
    return {"hold": (hold, HOLD_NETS), "input": (pair, INPUT_NETS), "latch_p": (latch_p, LATCH_P_NETS),
            "latch_n": (latch_n, LATCH_N_NETS)}


class Placed:
    """A part's drawing copied into the block at an offset, without its labels and outline."""

    def __init__(self, canvas, part, dx, dy):
        self.part, self.dx, self.dy = part, snap(dx), snap(dy)
        source = part.cell.layout()
        trans = db.Trans(round(self.dx / DBU), round(self.dy / DBU))
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) in UNCOPIED:
                continue
            target = canvas.layout.layer(info.layer, info.datatype)
            for shape in part.cell.shapes(index).each():
                canvas.cell.shapes(target).insert(shape, trans)
        ring = part.facts["rings"][0]
        self.outer, self.inner = self.box(ring["outer"]), self.box(ring["inner"])
        # the middle lines of the ring's sides, where its li runs
        half = (self.inner[0] - self.outer[0]) / 2
        self.middle = {"left": snap(self.outer[0] + half), "right": snap(self.outer[2] - half)}

    def box(self, box):
        return moved(box, self.dx, self.dy)

    def port(self, name):
        found = next(port for port in self.part.ports if port.name == name)
        return snap(found.x + self.dx), snap(found.y + self.dy)

    def rows(self):
        return [self.box(row["box"]) for row in self.part.facts["rows"]]


class Side:
    """The block's canvas seen from one side of the axis, x being the distance from it."""

    def __init__(self, canvas, sign):
        self.canvas, self.sign = canvas, sign

    def rect(self, layer, x1, y1, x2, y2):
        return self.canvas.rect(layer, self.sign * x1, y1, self.sign * x2, y2)

    def centred(self, layer, x, y, width, height):
        return self.canvas.centred(layer, self.sign * x, y, width, height)


class Fitter:
    """Finds where a stack fits among what a canvas holds, the canvas's shapes read once."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.existing = {name: canvas.region(name).merged() for name in SPACING}

    def fits(self, draw, anchor, joins=()):
        """Whether what draw puts on a scratch canvas keeps its spacing from every shape it does not touch, and
        touches, on each layer of joins, the one shape that holds the anchor."""
        scratch = self.canvas.scratch()
        draw(scratch)
        point = db.Point(round(anchor[0] / DBU), round(anchor[1] / DBU))
        good = True
        for name in SPACING:
            new = scratch.region(name).merged()
            if new.is_empty():
                continue
            space = round(rule(SPACING[name]) / DBU)
            existing = self.existing[name] & db.Region(new.bbox().enlarged(4 * space, 4 * space))
            touching = existing.interacting(new)
            if name in joins:
                good = touching.count() == 1 and next(touching.each()).inside(point)
                # the joined shape and the new one must leave no notch
                good = good and (touching + new).merged().space_check(space).interacting(new.sized(space)).is_empty()
            else:
                good = touching.is_empty()
            good = good and new.separation_check(existing - touching, space).is_empty()
            if not good:
                break
        self.canvas.layout.delete_cell(scratch.cell.cell_index())
        return good


def candidates(low, high, prefer, step=0.025):
    """Points from low to high, step apart on the grid, the nearest to prefer first."""
    count = int((high - low) / step + 1e-9)
    return sorted((snap(low + index * step) for index in range(count + 1)), key=lambda x: (abs(x - prefer), x))


def met1_line(canvas, x1, x2, y):
    canvas.rect("met1", min(x1, x2) - METAL / 2, y - METAL / 2, max(x1, x2) + METAL / 2, y + METAL / 2)


def li_line(canvas, x1, y1, x2, y2):
    """li between two points that share x or y, square past both."""
    canvas.rect("li", min(x1, x2) - LI / 2, min(y1, y2) - LI / 2, max(x1, x2) + LI / 2, max(y1, y2) + LI / 2)


def bar_exit(canvas, x, y, away):
    """An mcon beside a pair's bar contact, away from its strip, on the contact's li; returns the met1 point."""
    y_mcon = snap(y + away * BAR_MCON)
    canvas.rect("li", x - HALF, y, x + HALF, y_mcon + away * HALF)
    mcon_met1(canvas, x, y_mcon, along="h")
    return x, y_mcon


def label_pad(canvas, x, y):
    """An mcon on li with met1 of m1.6's area, for a port's label."""
    canvas.centred("mcon", x, y, rule("ct.1"), rule("ct.1"))
    canvas.centred("met1", x, y, METAL, snap_up(rule("m1.6") / METAL))


def landing(canvas, x, y):
    """via1 and via2 stacked on met1 at (x, y), up to met3."""
    via1_pads(canvas, x, y, along="h")
    via2_pads(canvas, x, y, along="h")


def stub(canvas, x, y, y_line, reach):
    """mcon, via1 and met2 from li at (x, y) up to the met3 line at y_line, whose reach it records."""
    reach.setdefault(y_line, []).append(getattr(canvas, "sign", 1) * x)
    mcon_met1(canvas, x, y)
    via1_pads(canvas, x, y)
    canvas.rect("met2", x - TRACK / 2, y, x + TRACK / 2, y_line)
    via2_pads(canvas, x, y_line, along="h")


def centre_of(row, index):
    return snap(sum(row.gate_x[index]) / 2)


def contact(row, index, which):
    """A node's lowest (0) or highest (-1) contact centre."""
    return row.contact_centres(index)[which]


def band_levels(found, y0):
    """The heights of the band: VSS tap, n strips, gate pads, p strips, pads over them and the VDD tap."""
    w_n = max(found[role][0] for role in ("tail", "output_n", "nor_n", "delay_n"))
    w_p = max(found[role][0] for role in ("pass", "reset", "output_p", "nor_p", "delay_p"))
    levels = {"vss": snap(y0 + TAP / 2), "w_n": w_n, "w_p": w_p}
    levels["n"] = snap_up(levels["vss"] + TAP / 2 + rule("difftap.3"))
    # a pad's li, 0.33 high, keeps li.3 from the top contacts' li of the widest n strip
    levels["pad"] = snap_up(levels["n"] + w_n + rule("li.5") + rule("li.3") + rule("li.5") + HALF)
    levels["p"] = snap_up(max(levels["pad"] + rule("licon.9") + HALF,
                              levels["n"] + w_n + rule("difftap.9") + rule("difftap.8")))
    levels["top"] = snap_up(levels["p"] + w_p + rule("licon.9") + HALF)
    levels["vdd"] = snap_up(levels["top"] + rule("licon.14") + HALF + TAP / 2)
    levels["lines"] = {net: snap(snap_up(levels["p"] + rule("m3.2") / 2 + MET3 / 2) + index * TRACK_PITCH)
                       for index, net in enumerate(LINES)}
    return levels


def half_rows(found, nets, x0, y_n, y_p):
    """The strips of one half of the band, x0 being where its NOR starts."""
    nor_p, nor_n = found["nor_p"], found["nor_n"]
    name, out, q, qb = nets["nor"], nets["out"], nets["q"], nets["qb"]
    rows = {
        "nor_p": DiffRow("pfet", [Node("VDD"), Gate(f"{name}_p1", qb, *nor_p),
                                  Node(nets["mid"], contacted=False, length=PAD_NODE),
                                  Gate(f"{name}_p0", out, *nor_p), Node(q)], x0, y_p),
        "nor_n": DiffRow("nfet", [Node(q), Gate(f"{name}_n1", qb, *nor_n, drain_right=False),
                                  Node("VSS", length=PAD_NODE), Gate(f"{name}_n0", out, *nor_n), Node(q)], x0, y_n),
    }
    x_inverter = snap(rows["nor_p"].x_right + STRIP_GAP)
    inverter, latch = nets["inverter"], nets["latch"]
    rows["inverter_p"] = DiffRow("pfet", [Node(out, length=WIDE_NODE),
                                          Gate(f"{inverter}_p", latch, *found["output_p"], drain_right=False),
                                          Node("VDD", length=SUPPLY_NODE),
                                          Gate(nets["reset"], "SAED", *found["reset"]), Node(latch)],
                                 x_inverter, y_p)
    rows["inverter_n"] = DiffRow("nfet", [Node(out, length=WIDE_NODE),
                                          Gate(f"{inverter}_n", latch, *found["output_n"], drain_right=False),
                                          Node("VSS")], x_inverter, y_n)
    held = nets["held"]
    items = [Node(held)]
    for finger in range(found["fingers"]):
        items += [Gate(f"pass_{nets['pass']}{finger}", "SAE", *found["pass"], drain_right=finger % 2 == 1),
                  Node(nets["input"] if finger % 2 == 0 else held)]
    rows["pass"] = DiffRow("pfet", items, snap(rows["inverter_p"].x_right + STRIP_GAP), y_p)
    return rows


def centre_rows(found, x0, y_n, y_p):
    """The delay inverters, each a pFET over an nFET, and the tail beside them."""
    rows = {}
    for role, kind, y, supply in (("delay_p", "pfet", y_p, "VDD"), ("delay_n", "nfet", y_n, "VSS")):
        w, l = found[role]
        rows[role] = DiffRow(kind, [Node("SAEB"), Gate(f"{role}0", "SAE", w, l, drain_right=False),
                                    Node(supply, length=PAD_NODE), Gate(f"{role}1", "SAEB", w, l), Node("SAED")],
                             x0, y)
    rows["tail"] = DiffRow("nfet", [Node("VSS"), Gate("tail", "SAED", *found["tail"]), Node("T")],
                           snap(rows["delay_n"].x_right + STRIP_GAP), y_n)
    return rows


def centre_left(found):
    width = centre_rows(found, 0, 0, 0)["tail"].x_right
    return -snap(width / 2), width


def nor_start(found):
    """Where each half's NOR starts, past the delay inverters and the tail centred on the axis."""
    left, width = centre_left(found)
    return snap(max(-left, left + width) + STRIP_GAP)


def band_reach(found):
    """How far from the axis the band's strips reach."""
    return max(row.x_right for row in half_rows(found, HALVES[1], nor_start(found), 0, 0).values())


def draw_rows(canvas, rows, levels, over=()):
    """Strips whose gates reach the pads between the n and p strips, or those of the rows named in over the pads
    over the p strips."""
    for key, row in rows.items():
        extend = {}
        for index, gate in enumerate(row.gates):
            low, high = row.gate_span(index)
            if key in over and gate.net in ("SAE", "SAED"):
                extend[gate.name] = (CAP, levels["top"] - high)
            elif row.kind == "nfet":
                extend[gate.name] = (CAP, levels["pad"] - high)
            else:
                extend[gate.name] = (low - levels["pad"], CAP)
        row.draw(canvas, extend=extend)


def draw_half(canvas, found, sign, levels, tracks, reach):
    """One half of the band; returns its devices, its labels and the heights where its latch and held nets end."""
    side = Side(canvas, sign)
    nets = HALVES[sign]
    y_pad, y_top, lines = levels["pad"], levels["top"], levels["lines"]
    rows = half_rows(found, nets, nor_start(found), levels["n"], levels["p"])
    draw_rows(side, rows, levels, over=("inverter_p", "pass"))
    nor_p, nor_n, inverter_p, inverter_n, pass_row = (rows[key] for key in
                                                      ("nor_p", "nor_n", "inverter_p", "inverter_n", "pass"))

    # the NOR's gates, its input from the inverter on li and its output on met1
    x_d, x_c = centre_of(nor_p, 0), centre_of(nor_p, 1)
    for x in (x_d, x_c):
        poly_contact(side, x, y_pad, along="h", li_along="h")
    stub(side, x_d, y_pad, lines[nets["qb"]], reach)
    x_out = inverter_p.node_x[0]
    li_line(side, x_c, y_pad, x_out, y_pad)
    li_line(side, x_out, contact(inverter_n, 0, -1)[1], x_out, contact(inverter_p, 0, 0)[1])
    y_q = contact(nor_n, 0, -1)[1]
    for index in (0, 2):
        mcon_met1(side, nor_n.node_x[index], y_q)
    met1_line(side, nor_n.node_x[0], nor_n.node_x[2], y_q)
    x_q, y_q_top = contact(nor_p, 2, -1)
    side.rect("met1", x_q - METAL / 2, y_q, x_q + METAL / 2, y_q_top)
    stub(side, x_q, y_q_top, lines[nets["q"]], reach)
    out_label = contact(inverter_p, 0, -1)
    label_pad(side, *out_label)

    # the inverter's gate and the reset device's drain go to the latch's track on met2
    x_gate = snap(inverter_p.gate_x[0][0] + PAD_WIDE / 2)
    poly_contact(side, x_gate, y_pad, along="h", li_along="h")
    mcon_met1(side, x_gate, y_pad)
    via1_pads(side, x_gate, y_pad, along="h")
    x_latch, y_latch = contact(inverter_p, 2, 0)
    mcon_met1(side, x_latch, y_latch)
    via1_pads(side, x_latch, y_latch)
    side.rect("met2", x_latch - TRACK / 2, y_pad, x_latch + TRACK / 2, y_latch)
    side.rect("met2", x_gate, y_pad - TRACK / 2, tracks["inner"], y_pad + TRACK / 2)
    x_reset = centre_of(inverter_p, 1)
    poly_contact(side, x_reset, y_top, along="h", li_along="h")
    stub(side, x_reset, y_top, lines["SAED"], reach)

    # the pass device's gates on a bar over it, its held nodes joined on li and taken to the outer track on met1,
    # its sources joined on met1 over the strip
    side.rect("poly", pass_row.gate_x[0][0], y_top - PAD_NARROW / 2, pass_row.gate_x[-1][1], y_top + PAD_NARROW / 2)
    x_bar = pass_row.node_x[1]
    poly_contact(side, x_bar, y_top, along="h", li_along="h")
    stub(side, x_bar, y_top, lines["SAE"], reach)
    held = [index for index, node in enumerate(pass_row.nodes) if node.net == nets["held"]]
    for index in held:
        x, y = contact(pass_row, index, 0)
        li_line(side, x, y, x, y_pad)
    x_held = pass_row.node_x[held[-1]]
    li_line(side, pass_row.node_x[held[0]], y_pad, x_held, y_pad)
    mcon_met1(side, x_held, y_pad, along="h")
    met1_line(side, x_held, tracks["outer"], y_pad)
    via1_pads(side, tracks["outer"], y_pad, along="h")
    inputs = [pass_row.node_x[index] for index, node in enumerate(pass_row.nodes) if node.net == nets["input"]]
    y_input = snap(levels["p"] + found["pass"][0] / 2)
    for x in inputs:
        label_pad(side, x, y_input)
    met1_line(side, inputs[0], inputs[-1], y_input)

    # supplies
    for row, index, y_rail in ((nor_p, 0, levels["vdd"]), (inverter_p, 1, levels["vdd"]),
                               (nor_n, 1, levels["vss"]), (inverter_n, 1, levels["vss"])):
        x, y = contact(row, index, -1 if y_rail > row.y0 else 0)
        li_line(side, x, y, x, y_rail)

    labels = {nets["out"]: (sign * out_label[0], out_label[1]), nets["input"]: (sign * inputs[0], y_input)}
    if nets["q"] == "DOUT":
        labels["DOUT"] = (sign * x_q, y_q)
    return [device for row in rows.values() for device in row.devices()], labels


def draw_centre(canvas, found, levels, reach):
    """The delay inverters and the tail on the axis; returns their devices and T's contact on the tail."""
    y_pad, lines = levels["pad"], levels["lines"]
    rows = centre_rows(found, centre_left(found)[0], levels["n"], levels["p"])
    draw_rows(canvas, rows, levels)
    delay_p, delay_n, tail = rows["delay_p"], rows["delay_n"], rows["tail"]
    x_first, x_second, x_tail = centre_of(delay_p, 0), centre_of(delay_p, 1), centre_of(tail, 0)
    for x in (x_first, x_second, x_tail):
        poly_contact(canvas, x, y_pad, along="h", li_along="v")
    stub(canvas, x_first, y_pad, lines["SAE"], reach)

    # SAEB from the first inverter's drains over the n strip to the second's gate
    x_saeb = delay_p.node_x[0]
    y_low, y_high = contact(delay_n, 0, -1)[1], contact(delay_p, 0, 0)[1]
    for y in (y_low, y_high):
        mcon_met1(canvas, x_saeb, y)
    canvas.rect("met1", x_saeb - METAL / 2, y_low, x_saeb + METAL / 2, y_high)
    met1_line(canvas, x_saeb, x_second, y_low)
    canvas.rect("met1", x_second - METAL / 2, y_low, x_second + METAL / 2, y_pad)
    mcon_met1(canvas, x_second, y_pad)

    # SAED from the second inverter's drains to the tail's gate on li, and up to its line
    x_saed = delay_p.node_x[2]
    li_line(canvas, x_saed, contact(delay_n, 2, -1)[1], x_saed, contact(delay_p, 2, 0)[1])
    li_line(canvas, x_saed, y_pad, x_tail, y_pad)
    stub(canvas, snap((x_saed + x_tail) / 2), y_pad, lines["SAED"], reach)

    # supplies
    for row, index, y_rail in ((delay_p, 1, levels["vdd"]), (delay_n, 1, levels["vss"]), (tail, 0, levels["vss"])):
        x, y = contact(row, index, -1 if y_rail > row.y0 else 0)
        li_line(canvas, x, y, x, y_rail)

    x_t, y_t = tail.contact_centres(1)[len(tail.contact_centres(1)) // 2]
    mcon_met1(canvas, x_t, y_t)
    landing(canvas, x_t, y_t)
    return [device for row in rows.values() for device in row.devices()], (x_t, y_t)


def draw_band(canvas, found, y0, tracks, edge):
    """The band over the column: both halves, the centre, the lines that cross the axis, rails and wells."""
    levels = band_levels(found, y0)
    reach = {}
    devices, tail_node = draw_centre(canvas, found, levels, reach)
    labels = {}
    for sign in HALVES:
        half_devices, half_labels = draw_half(canvas, found, sign, levels, tracks, reach)
        devices += half_devices
        labels.update(half_labels)
    for y in levels["lines"].values():
        canvas.rect("met3", min(reach[y]) - MET3 / 2, y - MET3 / 2, max(reach[y]) + MET3 / 2, y + MET3 / 2)

    # rails, implants and the n-well
    tap_strip(canvas, "p", -edge, edge, levels["vss"])
    tap_strip(canvas, "n", -edge, edge, levels["vdd"])
    implant = rule("nsd.enclosure")
    outer = band_reach(found)
    canvas.rect("nsdm", -outer - implant, levels["n"] - implant, outer + implant, levels["n"] + levels["w_n"] + implant)
    canvas.rect("psdm", -outer - implant, levels["p"] - implant, outer + implant, levels["p"] + levels["w_p"] + implant)
    canvas.rect("nwell", -edge - rule("difftap.10"), levels["p"] - rule("difftap.8"), edge + rule("difftap.10"),
                levels["vdd"] + TAP / 2 + rule("difftap.10"))
    return {"devices": devices, "labels": labels, "tail": tail_node, "levels": levels}


def input_exits(canvas, found, pair, latch_n, outer_track, name):
    """HN from the input pair's shared bar out to the outer track on met3, and P and Q up to the latch's sources;
    returns the height of HN's line."""
    # the shared bar is contacted again as near its end as a stack up to met3 fits between the drain lines beside it,
    # its pads laid along the bar
    w, l = found["input"]
    strips = [DiffRow("nfet", strip_items(pattern, w, l, "VSS", place, {"A": 0, "B": 0}), box[0], box[1])
              for pattern, place, box in zip(found["patterns"], ("top", "bottom"), pair.rows())]
    spans = [span for row in strips for span, gate in zip(row.gate_x, row.gates) if gate.net == "GB"]
    y_shared = pair.port("GB")[1]

    def held_exit(target, x):
        poly_contact(target, x, y_shared, along="h", li_along="v")
        mcon_met1(target, x, y_shared, along="h")
        via1_pads(target, x, y_shared, along="h")
        via2_pads(target, x, y_shared, along="h")
        target.rect("met3", x, y_shared - MET3 / 2, outer_track, y_shared + MET3 / 2)

    fitter = Fitter(canvas)
    bar_left, bar_right = min(span[0] for span in spans), max(span[1] for span in spans)
    x_held = next((x for x in candidates(bar_left, bar_right, bar_right)
                   if fitter.fits(lambda target: held_exit(target, x), (x, y_shared), ("poly",))), None)
    if x_held is None:
        raise ValueError(f"{name}: the input pair's shared bar has no room for a contact between the drain lines")
    held_exit(canvas, x_held)
    via2_pads(canvas, outer_track, y_shared)

    # P and Q go straight up on met3 from the upper drain lines of A and B, mirrored about the axis where both can
    # land; where A's gate line leaves P no room on the upper drain line of A, that line runs on to the strip's end
    x_drain, y_p = pair.port("DA")
    y_q, y_sa, y_sb = pair.port("DB")[1], latch_n.port("SA")[1], latch_n.port("SB")[1]
    spread = snap(MET3 + rule("m3.2"))
    xs = candidates(strips[0].x_left, strips[0].x_right, 0)
    for extended in (False, True):
        if extended:
            met1_line(canvas, x_drain, strips[0].node_x[-1], y_p)
        fitter = Fitter(canvas)

        def lands(x, y_low, y_high):
            return (fitter.fits(lambda target: landing(target, x, y_low), (x, y_low), ("met1",))
                    and fitter.fits(lambda target: via2_pads(target, x, y_high, "h"), (x, y_high), ("met2",)))

        p_spots = [x for x in xs if lands(x, y_p, y_sa)]
        q_spots = [x for x in xs if lands(x, y_q, y_sb)]
        spots = sorted(((x_p, x_q) for x_p in p_spots for x_q in q_spots if abs(x_p - x_q) >= spread - 1e-9),
                       key=lambda spot: (round(abs(spot[0] + spot[1]), 3),
                                         abs(spot[0] + PQ_OFFSET) + abs(spot[1] - PQ_OFFSET)))
        if spots:
            break
    else:
        raise ValueError(f"{name}: P and Q find no spots on the input pair's drains and the latch's sources")
    for x, y_low, y_high in ((spots[0][0], y_p, y_sa), (spots[0][1], y_q, y_sb)):
        landing(canvas, x, y_low)
        via2_pads(canvas, x, y_high, along="h")
        canvas.rect("met3", x - MET3 / 2, y_low, x + MET3 / 2, y_high)
    return y_shared


def senseamp(sizes, name="senseamp"):
    found = sizes_of(sizes)
    block = new_block(name, PORTS)
    canvas = block.canvas
    parts = matched_parts(found)

    # the matched column on the axis, the p rings abutting so that their taps merge
    placed = {}
    y = 0.0
    for key in COLUMN:
        part = parts[key][0]
        outer = part.facts["rings"][0]["outer"]
        if key == "latch_p":
            y = snap(y + WELL_GAP)
        placed[key] = Placed(canvas, part, -snap((outer[0] + outer[2]) / 2), y - outer[1])
        y = placed[key].outer[3]
    hold, pair, latch_n, latch_p = (placed[key] for key in COLUMN)

    # tracks in the channels beside the column and the band: the latch's, the held nodes', VSS and VDD
    reach = max(max(part.outer[2] for part in placed.values()), band_reach(found) + STRIP_GAP)
    tracks = {"inner": snap(reach + rule("m2.2") + TRACK)}
    for key in ("outer", "ground", "supply"):
        tracks[key] = snap(max(tracks.values()) + TRACK_PITCH)
    edge = snap(tracks["supply"] + TRACK)

    # the latch's X on the INP side and Y on the INN side, out to the inner tracks
    ends = {"X": [], "Y": []}
    for part in (latch_p, latch_n):
        for port, net, side in (("DA", "X", -1), ("DB", "Y", 1)):
            x, y_line = part.port(port)
            met1_line(canvas, x, side * tracks["inner"], y_line)
            ends[net].append(y_line)
        for port, net, side, away in (("GB", "X", -1, -1), ("GA", "Y", 1, 1)):
            x, y_met1 = bar_exit(canvas, *part.port(port), away)
            met1_line(canvas, x, side * tracks["inner"], y_met1)
            ends[net].append(y_met1)

    # the pFETs' sources and the hold gates' drains and sources to their rings
    for part, port, side in ((latch_p, "S", "left"), (hold, "S", "left"), (hold, "DA", "right"), (hold, "DB", "left")):
        x, y_line = part.port(port)
        met1_line(canvas, x, part.middle[side], y_line)
        mcon_met1(canvas, part.middle[side], y_line, along="h")

    # HP on the INP side and HN on the INN side, out to the outer tracks
    holds = {"HP": [], "HN": []}
    for port, net, side, away in (("GA", "HP", -1, 1), ("GB", "HN", 1, -1)):
        x, y_met1 = bar_exit(canvas, *hold.port(port), away)
        met1_line(canvas, x, side * tracks["outer"], y_met1)
        holds[net].append(y_met1)
    x, y_gate = pair.port("GA")
    canvas.rect("met2", -tracks["outer"], y_gate - METAL / 2, x, y_gate + METAL / 2)
    holds["HP"].append(y_gate)
    holds["HN"].append(input_exits(canvas, found, pair, latch_n, tracks["outer"], name))

    # the band over the column
    band = draw_band(canvas, found, snap(latch_p.outer[3] + WELL_GAP), tracks, edge)
    levels = band["levels"]
    for nets in HALVES.values():
        ends[nets["latch"]].append(levels["pad"])
        holds[nets["held"]].append(levels["pad"])

    # T from the input pair's sources up to the tail, jogging over the latch's pFETs
    x_source, y_source = pair.port("S")
    x_t, y_t = band["tail"]
    y_jog = latch_p.port("S")[1]
    via2_pads(canvas, x_source, y_source)
    canvas.rect("met3", x_source - MET3 / 2, y_source, x_source + MET3 / 2, y_jog)
    canvas.rect("met3", min(x_source, x_t) - MET3 / 2, y_jog - MET3 / 2, max(x_source, x_t) + MET3 / 2,
                y_jog + MET3 / 2)
    canvas.rect("met3", x_t - MET3 / 2, y_jog, x_t + MET3 / 2, y_t)

    # the tracks, the band's met2 line of each latch net joining its track at the top
    for side, key, found_ends in ((-1, "inner", ends["X"]), (1, "inner", ends["Y"]), (-1, "outer", holds["HP"]),
                                  (1, "outer", holds["HN"])):
        x = side * tracks[key]
        for y_end in found_ends:
            if key == "outer" or y_end != levels["pad"]:
                via1_pads(canvas, x, y_end, along="h")
        canvas.rect("met2", x - TRACK / 2, min(found_ends), x + TRACK / 2, max(found_ends) + TRACK / 2)

    # VSS from the band's p+ tap down to the latch's nFET ring, VDD from its n+ tap down to the pFET ring
    nfet_row = latch_n.rows()[0]
    y_ground = snap((nfet_row[1] + nfet_row[3]) / 2)
    y_supply = latch_p.port("S")[1]
    for side in (-1, 1):
        for key, y_rail, y_ring, ring in (("ground", levels["vss"], y_ground, latch_n),
                                          ("supply", levels["vdd"], y_supply, latch_p)):
            x = side * tracks[key]
            x_ring = ring.middle["left" if side < 0 else "right"]
            mcon_met1(canvas, x, y_rail, along="h")
            via1_pads(canvas, x, y_rail, along="h")
            canvas.rect("met2", x - TRACK / 2, y_ring, x + TRACK / 2, y_rail)
            via1_pads(canvas, x, y_ring, along="h")
            met1_line(canvas, x, x_ring, y_ring)
            mcon_met1(canvas, x_ring, y_ring, along="h")

    # the twin from the drawn devices, in the order of the schematic's parts
    drawn = {device[0]: device for device in band["devices"]}
    for device, kind, role, drain, gate, source in SINGLES:
        body = "VSS" if kind == "nfet" else "VDD"
        if drawn.get(device) != (device, kind, drain, gate, source, body, *found[role]):
            raise ValueError(f"{name}: {device} is drawn as {drawn.get(device)}")
    for side in ("p", "n"):
        for device in sorted(key for key in drawn if key.startswith(f"pass_{side}")):
            block.twin.add(*drawn[device])
    for key in ("hold", "input", "latch_p", "latch_n"):
        part, nets = parts[key]
        for device in part.twin.devices:
            block.twin.add(f"{key}_{device.name}", device.kind,
                           *(nets.get(net, net) for net in (device.drain, device.gate, device.source)),
                           device.body, device.w, device.l)
    for device, *_ in SINGLES:
        block.twin.add(*drawn[device])

    # ports after the move to the origin, and the held nodes named on the input pair's bars for the matched check
    dx, dy = settle(block)
    for net, (x, y) in band["labels"].items():
        block.port(net, "met1", x + dx, y + dy)
    block.port("SAE", "met3", dx, levels["lines"]["SAE"] + dy)
    block.port("VDD", "met2", tracks["supply"] + dx, levels["vdd"] + dy, use="power")
    block.port("VSS", "met2", tracks["ground"] + dx, levels["vss"] + dy, use="ground")
    for port, net in (("GA", "HP"), ("GB", "HN")):
        x, y = pair.port(port)
        canvas.label("li", net, x + dx, y + dy)
    block.facts = {
        "rings": [dict(placed[key].part.facts["rings"][0], inner=moved(placed[key].inner, dx, dy),
                       outer=moved(placed[key].outer, dx, dy)) for key in COLUMN],
        "rows": [{"box": moved(box, dx, dy), "ring": index, "part": key}
                 for index, key in enumerate(COLUMN) for box in placed[key].rows()],
        "parts": {"input": {"centroid": {"A": "HP", "B": "HN"}}},
        "pattern": found["pattern"],
    }
    return block


def twin(sizes, name="senseamp"):
    """The block's schematic."""
    return senseamp(sizes, name).twin
