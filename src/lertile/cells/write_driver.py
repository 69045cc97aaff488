"""The write driver of one column and the row of them under array8x8."""

import klayout.db as db

from ..block import new_block
from ..device import CONTACT, TAP_HEIGHT, DiffRow, Gate, Node, tap_strip
from ..draw import poly_contact
from ..primitives.arrayer import _units, check_reach
from ..primitives.series_stack import device_size
from ..tech import DBU, LAYERS, rule, snap

PORTS = ["WE", "DIN", "BL", "BLB", "VDD", "VSS"]
ROLES = ("write_pull_down", "write_pull_up")
COLUMNS = 8

HALF = CONTACT / 2
CAP = rule("poly.8")
POLY_SPACE = rule("poly.2")
POLY_TO_DIFF = rule("poly.4")
POLY_TO_TAP = rule("poly.5")
DIFF_SPACE = rule("difftap.3")
IMPLANT = rule("nsd.enclosure")
PAD_NARROW = CONTACT + 2 * rule("licon.8")
PAD_WIDE = CONTACT + 2 * rule("licon.8a")
LI_PAD = CONTACT + 2 * rule("li.5")
LI_SPACE = rule("li.3")
MCON_REACH = HALF + rule("m1.5")
MET1_LINE = rule("ct.1") + 2 * rule("m1.4")
# a met1 line that a via1 lands on, and the reach of met1 past a via1 along the line
VIA_LINE = rule("via.1a") + 2 * rule("via.4a")
VIA_REACH = rule("via.1a") / 2 + rule("via.5a")
VIA_PAD = (rule("via.1a") + 2 * rule("m2.4"), rule("via.1a") + 2 * rule("m2.5"))
MET2 = rule("m2.1")
# the macro lands a via2 anywhere along the DIN strip from its horizontal met3 track, so the strip is a via2 pad
# wide and keeps more than m2.2 from other met2
DIN_STRIP = 0.28
DIN_CLEARANCE = 0.2


def _sizes(sizes, name):
    found = {}
    for role in ROLES:
        try:
            entry = sizes[role]
            found[role] = device_size(role, entry["w"], entry["l"])
        except (KeyError, TypeError) as error:
            raise ValueError(f"{name} sizes: {role} needs w and l ({error})") from error
    return found["write_pull_down"], found["write_pull_up"]


def _rows(pull_down, pull_up, width):
    """The p strip and the two n strips, placed along x against the column's right edge.

    Every node at the right edge is a rail node shared with the column mirrored about that edge. The n devices
    need two strips, BL's stack and BLB's stack with the inverter, whose gates line up with those of the one
    p strip, except where an uncontacted n node stands under a contacted p node.
    """
    wn, ln = pull_down
    wp, lp = pull_up
    left = [Node("DINB"), Gate("inverter_n", "DIN", wn, ln, drain_right=False), Node("VSS"),
            Gate("pull_down_blb_din", "DIN", wn, ln), Node("blb_stack", contacted=False),
            Gate("pull_down_blb_we", "WE", wn, ln), Node("BLB")]
    right = [Node("BL"), Gate("pull_down_bl_dinb", "DINB", wn, ln, drain_right=False),
             Node("bl_stack", contacted=False), Gate("pull_down_bl_we", "WE", wn, ln, drain_right=False),
             Node("VSS", edge=True)]
    right_x = snap(width - DiffRow("nfet", right, 0, 0).x_right)
    left_x = snap(right_x - DIFF_SPACE - DiffRow("nfet", left, 0, 0).x_right)
    if left_x < DIFF_SPACE / 2 - 1e-9:
        raise ValueError(f"write_driver: the n strips need {width - left_x + DIFF_SPACE / 2:.3f} um of a {width} um "
                         f"column; use shorter devices")

    def p_items(stretch):
        return [Node("DINB"), Gate("inverter_p", "DIN", wp, lp, drain_right=False), Node("VDD"),
                Gate("pull_up_blb_din", "DIN", wp, lp), Node("BLB"), Gate("pull_up_blb_we", "WE", wp, lp,
                                                                          drain_right=False),
                Node("VDD", length=stretch), Gate("pull_up_bl_dinb", "DINB", wp, lp), Node("BL"),
                Gate("pull_up_bl_we", "WE", wp, lp, drain_right=False), Node("VDD", edge=True)]

    # the VDD node between the two halves spans the gap between the n strips and reaches the right edge
    short = DiffRow("pfet", p_items(0.0), left_x, 0)
    stretch = snap(width - short.x_right + (short.gate_x[3][0] - short.gate_x[2][1]))
    return left_x, right_x, p_items(stretch), left, right


