"""Two devices of one type in two strips, ABBA over BAAB, between dummy fingers, inside a guard ring."""

from ..device import DiffRow, Gate, Node
from ..draw import mcon_met1, poly_contact, via1_pads
from ..tech import rule, snap, snap_down, snap_up
from .guard_ring import HALF_RING, guard_ring, label_ring, moved, ring_facts
from .interdigitated import DRAIN_LINE, METAL, NPC_HALF, OUTER_BAR, RING_ROOM, drain_line, pair_block, tie_ends
from .series_stack import PAD_NARROW, PAD_WIDE, TAP_KIND, settle

# the strips' unit orders, top then bottom, so that A and B share one centroid
PATTERNS = ("ABBA", "BAAB")


def strip_items(pattern, w, l, body, place, counts):
    """A dummy, the units of pattern, each two fingers of A or B about its drain, then a dummy."""
    items = [Node(body), Gate(f"{place}_dummy_left", body, w, l)]
    for side in pattern:
        name = side.lower()
        first = counts[side]
        counts[side] += 2
        items += [Node("S"), Gate(f"{name}{first}", f"G{side}", w, l),
                  Node(f"D{side}"), Gate(f"{name}{first + 1}", f"G{side}", w, l, drain_right=False)]
    items += [Node("S"), Gate(f"{place}_dummy_right", body, w, l, drain_right=False), Node(body)]
    return items


