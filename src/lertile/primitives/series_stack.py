"""Devices of one type in series in one strip of diffusion, with no contact between gates."""

import klayout.db as db

from ..block import new_block
from ..device import CONTACT, TAP_HEIGHT, DiffRow, Gate, Node, finger_count, tap_strip
from ..draw import poly_contact
from ..tech import DBU, DEVICE_MODELS, MIN_DEVICE_WIDTH, diagonal_clearance, rule, snap, snap_down, snap_up

BODY = {"nfet": "VSS", "pfet": "VDD"}
TAP_KIND = {"nfet": "p", "pfet": "n"}
HALF_CONTACT = CONTACT / 2
# a poly pad is 0.27 across its licon's narrow sides and 0.33 across its wide ones
PAD_NARROW = CONTACT + 2 * rule("licon.8")
PAD_WIDE = CONTACT + 2 * rule("licon.8a")
LI_LINE = CONTACT
LI_END = HALF_CONTACT + rule("li.5")
HALF_TAP = TAP_HEIGHT / 2
NPC_TO_GATE = rule("npc.4")
POLY_TO_TAP = rule("poly.5")
P_CONTACT_SPACE = rule("licon.9")


def device_size(role, w, l):
    """A device's width and length, checked against the models and the grid."""
    try:
        w, l = float(w), float(l)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{role}: w and l must be numbers ({error})") from error
    if w < MIN_DEVICE_WIDTH - 1e-9:
        raise ValueError(f"{role}: width {w} um is under {MIN_DEVICE_WIDTH} um")
    if l < rule("poly.1a") - 1e-9:
        raise ValueError(f"{role}: length {l} um is under {rule('poly.1a')} um")
    for value in (w, l):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{role}: {value} um is not on the 5 nm grid")
    return snap(w), snap(l)