def write_driver(sizes, cell, name="write_driver"):
    """The driver of one column of cell's array, drawn as an even column's, its top edge against row 0."""
    pull_down, pull_up = _sizes(sizes, name)
    wn, wp = pull_down[0], pull_up[0]
    width = cell.width
    bit = {port.name: port.x for port in cell.ports}
    x_blb, x_bl = bit["BLB"], bit["BL"]
    block = new_block(name, PORTS)
    canvas = block.canvas
    left_x, right_x, p_items, n_left_items, n_right_items = _rows(pull_down, pull_up, width)

    # depths under the top edge: the n+ tap and VDD rail, the p strip, the DINB contact, the n strips,
    # the bars of DIN and WE with their contacts, and the p+ tap centred on the right edge.
    # The n+ tap keeps its implant and well enclosures inside the top edge, where the lone cell's well ends.
    tap_depth = snap(max(IMPLANT, rule("difftap.10")) + TAP_HEIGHT / 2)
    rail_depth = snap(tap_depth + HALF + rule("m1.4"))
    p_top = snap(tap_depth + TAP_HEIGHT / 2 + DIFF_SPACE)
    p_bottom = snap(p_top + wp)
    dinb_depth = snap(p_bottom + rule("licon.9") + HALF)
    n_top = snap(max(dinb_depth + HALF + rule("licon.14"),
                     p_bottom + rule("difftap.8") + rule("difftap.9")))
    n_bottom = snap(n_top + wn)
    # the WE bar passes under the end of the one n gate that stops at the strip, pull_down_bl_dinb
    bar_top = snap(n_bottom + CAP + POLY_SPACE)
    bar_bottom = snap(bar_top + rule("poly.1a"))
    gate_depth = snap((bar_top + bar_bottom) / 2)
    if gate_depth < n_bottom + rule("licon.14") + HALF - 1e-9:
        raise ValueError(f"{name}: the gate contacts under the n strips are closer than licon.14")
    din_depth = snap(gate_depth + MET1_LINE / 2 + rule("m1.2") + VIA_LINE / 2)
    p_tap_depth = snap(bar_bottom + POLY_TO_TAP + TAP_HEIGHT / 2)
    height = snap(max(p_tap_depth + TAP_HEIGHT / 2 + IMPLANT, din_depth + VIA_LINE / 2 + rule("m1.2") / 2))

    def y(depth):
        return snap(height - depth)

    block.outline(width, height)
    p_row = DiffRow("pfet", p_items, left_x, y(p_top), "top")
    n_left = DiffRow("nfet", n_left_items, left_x, y(n_top), "top")
    n_right = DiffRow("nfet", n_right_items, right_x, y(n_top), "top")

    # poly: the p gates come down and the n gates up to within poly.4 of the other strip, so that a gate whose
    # n and p halves stand apart is one piece of the width of both across the gap
    middle = snap(n_top - p_bottom - POLY_TO_DIFF)
    below_n = snap(bar_bottom - n_bottom)
    p_row.draw(canvas, extend={gate.name: (middle, CAP) for gate in p_row.gates})
    n_left.draw(canvas, extend={gate.name: (below_n, middle) for gate in n_left.gates})
    n_right.draw(canvas, extend={"pull_down_bl_dinb": (CAP, middle), "pull_down_bl_we": (below_n, middle)})
    din_bar = (n_left.gate_x[0][0], n_left.gate_x[1][1])
    we_bar = (n_left.gate_x[2][0], n_right.gate_x[1][1])
    for x1, x2 in (din_bar, we_bar):
        canvas.rect("poly", x1, y(bar_bottom), x2, y(bar_top))
    # the DIN contact's pad stands between the bar's two gates, so the bar is as high as the pad
    canvas.rect("poly", din_bar[0], y(gate_depth) - PAD_WIDE / 2, din_bar[1], y(gate_depth) + PAD_WIDE / 2)

    # contacts of each net in the strips
    p_contact = {node.net: [] for node in p_row.nodes}
    for index, node in enumerate(p_row.nodes):
        p_contact[node.net].append(p_row.contact_centres(index))
    n_contact = {}
    for row in (n_left, n_right):
        for index, node in enumerate(row.nodes):
            if node.contacted:
                n_contact.setdefault(node.net, []).append(row.contact_centres(index))

    # n+ tap under the VDD rail, shared with the columns on both sides; its li runs to both edges
    tap_left = rule("difftap.10")
    xs = tap_strip(canvas, "n", tap_left, width, y(tap_depth))
    canvas.rect("li", 0, y(tap_depth) - HALF, width + HALF, y(tap_depth) + HALF)
    # the tap's contacts stand closer than ct.2 allows mcons, so every other one takes an mcon
    for x in xs[::2]:
        canvas.centred("mcon", x, y(tap_depth), rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, y(rail_depth), width, height)
    for centres in p_contact["VDD"]:
        x, low = centres[-1]
        canvas.rect("li", x - HALF, low, x + HALF, y(tap_depth))

    # VSS rail over the n strips at their lowest contacts, wide enough for the shields' via1
    vss_y = min(centre[1] for centres in n_contact["VSS"] for centre in centres)
    for centres in n_contact["VSS"]:
        x, _ = centres[0]
        canvas.centred("mcon", x, vss_y, rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, vss_y - VIA_LINE / 2, width + MCON_REACH, vss_y + VIA_LINE / 2)

    # p+ tap centred on the right edge under the WE bar, joined to the edge's VSS node
    tap_strip(canvas, "p", width - TAP_HEIGHT / 2, width + TAP_HEIGHT / 2, y(p_tap_depth))
    canvas.rect("li", width - HALF, y(p_tap_depth), width + HALF, vss_y)

    # BLB and BL: each p drain up to its met2 line through a met1 stub, each n drain to its p drain on li
    p_y = p_contact["BL"][0][0][1]
    stubs = {}
    for net, x_line in (("BLB", x_blb), ("BL", x_bl)):
        x_node = p_contact[net][0][0][0]
        canvas.centred("mcon", x_node, p_y, rule("ct.1"), rule("ct.1"))
        canvas.centred("via1", x_line, p_y, rule("via.1a"), rule("via.1a"))
        canvas.centred("met2", x_line, p_y, *VIA_PAD)
        canvas.rect("met2", x_line - MET2 / 2, p_y, x_line + MET2 / 2, height)
        stubs[net] = (x_line - VIA_REACH, x_node + MCON_REACH)
        canvas.rect("met1", stubs[net][0], p_y - VIA_LINE / 2, stubs[net][1], p_y + VIA_LINE / 2)
    if stubs["BL"][0] - stubs["BLB"][1] < rule("m1.2") - 1e-9:
        raise ValueError(f"{name}: the BLB and BL stubs over the p strip are closer than m1.2")

    # DINB contact between the strips, its li kept li.3 clear of BL's li that passes it on the right
    x_bl_node = p_contact["BL"][0][0][0]
    x_dinb_gate = snap(x_bl_node - HALF - LI_SPACE - HALF)
    poly_contact(canvas, x_dinb_gate, y(dinb_depth), along="v", li_along="v")
    if x_dinb_gate + PAD_NARROW / 2 < p_row.gate_x[3][0] + 1e-9:
        raise ValueError(f"{name}: the DINB contact does not reach its gate")

    # BLB's n drain joins its p drain on li across the gap at the DINB contact's depth
    x_blb_p = p_contact["BLB"][0][0][0]
    x_blb_n, blb_n_y = n_contact["BLB"][0][-1]
    canvas.rect("li", x_blb_p - HALF, y(dinb_depth) - HALF, x_blb_p + HALF, p_y)
    canvas.rect("li", x_blb_p - HALF, y(dinb_depth) - HALF, x_blb_n + HALF, y(dinb_depth) + HALF)
    canvas.rect("li", x_blb_n - HALF, blb_n_y, x_blb_n + HALF, y(dinb_depth) + HALF)

    # BL's li comes down beside the DINB contact and turns under it to the n drain
    x_bl_n, bl_n_y = n_contact["BL"][0][-1]
    jog_top = snap(y(dinb_depth) - LI_PAD / 2 - LI_SPACE)
    canvas.rect("li", x_bl_node - HALF, jog_top - CONTACT, x_bl_node + HALF, p_y)
    canvas.rect("li", x_bl_n - HALF, jog_top - CONTACT, x_bl_node + HALF, jog_top)
    canvas.rect("li", x_bl_n - HALF, bl_n_y, x_bl_n + HALF, jog_top)

    # DINB on li from the inverter's drains, and on met1 across to its contact
    x_dinb = p_contact["DINB"][0][0][0]
    dinb_n_y = n_contact["DINB"][0][-1][1]
    canvas.rect("li", x_dinb - HALF, dinb_n_y, x_dinb + HALF, p_y)
    for x in (x_dinb, x_dinb_gate):
        canvas.centred("mcon", x, y(dinb_depth), rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", x_dinb - MCON_REACH, y(dinb_depth) - MET1_LINE / 2, x_dinb_gate + MCON_REACH,
                y(dinb_depth) + MET1_LINE / 2)

    # WE contact on its bar between the stacks, onto the WE line across the cell
    x_we = snap((n_left.x_right + n_right.x_left) / 2)
    poly_contact(canvas, x_we, y(gate_depth), along="v", li_along="v")
    canvas.centred("mcon", x_we, y(gate_depth), rule("ct.1"), rule("ct.1"))
    canvas.rect("met1", 0, y(gate_depth) - MET1_LINE / 2, width, y(gate_depth) + MET1_LINE / 2)

    # DIN strip on met2 over the cell's height, between the BLB and BL lines and their pads,
    # down through via1 and li to the contact on the DIN bar
    blb_pad = x_blb + VIA_PAD[0] / 2
    bl_pad = x_bl - VIA_PAD[0] / 2
    x_din = snap((blb_pad + bl_pad) / 2)
    strip = (snap(x_din - DIN_STRIP / 2), snap(x_din + DIN_STRIP / 2))
    if min(strip[0] - blb_pad, bl_pad - strip[1]) < DIN_CLEARANCE - 1e-9:
        raise ValueError(f"{name}: the DIN strip stands closer than {DIN_CLEARANCE} um to a bit line's met2")
    strip_bottom = snap(rule("m2.2") / 2)
    canvas.rect("met2", strip[0], strip_bottom, strip[1], height)
    x_din_gate = snap(min(x_din, we_bar[0] - POLY_SPACE - PAD_NARROW / 2))
    poly_contact(canvas, x_din_gate, y(gate_depth), along="v", li_along="v")
    canvas.rect("li", x_din_gate - HALF, y(din_depth) - HALF, x_din_gate + HALF, y(gate_depth))
    canvas.centred("mcon", x_din_gate, y(din_depth), rule("ct.1"), rule("ct.1"))
    canvas.centred("via1", x_din, y(din_depth), rule("via.1a"), rule("via.1a"))
    canvas.rect("met1", x_din_gate - MCON_REACH, y(din_depth) - VIA_LINE / 2, x_din + VIA_REACH,
                y(din_depth) + VIA_LINE / 2)

    # wells and implants in bands across the cell; a band past the right edge is the neighbour's as well
    beyond = snap(HALF + rule("licon.5a") + IMPLANT)
    boundary = snap(tap_depth + TAP_HEIGHT / 2 + IMPLANT)
    # the strips start less than difftap.8 from the left edge, so the well passes it, as the neighbour's or the
    # tap column's well does
    canvas.rect("nwell", min(0, snap(left_x - rule("difftap.8"))), y(p_bottom + rule("difftap.8")),
                width + snap(HALF + rule("licon.5a") + rule("difftap.8")), height)
    canvas.rect("nsdm", 0, y(boundary), width + IMPLANT, height)
    canvas.rect("psdm", 0, y(p_bottom + IMPLANT), width + beyond, y(boundary))
    canvas.rect("nsdm", 0, y(n_bottom + IMPLANT), width + beyond, y(n_top - IMPLANT))

    block.port("WE", "met1", width / 2, y(gate_depth))
    block.port("DIN", "met2", x_din, height / 2)
    block.port("BL", "met2", x_bl, (p_y + height) / 2)
    block.port("BLB", "met2", x_blb, (p_y + height) / 2)
    block.port("VDD", "met1", width / 2, (y(rail_depth) + height) / 2, use="power")
    block.port("VSS", "met1", width / 2, vss_y, use="ground")
    p_row.add_to(block.twin)
    n_left.add_to(block.twin)
    n_right.add_to(block.twin)
    check_reach(block.cell)

    keep_out = snap(x_bl + MET2 / 2 + rule("m2.2") / 2)
    met2 = db.Region(block.cell.begin_shapes_rec(block.cell.layout().layer(*LAYERS["met2"])))
    if met2.bbox().right * DBU > keep_out + 1e-9:
        raise ValueError(f"{name}: met2 reaches {met2.bbox().right * DBU:.3f} um, into the band from {keep_out} um "
                         f"that the macro keeps for RBL and its shields")
    block.facts = {
        "height": height,
        "din": (x_din, strip_bottom, height),
        "din_width": DIN_STRIP,
        "we_y": y(gate_depth),
        "vdd_rail": (y(rail_depth), height),
        "vss_rail": (snap(vss_y - VIA_LINE / 2), snap(vss_y + VIA_LINE / 2)),
        "vss_y": vss_y,
        "met1_line": MET1_LINE,
        "keep_out": keep_out,
    }
    return block