def common_centroid_pair(kind, w, l, patterns=PATTERNS, name="common_centroid_pair"):
    """Devices A and B of fingers w/l, in the top strip's unit order over the bottom strip's.

    The top strip's A gates reach a bar above it and the bottom strip's a bar below it. Both strips' B gates
    reach one bar between them. Each strip's drains of A lie on a met1 line above it and its drains of B on one
    below it, so that A and B each have one drain line outside the strips and one between them.
    """
    # each strip needs units of both devices, since its bars carry the contacts of A and B
    if len(patterns) != 2 or len(patterns[0]) != len(patterns[1]) or any(set(pattern) != {"A", "B"}
                                                                          for pattern in patterns):
        raise ValueError(f"{name}: two unit orders of A and B of one length, each holding both, not {patterns!r}")
    w, l, body, block = pair_block(kind, w, l, name)
    canvas = block.canvas
    cap = rule("poly.8")
    counts = {"A": 0, "B": 0}

    # the bottom strip from 0 to w, the shared bar over it and the top strip over the bar; the bar lies between
    # two drain lines, as far from each as an outer bar, so that a contact on it can carry met1 and a via
    y_shared = snap_up(w + OUTER_BAR)
    top_low = snap_up(y_shared + OUTER_BAR)
    rows = {
        "top": DiffRow(kind, strip_items(patterns[0], w, l, body, "top", counts), 0, top_low),
        "bottom": DiffRow(kind, strip_items(patterns[1], w, l, body, "bottom", counts), 0, 0),
    }
    y_top = snap_up(top_low + w + OUTER_BAR)
    y_bottom = snap_down(-OUTER_BAR)
    # where each strip's gates go: (the bar above, the bar below, the net that goes up)
    bars = {"top": (y_top, y_shared, "GA"), "bottom": (y_shared, y_bottom, "GB")}
    x_left, x_right = rows["top"].x_left, rows["top"].x_right
    ring_box = (x_left - RING_ROOM, y_bottom - NPC_HALF - RING_ROOM, x_right + RING_ROOM, y_top + NPC_HALF + RING_ROOM)
    ring_left, ring_right = ring_box[0] - HALF_RING, ring_box[2] + HALF_RING
    half = rule("licon.1") / 2
    spans = {}
    for place, row in rows.items():
        above, below, up = bars[place]
        low = row.y0
        extend = {}
        units = patterns[0] if place == "top" else patterns[1]
        dummy_up = {f"{place}_dummy_left": f"G{units[0]}" != up, f"{place}_dummy_right": f"G{units[-1]}" != up}
        for gate in row.gates:
            goes_up = dummy_up[gate.name] if gate.name in dummy_up else gate.net == up
            extend[gate.name] = (cap, above - low - w) if goes_up else (low - below, cap)
            if gate.net in ("GA", "GB"):
                spans.setdefault((gate.net, above if goes_up else below), []).append(
                    row.gate_x[row.gates.index(gate)])
        row.draw(canvas, extend=extend)
        for dummy, ring_x in ((f"{place}_dummy_left", ring_left), (f"{place}_dummy_right", ring_right)):
            x = snap(sum(row.gate_x[[gate.name for gate in row.gates].index(dummy)]) / 2)
            y = above if dummy_up[dummy] else below
            poly_contact(canvas, x, y, along="h", li_along="h")
            canvas.rect("li", ring_x, y - half, x, y + half)
        # the strip's middle, not a contact row, so that the sources' pads clear the drain lines
        middle = snap(low + w / 2)
        tie_ends(canvas, row, middle, ring_left, ring_right)
        implant = rule("nsd.enclosure")
        canvas.rect("nsdm" if kind == "nfet" else "psdm", x_left - implant, low - implant, x_right + implant,
                    low + w + implant)
    contacts = {}
    for (net, y), gate_spans in spans.items():
        left, right = min(span[0] for span in gate_spans), max(span[1] for span in gate_spans)
        canvas.rect("poly", left, y - PAD_NARROW / 2, right, y + PAD_NARROW / 2)
        # A's bars are contacted at their left ends, so that their met2 to the join runs short
        contacts[(net, y)] = snap(left + PAD_WIDE / 2) if net == "GA" else snap((left + right) / 2)
        poly_contact(canvas, contacts[(net, y)], y, along="h", li_along="h")

    # the A bars join on met2 down the left side, beyond the sources' met2 lines
    x_gate = snap(x_left + rule("via.1a"))
    for (net, y), x in contacts.items():
        if net != "GA":
            continue
        mcon_met1(canvas, x, y, along="h")
        via1_pads(canvas, x, y, along="h")
        canvas.rect("met2", x_gate, y - METAL / 2, x, y + METAL / 2)
    canvas.rect("met2", x_gate - METAL / 2, y_bottom, x_gate + METAL / 2, y_top)

    # drains of A on a met1 line above each strip, joined down the left side, and of B on one below each strip,
    # joined down the right side; each line runs from its join to its drains only
    ends = {"DA": snap(rows["top"].node_x[0]), "DB": snap(rows["top"].node_x[-1])}
    lines = {}
    for place, row in rows.items():
        for net, y_line in (("DA", snap(row.y0 + w + DRAIN_LINE)), ("DB", snap(row.y0 - DRAIN_LINE))):
            drain_line(canvas, row, net, y_line, ends[net])
            lines[(place, net)] = y_line
    for net, x in ends.items():
        canvas.rect("met1", x - METAL / 2, lines[("bottom", net)], x + METAL / 2, lines[("top", net)])

    # sources on a met2 line along each strip, joined down the right side
    line = rule("via.1a") + 2 * rule("m2.4")
    x_source = snap(rows["top"].node_x[-1])
    middles = []
    for row in rows.values():
        middle = snap(row.y0 + w / 2)
        middles.append(middle)
        sources = [index for index, node in enumerate(row.nodes) if node.net == "S"]
        for index in sources:
            mcon_met1(canvas, row.node_x[index], middle)
            via1_pads(canvas, row.node_x[index], middle)
        canvas.rect("met2", row.node_x[sources[0]], middle - line / 2, x_source, middle + line / 2)
    canvas.rect("met2", x_source - line / 2, min(middles), x_source + line / 2, max(middles))

    ring = guard_ring(canvas, TAP_KIND[kind], *ring_box)
    for row in rows.values():
        row.add_to(block.twin)
    dx, dy = settle(block)
    block.port("GA", "li", contacts[("GA", y_top)] + dx, y_top + dy)
    block.port("GB", "li", contacts[("GB", y_shared)] + dx, y_shared + dy)
    block.port("DA", "met1", ends["DA"] + dx, lines[("top", "DA")] + dy)
    block.port("DB", "met1", ends["DB"] + dx, lines[("top", "DB")] + dy)
    block.port("S", "met2", x_source + dx, middles[0] + dy)
    label_ring(block, ring, body, dx, dy)
    block.facts = {
        "rings": [ring_facts(ring, dx, dy)],
        "rows": [{"box": moved((x_left, row.y0, x_right, row.y0 + w), dx, dy)} for row in rows.values()],
        "centroid": {"A": "GA", "B": "GB"},
        "patterns": list(patterns),
    }
    return block