def fingered_size(sizes, role, cell):
    """A role's (w, l, fingers) from a sizes file's table of that name, checked."""
    try:
        entry = sizes[role]
        w, l, fingers = entry["w"], entry["l"], entry["fingers"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{cell} sizes: {role} needs w, l and fingers ({error})") from error
    return (*device_size(role, w, l), finger_count(role, fingers))

def li_reach(row):
    """The lowest and highest li of a row's contacted nodes."""
    low, high = [], []
    for index, node in enumerate(row.nodes):
        if node.contacted:
            centres = row.contact_centres(index)
            low.append(centres[0][1] - LI_END)
            high.append(centres[-1][1] + LI_END)
    return min(low), max(high)


def tap_below(features, kind):
    """Centre of a tap strip of kind 'p' or 'n' under shapes given as (kind, lowest y) pairs."""
    limits = {
        "diff": rule("difftap.3"),
        "poly": POLY_TO_TAP,
        "poly contact": P_CONTACT_SPACE if kind == "p" else rule("licon.14"),
    }
    centre = []
    for shape, low in features:
        if shape == "li":
            centre.append(low - rule("li.3") - HALF_CONTACT)
        elif shape == "npc":
            centre.append(low - rule("licon.4") - HALF_CONTACT)
        else:
            centre.append(low - limits[shape] - HALF_TAP)
    return snap_down(min(centre))


def tap_above(features, kind):
    """Centre of a tap strip over shapes given as (kind, highest y) pairs."""
    mirrored = [(shape, -high) for shape, high in features]
    return -tap_below(mirrored, kind)


def settle(block):
    """Move the drawing so that its lower left corner is the origin and set the outline."""
    box = block.cell.bbox()
    block.cell.transform(db.Trans(-box.left, -box.bottom))
    block.outline(snap(box.width() * DBU), snap(box.height() * DBU))
    return snap(-box.left * DBU), snap(-box.bottom * DBU)


def gate_nets(gates, count):
    if isinstance(gates, str):
        gates = [gates]
    gates = list(gates)
    if not all(isinstance(net, str) and net for net in gates):
        raise ValueError("gate nets must be non-empty names")
    if len(gates) == 1:
        return gates * count
    if len(gates) != count:
        raise ValueError(f"{len(gates)} gate nets for {count} devices; give one net or one a device")
    if len(set(gates)) != count:
        raise ValueError("gate nets are either all different or one tied net")
    return gates


def stack_items(gates, w, l, drain, source, names, inner, drain_end="left", drain_edge=False, drain_length=0.0):
    """The strip of a series stack: drain node, gate, inner node, ... gate, source node.

    gates, names and inner (the nets between devices) are listed from the drain end. drain_end
    puts the drain at the strip's left or right end, and drain_edge shares its contact with a
    neighbour mirrored about that end, drain_length being the node's least length.
    """
    if not (len(gates) == len(names) == len(inner) + 1):
        raise ValueError(f"{len(gates)} gates, {len(names)} names and {len(inner)} inner nets do not make one stack")
    if drain_end not in ("left", "right"):
        raise ValueError(f"the drain ends a stack on the left or right, not {drain_end!r}")
    right = drain_end == "right"
    items = [Node(drain, edge=drain_edge, length=drain_length)]
    for index, (name, net) in enumerate(zip(names, gates)):
        items.append(Gate(name, net, w, l, drain_right=right))
        last = index == len(gates) - 1
        items.append(Node(source) if last else Node(inner[index], contacted=False))
    return items[::-1] if right else items


def series_stack(kind, w, l, count, gates, drain="D", source="S", name="series_stack"):
    """count devices from drain to source, each w by l, with one tap tying their body.

    gates is one net for tied gates or one net a device, listed from the drain end.
    """
    if kind not in DEVICE_MODELS:
        raise ValueError(f"unknown device kind {kind!r}; use nfet or pfet")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a whole number of at least 1, not {count!r}")
    w, l = device_size(f"{name} {kind}", w, l)
    nets = gate_nets(gates, count)
    body = BODY[kind]
    tied = len(set(nets)) == 1
    ends = {drain, source, body}
    if len(ends) != 3 or ends & set(nets):
        raise ValueError(f"drain {drain}, source {source}, body {body} and gates {' '.join(nets)} "
                         "must be different nets")
    inner = [f"mid{index}" for index in range(1, count)]
    if set(inner) & (ends | set(nets)):
        raise ValueError(f"net names mid1 to mid{count - 1} are the stack's own")

    ports = [drain] + list(dict.fromkeys(nets)) + [source, body]
    block = new_block(name, ports)
    canvas = block.canvas
    items = stack_items(nets, w, l, drain, source, [f"stack{index + 1}" for index in range(count)], inner)
    row = DiffRow(kind, items, 0, 0)
    li_low, li_high = li_reach(row)
    cap = rule("poly.8")
    contact_space = P_CONTACT_SPACE if kind == "pfet" else rule("licon.14")

    # one bar over tied gates, else pads alternately above and below
    pads = []
    bottom_pads = []
    extend = {}
    if tied:
        y = snap_up(w + max(contact_space + HALF_CONTACT,
                            li_high - w + rule("li.3") + LI_LINE / 2,
                            NPC_TO_GATE + rule("licon.15") + HALF_CONTACT))
        left, right = row.gate_x[0][0], row.gate_x[-1][1]
        x = snap((left + right) / 2)
        canvas.rect("poly", left, y - PAD_NARROW / 2, right, y + PAD_NARROW / 2)
        for gate in row.gates:
            extend[gate.name] = (cap, y - w)
        pads.append((nets[0], x, y, "h"))
    else:
        # a pad overhangs its gate, so it clears the next gate's end cap diagonally
        space = rule("poly.2")
        overhang = max(0.0, (PAD_NARROW - l) / 2)
        reach = snap_up(max(cap + diagonal_clearance(space - overhang, space) + PAD_WIDE / 2,
                            contact_space + HALF_CONTACT,
                            li_high - w + rule("li.3") + LI_LINE / 2,
                            NPC_TO_GATE + rule("licon.15") + HALF_CONTACT))
        for index, gate in enumerate(row.gates):
            x = snap(sum(row.gate_x[index]) / 2)
            if index % 2 == 0:
                y = snap(w + reach)
                extend[gate.name] = (cap, y - w)
            else:
                y = snap(-reach)
                extend[gate.name] = (-y, cap)
                bottom_pads.append(y)
            pads.append((gate.net, x, y, "v"))
    row.draw(canvas, extend=extend)
    for net, x, y, along in pads:
        poly_contact(canvas, x, y, along=along, li_along="h")

    # tap under the row
    features = [("diff", 0.0), ("poly", -cap), ("li", li_low)]
    npc_half = max(CONTACT + 2 * rule("licon.15"), rule("npc.1")) / 2
    for y in bottom_pads:
        features += [("poly contact", y - HALF_CONTACT), ("li", y - LI_LINE / 2),
                     ("npc", y - npc_half), ("poly", y - PAD_WIDE / 2)]
    y_tap = tap_below(features, TAP_KIND[kind])
    x1, x2 = row.x_left, row.x_right
    tap_strip(canvas, TAP_KIND[kind], x1, x2, y_tap)
    implant = rule("nsd.enclosure")
    tap_implant_top = snap(y_tap + HALF_TAP + implant)
    canvas.rect("nsdm" if kind == "nfet" else "psdm", x1 - implant, tap_implant_top, x2 + implant, w + implant)
    if kind == "pfet":
        well = rule("difftap.8")
        canvas.rect("nwell", x1 - well, y_tap - HALF_TAP - rule("difftap.10"), x2 + well, w + well)

    # ports after the move to the origin
    dx, dy = settle(block)
    middle = (w / 2) + dy
    block.port(drain, "li", row.node_x[0] + dx, middle)
    block.port(source, "li", row.node_x[-1] + dx, middle)
    labelled = set()
    for net, x, y, _ in pads:
        if net not in labelled:
            block.port(net, "li", x + dx, y + dy)
            labelled.add(net)
    block.port(body, "li", (x1 + x2) / 2 + dx, y_tap + dy, use="ground" if kind == "nfet" else "power")

    row.add_to(block.twin)
    block.facts = {"kind": kind, "count": count, "tied": tied, "area_um2": round(block.width * block.height, 4)}
    return block
