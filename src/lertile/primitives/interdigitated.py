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
METAL = rule("ct.1") + 2 * rule("m1.4")
# a drain line's centre lies this far past the strip's edge, with its met1 clear of the strip's contact pads
DRAIN_LINE = 0.2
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


def pair_block(kind, w, l, name):
    """The checked sizes, the body net, and an empty block with a pair's ports."""
    if kind not in BODY:
        raise ValueError(f"{name}: a device kind is nfet or pfet, not {kind!r}")
    w, l = device_size(name, w, l)
    body = BODY[kind]
    return w, l, body, new_block(name, ["GA", "GB", "DA", "DB", "S", body])


def interdigitated_pair(kind, w, l, units=2, name="interdigitated_pair"):
    """Devices A and B of W/L w/l a finger, each of units two-finger units, laid ABAB... in one strip.

    units counts the units of both devices together and must be even, so that A and B have as many fingers.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise ValueError(f"{name}: units must be an even whole number of at least 2, not {units!r}")
    w, l, body, block = pair_block(kind, w, l, name)
    canvas = block.canvas
    cap = rule("poly.8")
    row = DiffRow(kind, finger_items(units, w, l, body), 0, 0)
    gates = {gate.name: index for index, gate in enumerate(row.gates)}

    # A's gates reach a poly bar above the strip and B's a bar below it, past the other's end caps
    y_a = snap_up(w + cap + rule("poly.2") + PAD_NARROW / 2)
    y_b = snap_down(-(cap + rule("poly.2") + PAD_NARROW / 2))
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
    middle = row.contact_centres(0)[len(row.contact_centres(0)) // 2][1]
    for index, ring_x in ((0, left), (len(row.nodes) - 1, right)):
        canvas.rect("li", ring_x, middle - half, row.node_x[index], middle + half)

    # drains on met1 lines above and below the strip, the sources on a met2 line along it
    lines = {"DA": snap(w + DRAIN_LINE), "DB": snap(-DRAIN_LINE)}
    for net, y_line in lines.items():
        xs = [row.node_x[index] for index, node in enumerate(row.nodes) if node.net == net]
        for index, node in enumerate(row.nodes):
            if node.net != net:
                continue
            centres = row.contact_centres(index)
            x, y = centres[-1] if net == "DA" else centres[0]
            mcon_met1(canvas, x, y)
            canvas.rect("met1", x - METAL / 2, y, x + METAL / 2, y_line)
        canvas.rect("met1", min(xs) - METAL / 2, y_line - METAL / 2, max(xs) + METAL / 2, y_line + METAL / 2)
    sources = [index for index, node in enumerate(row.nodes) if node.net == "S"]
    for index in sources:
        mcon_met1(canvas, row.node_x[index], middle)
        via1_pads(canvas, row.node_x[index], middle)
    line = rule("via.1a") + 2 * rule("m2.4")
    canvas.rect("met2", row.node_x[sources[0]], middle - line / 2, row.node_x[sources[-1]], middle + line / 2)

    implant = rule("nsd.enclosure")
    canvas.rect("nsdm" if kind == "nfet" else "psdm", row.x_left - implant, -implant, row.x_right + implant,
                w + implant)

    row.add_to(block.twin)
    dx, dy = settle(block)
    block.port("GA", "li", bars["GA"][0] + dx, bars["GA"][1] + dy)
    block.port("GB", "li", bars["GB"][0] + dx, bars["GB"][1] + dy)
    for net, y_line in lines.items():
        x = next(row.node_x[index] for index, node in enumerate(row.nodes) if node.net == net)
        block.port(net, "met1", x + dx, y_line + dy)
    block.port("S", "met2", row.node_x[sources[0]] + dx, middle + dy)
    label_ring(block, ring, body, dx, dy)
    block.facts = {
        "rings": [ring_facts(ring, dx, dy)],
        "rows": [{"box": moved((row.x_left, 0, row.x_right, w), dx, dy), "fingers": [gate.name for gate in row.gates],
                  "dummies": ["dummy_left", "dummy_right"]}],
        "units": units,
    }
    return block
