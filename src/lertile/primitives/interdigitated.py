"""Two devices of one type interdigitated in one strip of diffusion, between dummy fingers, inside a guard ring."""

from ..block import new_block
from ..device import DiffRow, Gate, Node
from ..draw import mcon_met1, poly_contact, via1_pads
from ..tech import rule, snap, snap_down, snap_up
from .guard_ring import guard_ring, label_ring, moved, ring_facts
from .series_stack import BODY, PAD_NARROW, TAP_KIND, device_size, settle

# room between the pair's outermost shapes and its ring, past difftap.3 with both implants' enclosures,
# licon.9 from a poly contact to a p+ tap and li.3 between li lines
RING_ROOM = 0.4
# a met1 line as wide as an mcon's pad
METAL = rule("ct.1") + 2 * rule("m1.4")
# a drain line's centre lies this far past the strip's edge, with its met1 clear of the strip's contact pads
DRAIN_LINE = 0.2
# a bar keeps poly.2 from the end caps of the strip's other device
BAR_CLEAR = rule("poly.8") + rule("poly.2") + PAD_NARROW / 2
# a bar whose contact carries met1 and a via keeps m1.2 from the drain line between it and its strip
OUTER_BAR = max(BAR_CLEAR, DRAIN_LINE + METAL / 2 + rule("m1.2") + rule("via.1a") / 2 + rule("via.4a"))
# a poly contact's npc square reaches this far from its centre
NPC_HALF = max(rule("licon.1") + 2 * rule("licon.15"), rule("npc.1")) / 2