def _column_places(array, driver):
    """Each column's left edge in the array and whether it is mirrored, read from the bit lines' pins."""
    pins = {port.name: port.x for port in array.ports}
    cell = {port.name: port.x for port in driver.ports}
    width = driver.width
    places = []
    for column in range(COLUMNS):
        x_bl, x_blb = pins[f"BL{column}"], pins[f"BLB{column}"]
        mirrored = x_blb > x_bl
        left = snap(x_bl + cell["BL"] - width if mirrored else x_bl - cell["BL"])
        expected = left + width - cell["BLB"] if mirrored else left + cell["BLB"]
        if abs(expected - x_blb) > 1e-6:
            raise ValueError(f"column {column} of {array.name} has BL and BLB {x_blb - x_bl:.3f} um apart, and "
                             f"{driver.name} {cell['BLB'] - cell['BL']:.3f} um")
        places.append((left, mirrored))
    return places


def _slots(array, places, width):
    """The tap columns' spans: the gaps between columns, and one before the first and after the last."""
    spans = sorted((left, left + width) for left, _ in places)
    tap = snap(array.width - spans[-1][1])
    slots = [(snap(spans[0][0] - tap), spans[0][0])]
    for (_, right), (left, _) in zip(spans, spans[1:]):
        gap = snap(left - right)
        if gap > 1e-6:
            if abs(gap - tap) > 1e-6:
                raise ValueError(f"a gap of {gap:.3f} um between columns of {array.name}, whose tap columns are "
                                 f"{tap:.3f} um wide")
            slots.append((right, left))
    slots.append((spans[-1][1], array.width))
    return slots


