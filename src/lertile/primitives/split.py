"""Two devices of one type with sources of their own in one strip of diffusion, an isolating dummy finger wherever
the device changes, between dummy fingers, inside a guard ring."""

from ..device import DiffRow, Gate, Node
from ..draw import mcon_met1, poly_contact, via1_pads
from ..tech import rule, snap, snap_down, snap_up
from .guard_ring import guard_ring, label_ring, moved, ring_facts
from .interdigitated import BAR_CLEAR, DRAIN_LINE, METAL, NPC_HALF, RING_ROOM, drain_line, pair_block, tie_ends
from .series_stack import HALF_CONTACT, P_CONTACT_SPACE, PAD_NARROW, PAD_WIDE, TAP_KIND, li_reach, settle


def split_items(pattern, w, l, body):
    """A dummy, then units of two fingers about a drain in the pattern's order, each device with its own
    sources, a dummy wherever the device changes, and a dummy at the end."""
    items = [Node(body), Gate("dummy_left", body, w, l)]
    counts = {"A": 0, "B": 0}
    previous = None
    isolating = 0
    for side in pattern:
        if previous is not None and side != previous:
            items += [Node(f"S{previous}"), Gate(f"isolate{isolating}", body, w, l)]
            isolating += 1
        name, first = side.lower(), counts[side]
        counts[side] += 2
        items += [Node(f"S{side}"), Gate(f"{name}{first}", f"G{side}", w, l), Node(f"D{side}"),
                  Gate(f"{name}{first + 1}", f"G{side}", w, l, drain_right=False)]
        previous = side
    items += [Node(f"S{previous}"), Gate("dummy_right", body, w, l, drain_right=False), Node(body)]
    return items


def split_pair(kind, w, l, pattern="ABBA", name="split_pair"):
    """Devices A and B of fingers w/l in units of two fingers, laid in the pattern's order in one strip.

    A's gates reach a bar above the strip and B's a bar below it. Every dummy reaches a poly contact just over the
    strip, under A's bar, and a line of li along the strip ties those contacts to the ring at both ends.
    """
    if not isinstance(pattern, str) or set(pattern) != {"A", "B"}:
        raise ValueError(f"{name}: the pattern holds units of A and of B, not {pattern!r}")
    w, l, body, block = pair_block(kind, w, l, name, ("GA", "GB", "DA", "DB", "SA", "SB"))
    canvas = block.canvas
    cap = rule("poly.8")
    row = DiffRow(kind, split_items(pattern, w, l, body), 0, 0)
    centre = [snap(sum(span) / 2) for span in row.gate_x]

    # the dummies' contacts keep licon.14, or licon.9 from p+ diffusion, from the strip and li.3 from its li
    along = "h" if l >= PAD_WIDE - 1e-9 else "v"
    pad_half = (PAD_NARROW if along == "h" else PAD_WIDE) / 2
    contact_space = P_CONTACT_SPACE if kind == "pfet" else rule("licon.14")
    y_tie = snap_up(max(w + contact_space, li_reach(row)[1] + rule("li.3")) + HALF_CONTACT)
    y_a = snap_up(y_tie + pad_half + rule("poly.2") + PAD_NARROW / 2)
    y_b = snap_down(-BAR_CLEAR)
    extend = {}
    for gate in row.gates:
        if gate.net == body:
            extend[gate.name] = (cap, y_tie + pad_half - w)
        elif gate.net == "GA":
            extend[gate.name] = (cap, y_a - w)
        else:
            extend[gate.name] = (-y_b, cap)
    row.draw(canvas, extend=extend)
    bars = {}
    for net, y in (("GA", y_a), ("GB", y_b)):
        indexes = [index for index, gate in enumerate(row.gates) if gate.net == net]
        left, right = row.gate_x[indexes[0]][0], row.gate_x[indexes[-1]][1]
        canvas.rect("poly", left, y - PAD_NARROW / 2, right, y + PAD_NARROW / 2)
        bars[net] = (snap((left + right) / 2), y)
        poly_contact(canvas, *bars[net], along="h", li_along="h")
    for index, gate in enumerate(row.gates):
        if gate.net == body:
            poly_contact(canvas, centre[index], y_tie, along=along, li_along="h")

    bottom = min(y_b - NPC_HALF, -DRAIN_LINE - METAL / 2)
    ring = guard_ring(canvas, TAP_KIND[kind], row.x_left - RING_ROOM, bottom - RING_ROOM, row.x_right + RING_ROOM,
                      y_a + NPC_HALF + RING_ROOM)
    half = HALF_CONTACT
    left, right = ring["middle"]["left"], ring["middle"]["right"]
    canvas.rect("li", left, y_tie - half, right, y_tie + half)
    middle = snap(w / 2)
    tie_ends(canvas, row, middle, left, right)

    # drains on met1 lines above and below the strip, and over each the met2 line of its device's sources
    lines = {"DA": snap(w + DRAIN_LINE), "DB": snap(-DRAIN_LINE)}
    reach = {net: drain_line(canvas, row, net, y_line) for net, y_line in lines.items()}
    line = rule("via.1a") + 2 * rule("m2.4")
    sources = {}
    for net, y_line in (("SA", lines["DA"]), ("SB", lines["DB"])):
        xs = [row.node_x[index] for index, node in enumerate(row.nodes) if node.net == net]
        for x in xs:
            mcon_met1(canvas, x, middle)
            via1_pads(canvas, x, middle)
            canvas.rect("met2", x - line / 2, min(middle, y_line), x + line / 2, max(middle, y_line))
        canvas.rect("met2", xs[0] - line / 2, y_line - line / 2, xs[-1] + line / 2, y_line + line / 2)
        sources[net] = (xs[0], y_line)

    implant = rule("nsd.enclosure")
    canvas.rect("nsdm" if kind == "nfet" else "psdm", row.x_left - implant, -implant, row.x_right + implant,
                w + implant)
    row.add_to(block.twin)
    dx, dy = settle(block)
    block.port("GA", "li", bars["GA"][0] + dx, bars["GA"][1] + dy)
    block.port("GB", "li", bars["GB"][0] + dx, bars["GB"][1] + dy)
    block.port("DA", "met1", reach["DA"][0] + dx, lines["DA"] + dy)
    block.port("DB", "met1", reach["DB"][0] + dx, lines["DB"] + dy)
    block.port("SA", "met2", sources["SA"][0] + dx, sources["SA"][1] + dy)
    block.port("SB", "met2", sources["SB"][0] + dx, sources["SB"][1] + dy)
    label_ring(block, ring, body, dx, dy)
    block.facts = {
        "rings": [ring_facts(ring, dx, dy)],
        "rows": [{"box": moved((row.x_left, 0, row.x_right, w), dx, dy)}],
        "pattern": pattern,
    }
    return block