def finger_items(units, w, l, body):
    """A dummy, then units of two fingers about a shared drain, A and B in turn, then a dummy.

    Sources sit between the units, so A and B share them, and each dummy sits between a source and the body.
    """
    items = [Node(body), Gate("dummy_left", body, w, l)]
    for unit in range(units):
        side = "AB"[unit % 2]
        first = 2 * (unit // 2)
        items += [Node("S"), Gate(f"{side.lower()}{first}", f"G{side}", w, l),
                  Node(f"D{side}"), Gate(f"{side.lower()}{first + 1}", f"G{side}", w, l, drain_right=False)]
    items += [Node("S"), Gate("dummy_right", body, w, l, drain_right=False), Node(body)]
    return items


def drain_line(canvas, row, net, y_line, start=None):
    """The drains of net in row on a met1 line at y_line, each dropped to it from its contact nearest the line.

    The line runs from start, where given, to the farthest drain; returns the x of its ends.
    """
    up = y_line > row.y0
    xs = [] if start is None else [start]
    for index, node in enumerate(row.nodes):
        if node.net != net:
            continue
        centres = row.contact_centres(index)
        x, y = centres[-1] if up else centres[0]
        mcon_met1(canvas, x, y)
        canvas.rect("met1", x - METAL / 2, y, x + METAL / 2, y_line)
        xs.append(x)
    canvas.rect("met1", min(xs) - METAL / 2, y_line - METAL / 2, max(xs) + METAL / 2, y_line + METAL / 2)
    return min(xs), max(xs)


def tie_ends(canvas, row, middle, left, right):
    """li from the strip's end nodes at height middle to the ring's left and right middle lines."""
    half = rule("licon.1") / 2
    for index, ring_x in ((0, left), (len(row.nodes) - 1, right)):
        canvas.rect("li", ring_x, middle - half, row.node_x[index], middle + half)


def pair_block(kind, w, l, name, ports=("GA", "GB", "DA", "DB", "S")):
    """The checked sizes, the body net, and an empty block with a pair's ports and its body."""
    if kind not in BODY:
        raise ValueError(f"{name}: a device kind is nfet or pfet, not {kind!r}")
    w, l = device_size(name, w, l)
    body = BODY[kind]
    return w, l, body, new_block(name, [*ports, body])


def _strip(kind, w, l, units, name, ports, bar):
    """The strip of an interdigitated pair in its ring, with its bars bar um from the strip's edges."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise ValueError(f"{name}: units must be an even whole number of at least 2, not {units!r}")
    w, l, body, block = pair_block(kind, w, l, name, ports)
    canvas = block.canvas
    cap = rule("poly.8")
    row = DiffRow(kind, finger_items(units, w, l, body), 0, 0)
    gates = {gate.name: index for index, gate in enumerate(row.gates)}

    # A's gates reach a poly bar above the strip and B's a bar below it, past the other's end caps
    y_a = snap_up(w + bar)
    y_b = snap_down(-bar)
    extend = {}
    for gate in row.gates:
        if gate.net == "GA" or gate.name == "dummy_right":
            extend[gate.name] = (cap, y_a - w)
        else:
            extend[gate.name] = (-y_b, cap)
    row.draw(canvas, extend=extend)
    centre = {gate.name: snap(sum(row.gate_x[gates[gate.name]]) / 2) for gate in row.gates}
    bars = {}
    for net, y in (("GA", y_a), ("GB", y_b)):
        spans = [row.gate_x[gates[gate.name]] for gate in row.gates if gate.net == net]
        left, right = min(span[0] for span in spans), max(span[1] for span in spans)
        canvas.rect("poly", left, y - PAD_NARROW / 2, right, y + PAD_NARROW / 2)
        bars[net] = (snap((left + right) / 2), y)
        poly_contact(canvas, *bars[net], along="h", li_along="h")

    # the dummies' gates and the strip's end nodes go to the ring on li
    bottom = min(y_b - NPC_HALF, -DRAIN_LINE - METAL / 2)
    ring = guard_ring(canvas, TAP_KIND[kind], row.x_left - RING_ROOM, bottom - RING_ROOM, row.x_right + RING_ROOM,
                      y_a + NPC_HALF + RING_ROOM)
    half = rule("licon.1") / 2
    left, right = ring["middle"]["left"], ring["middle"]["right"]
    for dummy, y, ring_x in (("dummy_left", y_b, left), ("dummy_right", y_a, right)):
        poly_contact(canvas, centre[dummy], y, along="h", li_along="h")
        canvas.rect("li", ring_x, y - half, centre[dummy], y + half)
    middle = snap(w / 2)
    tie_ends(canvas, row, middle, left, right)

    # drains on met1 lines above and below the strip, the sources on a met2 line along it
    lines = {"DA": snap(w + DRAIN_LINE), "DB": snap(-DRAIN_LINE)}
    reach = {net: drain_line(canvas, row, net, y_line) for net, y_line in lines.items()}
    sources = [index for index, node in enumerate(row.nodes) if node.net == "S"]
    for index in sources:
        mcon_met1(canvas, row.node_x[index], middle)
        via1_pads(canvas, row.node_x[index], middle)
    line = rule("via.1a") + 2 * rule("m2.4")
    canvas.rect("met2", row.node_x[sources[0]], middle - line / 2, row.node_x[sources[-1]], middle + line / 2)

    implant = rule("nsd.enclosure")
    canvas.rect("nsdm" if kind == "nfet" else "psdm", row.x_left - implant, -implant, row.x_right + implant,
                w + implant)
    return {"block": block, "row": row, "bars": bars, "lines": lines, "reach": reach, "middle": middle,
            "source": row.node_x[sources[0]], "ring": ring, "body": body, "w": w, "units": units}


def _finish(parts, labels):
    """Move the drawing to the origin, label the ports given as (net, metal, x, y) and the ring, and set the facts."""
    block, row, ring = parts["block"], parts["row"], parts["ring"]
    dx, dy = settle(block)
    for net, metal, x, y in labels:
        block.port(net, metal, x + dx, y + dy)
    label_ring(block, ring, parts["body"], dx, dy)
    block.facts = {
        "rings": [ring_facts(ring, dx, dy)],
        "rows": [{"box": moved((row.x_left, 0, row.x_right, parts["w"]), dx, dy)}],
        "units": parts["units"],
    }
    return block


def interdigitated_pair(kind, w, l, units=2, name="interdigitated_pair"):
    """Devices A and B of W/L w/l a finger, each of units two-finger units, laid ABAB... in one strip.

    units counts the units of both devices together and must be even, so that A and B have as many fingers.
    """
    parts = _strip(kind, w, l, units, name, ("GA", "GB", "DA", "DB", "S"), BAR_CLEAR)
    parts["row"].add_to(parts["block"].twin)
    bars, lines, reach = parts["bars"], parts["lines"], parts["reach"]
    return _finish(parts, [("GA", "li", *bars["GA"]), ("GB", "li", *bars["GB"]),
                           ("DA", "met1", reach["DA"][0], lines["DA"]), ("DB", "met1", reach["DB"][0], lines["DB"]),
                           ("S", "met2", parts["source"], parts["middle"])])


def current_mirror(kind, w, l, units=2, name="current_mirror"):
    """A reference device A, diode-connected, and an output device B on its gate, interdigitated as in the pair.

    Both bars' contacts join the reference's drain line: A's from above, and B's on met2 round the right end
    of the sources' line, into the drain line carried on to the strip's right end.
    """
    parts = _strip(kind, w, l, units, name, ("REF", "OUT", "S"), OUTER_BAR)
    block, row, bars, lines, reach = parts["block"], parts["row"], parts["bars"], parts["lines"], parts["reach"]
    canvas = block.canvas
    x_a, y_a = bars["GA"]
    mcon_met1(canvas, x_a, y_a, along="h")
    canvas.rect("met1", x_a - METAL / 2, lines["DA"], x_a + METAL / 2, y_a)
    x_b, y_b = bars["GB"]
    x_turn = snap(row.node_x[-1])
    mcon_met1(canvas, x_b, y_b, along="h")
    via1_pads(canvas, x_b, y_b, along="h")
    via1_pads(canvas, x_turn, lines["DA"], along="h")
    canvas.rect("met2", x_b, y_b - METAL / 2, x_turn + METAL / 2, y_b + METAL / 2)
    canvas.rect("met2", x_turn - METAL / 2, y_b - METAL / 2, x_turn + METAL / 2, lines["DA"])
    canvas.rect("met1", reach["DA"][1], lines["DA"] - METAL / 2, x_turn, lines["DA"] + METAL / 2)
    renamed = {"GA": "REF", "GB": "REF", "DA": "REF", "DB": "OUT"}
    for device, device_kind, drain, gate, source, body, width, length in row.devices():
        block.twin.add(device, device_kind, renamed.get(drain, drain), renamed.get(gate, gate),
                       renamed.get(source, source), body, width, length)
    return _finish(parts, [("REF", "met1", reach["DA"][0], lines["DA"]), ("OUT", "met1", reach["DB"][0], lines["DB"]),
                           ("S", "met2", parts["source"], parts["middle"])])