def _edge_bands(driver, layer):
    """The y spans where a layer of the driver touches its left edge."""
    cell = driver.cell
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))).merged()
    edge = region & db.Region(db.Box(0, -_units(driver.height), 1, 2 * _units(driver.height)))
    return sorted((piece.bbox().bottom * DBU, piece.bbox().top * DBU) for piece in edge.merged().each())


def write_row(array, driver, name="write_row"):
    """The eight drivers under array's columns, mirrored with them, the tap columns filled, and each column's RBL
    line straight through between grounded VSS shields. x = 0 is the array's left edge and y = 0 its bottom edge.
    """
    width, height = driver.width, driver.height
    places = _column_places(array, driver)
    cell = {port.name: port.x for port in driver.ports}
    facts = driver.facts
    pins = {port.name: port.x for port in array.ports}
    nets = ["WE"] + [f"{net}{column}" for net in ("DIN", "BL", "BLB") for column in range(COLUMNS)]
    block = new_block(name, nets + ["VDD", "VSS"])
    canvas, top = block.canvas, block.cell
    child = canvas.layout.create_cell(driver.name)
    child.copy_tree(driver.cell)

    # drivers under their columns, odd ones mirrored in x as the core's are
    def x_of(column, x):
        left, mirrored = places[column]
        return snap(left + width - x if mirrored else left + x)

    for column, (left, mirrored) in enumerate(places):
        trans = db.Trans(db.Trans.M90, _units(left + width), _units(-height)) if mirrored else \
            db.Trans(_units(left), _units(-height))
        top.insert(db.CellInstArray(child.cell_index(), trans))
        nets_of = {"WE": "WE", "DIN": f"DIN{column}", "BL": f"BL{column}", "BLB": f"BLB{column}", "VDD": "VDD",
                   "VSS": "VSS"}
        block.twin.place(f"column{column}_driver", driver.twin, [nets_of[port] for port in driver.twin.ports])

    # over each tap column the rails, the WE line, the well and the implants run on at the driver's heights
    slots = _slots(array, places, width)
    for layer in ("nwell", "nsdm", "psdm", "met1"):
        for low, high in _edge_bands(driver, layer):
            for x1, x2 in slots:
                canvas.rect(layer, x1, low - height, x2, high - height)

    # RBL straight through at the array's x, a VSS shield between it and BL and another on the shared right edge,
    # both tied to the VSS rail through via1
    vss_y = snap(facts["vss_y"] - height)
    rbl = {snap(pins[f"RBL{column}"] - left if not mirrored else left + width - pins[f"RBL{column}"])
           for column, (left, mirrored) in enumerate(places)}
    if len(rbl) != 1:
        raise ValueError(f"the columns of {array.name} hold RBL at {sorted(rbl)} um from their left edges")
    x_shield = snap((cell["BL"] + rbl.pop()) / 2)
    edges = set()
    for column in range(COLUMNS):
        x_rbl = snap(pins[f"RBL{column}"])
        for x in (x_rbl, x_of(column, x_shield), x_of(column, width - MET2 / 2)):
            canvas.rect("met2", x - MET2 / 2, -height, x + MET2 / 2, 0)
        canvas.centred("via1", x_of(column, x_shield), vss_y, rule("via.1a"), rule("via.1a"))
        canvas.centred("met2", x_of(column, x_shield), vss_y, *VIA_PAD)
        edges.add(x_of(column, width))
    # the edge shields of two mirrored columns make one line as wide as a via1 pad, on which one via1 stands
    for edge in sorted(edges):
        canvas.centred("via1", edge, vss_y, rule("via.1a"), rule("via.1a"))

    # pins: DIN on its strip, the bit lines at the top edge, the lines on the first driver
    x_din, din_low, din_high = facts["din"]
    for column in range(COLUMNS):
        block.port(f"DIN{column}", "met2", x_of(column, x_din), (din_low + din_high) / 2 - height)
        for net in ("BL", "BLB"):
            block.port(f"{net}{column}", "met2", x_of(column, cell[net]), -0.1)
    first = min(left for left, _ in places)
    block.port("WE", "met1", first + width / 2, facts["we_y"] - height)
    low, high = facts["vdd_rail"]
    block.port("VDD", "met1", first + width / 2, (low + high) / 2 - height, use="power")
    block.port("VSS", "met1", first + width / 2, vss_y, use="ground")
    canvas.rect("boundary", slots[0][0], -height, array.width, 0)
    block.width, block.height = array.width, height
    check_reach(top)
    block.facts = {
        "height": height,
        "left": slots[0][0],
        "right": array.width,
        "din": {column: (x_of(column, x_din), snap(din_low - height), snap(din_high - height))
                for column in range(COLUMNS)},
        "din_width": facts["din_width"],
        "we_y": snap(facts["we_y"] - height),
        "vdd_rail": (snap(low - height), snap(high - height)),
        "vss_rail": tuple(snap(value - height) for value in facts["vss_rail"]),
        "rbl_x": {column: snap(pins[f"RBL{column}"]) for column in range(COLUMNS)},
        "shields_x": sorted([x_of(column, x_shield) for column in range(COLUMNS)] + sorted(edges)),
        "tap_columns": slots,
    }
    return block
