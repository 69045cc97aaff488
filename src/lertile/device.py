"""Transistors in a strip of diffusion, and taps."""

from dataclasses import dataclass

import klayout.db as db

from .tech import DBU, MIN_DEVICE_WIDTH, rule, snap

CONTACT = rule("licon.1")
CONTACT_TO_GATE = rule("licon.11")
END_ENCLOSURE = rule("licon.5c")
SIDE_ENCLOSURE = rule("licon.5a")
CONTACT_PITCH = CONTACT + rule("licon.2")


@dataclass
class Gate:
    name: str
    net: str
    w: float
    l: float
    drain_right: bool = True


@dataclass
class Node:
    net: str
    contacted: bool = True
    # an end node shared with a neighbour mirrored about the strip's end: its contact is centred on that end
    edge: bool = False
    # the least length of the node along the strip, for a gate that must line up with another strip's
    length: float = 0.0
    # where the contacts sit across the strip: "middle", or against its "low" or "high" side
    at: str = "middle"
    # at most this many contacts across the strip, or as many as fit when 0
    contacts: int = 0


def node_width(contacted, end, stepped=False, edge=False):
    """Diffusion from a gate edge to the next gate edge, or to the strip's end.

    Where the gates beside a node differ in width, the wider diffusion must reach poly.7
    past its gate and still keep poly.4 from the narrower gate's end cap.
    """
    if edge:
        return CONTACT_TO_GATE + CONTACT / 2
    if end:
        return CONTACT_TO_GATE + CONTACT + END_ENCLOSURE
    width = 2 * CONTACT_TO_GATE + CONTACT if contacted else rule("poly.2")
    if stepped:
        width = max(width, rule("poly.7") + rule("poly.4"))
    return width


def contact_rows(band_low, band_high, enclosure=SIDE_ENCLOSURE, what="diffusion"):
    """Centres of the licons that fit across a band of diffusion or tap."""
    usable = band_high - band_low - 2 * enclosure
    if usable < CONTACT - 1e-9:
        raise ValueError(f"{what} {band_high - band_low:.3f} um is too narrow for a contact")
    count = int((usable - CONTACT + 1e-9) // CONTACT_PITCH) + 1
    span = (count - 1) * CONTACT_PITCH
    middle = (band_low + band_high) / 2
    return [snap(middle - span / 2 + index * CONTACT_PITCH) for index in range(count)]


class DiffRow:
    """Devices in one strip of diffusion: node, gate, node, gate, ... node.

    The strip starts at x0 and grows to the right. With align 'bottom' every gate's
    diffusion starts at y0 and grows up; with 'top' it ends at y0 and grows down.
    """

    def __init__(self, kind, items, x0, y0, align="bottom", body=None):
        if kind not in ("nfet", "pfet"):
            raise ValueError(f"unknown device kind {kind}")
        if len(items) < 3 or len(items) % 2 == 0:
            raise ValueError("a row is node, gate, node, ... node")
        self.kind = kind
        self.nodes = items[0::2]
        self.gates = items[1::2]
        if not all(isinstance(node, Node) for node in self.nodes):
            raise ValueError("a row alternates nodes and gates")
        if not (self.nodes[0].contacted and self.nodes[-1].contacted):
            raise ValueError("both ends of a row are contacted")
        if any(node.edge for node in self.nodes[1:-1]):
            raise ValueError("only an end node can be shared at an edge")
        for gate in self.gates:
            if gate.w < MIN_DEVICE_WIDTH - 1e-9:
                raise ValueError(f"{gate.name}: width {gate.w} um is under {MIN_DEVICE_WIDTH} um")
            if gate.l < rule("poly.1a") - 1e-9:
                raise ValueError(f"{gate.name}: length {gate.l} um is under {rule('poly.1a')} um")
        self.align = align
        self.y0 = y0
        self.body = body or ("VSS" if kind == "nfet" else "VDD")
        self.gate_x = []
        self.node_x = []
        x = x0
        self.x_left = x0
        for index, node in enumerate(self.nodes):
            end = index in (0, len(self.nodes) - 1)
            stepped = not end and abs(self.gates[index - 1].w - self.gates[index].w) > 1e-9
            width = max(node_width(node.contacted, end, stepped, node.edge), node.length)
            if node.edge:
                self.node_x.append(snap(x if index == 0 else x + width))
            elif index == 0:
                self.node_x.append(snap(x + END_ENCLOSURE + CONTACT / 2))
            elif end:
                self.node_x.append(snap(x + CONTACT_TO_GATE + CONTACT / 2))
            else:
                self.node_x.append(snap(x + width / 2))
            x += width
            if index < len(self.gates):
                gate = self.gates[index]
                self.gate_x.append((snap(x), snap(x + gate.l)))
                x += gate.l
        self.x_right = snap(x)

    def span(self, width):
        if self.align == "bottom":
            return self.y0, snap(self.y0 + width)
        return snap(self.y0 - width), self.y0

    def gate_span(self, index):
        return self.span(self.gates[index].w)

    def node_band(self, index):
        """The y band that every gate beside a node covers."""
        beside = [self.gates[i].w for i in (index - 1, index) if 0 <= i < len(self.gates)]
        return self.span(min(beside))

    def outline(self):
        widest = max(gate.w for gate in self.gates)
        low, high = self.span(widest)
        return self.x_left, low, self.x_right, high

    def contact_centres(self, index):
        low, high = self.node_band(index)
        side = self.nodes[index].at
        if side == "low":
            high = low + CONTACT + 2 * SIDE_ENCLOSURE
        elif side == "high":
            low = high - CONTACT - 2 * SIDE_ENCLOSURE
        elif side != "middle":
            raise ValueError(f"a node's contacts sit at low, middle or high, not {side!r}")
        rows = contact_rows(low, high)
        keep = self.nodes[index].contacts
        if 0 < keep < len(rows):
            span = (keep - 1) * CONTACT_PITCH
            rows = [snap((low + high) / 2 - span / 2 + step * CONTACT_PITCH) for step in range(keep)]
        return [(self.node_x[index], y) for y in rows]

    def draw(self, canvas, extend=None, li_along="across"):
        """Draw diffusion, contacts with li, and gate poly.

        extend maps a gate's name to the poly's (below, above) reach past the diffusion,
        where the default is the end cap. li_along puts li's 0.08 enclosure of the contacts
        across the strip or along it, for every node or as a map from a node's index.
        """
        extend = extend or {}
        cap = rule("poly.8")
        space = rule("poly.4")
        for index, gate in enumerate(self.gates):
            left, right = self.gate_x[index]
            low, high = self.gate_span(index)
            canvas.rect("diff", left, low, right, high)
            below, above = extend.get(gate.name, (cap, cap))
            canvas.rect("poly", left, low - below, right, high + above)
        for index, node in enumerate(self.nodes):
            # licon.5c's 0.06 is met across a strip of at least MIN_DEVICE_WIDTH, so a shared end keeps licon.5a
            beyond = SIDE_ENCLOSURE + CONTACT / 2 if node.edge else 0.0
            if index == 0:
                left, right = self.x_left - beyond, self.gate_x[0][0]
            elif index == len(self.nodes) - 1:
                left, right = self.gate_x[-1][1], self.x_right + beyond
            else:
                left, right = self.gate_x[index - 1][1], self.gate_x[index][0]
            low, high = self.node_band(index)
            canvas.rect("diff", left, low, right, high)
            for side, gate_index in ((-1, index - 1), (1, index)):
                if not 0 <= gate_index < len(self.gates):
                    continue
                wide_low, wide_high = self.gate_span(gate_index)
                if (wide_low, wide_high) == (low, high):
                    continue
                # only an inner node can step, and its wider part keeps poly.4 from the other gate
                if side < 0:
                    canvas.rect("diff", left, wide_low, right - space, wide_high)
                else:
                    canvas.rect("diff", left + space, wide_low, right, wide_high)
            if node.contacted:
                centres = self.contact_centres(index)
                for x, y in centres:
                    canvas.centred("licon", x, y, CONTACT, CONTACT)
                half = CONTACT / 2
                x = self.node_x[index]
                along = li_along.get(index, "across") if isinstance(li_along, dict) else li_along
                if along == "across":
                    canvas.rect("li", x - half, centres[0][1] - half - rule("li.5"),
                                x + half, centres[-1][1] + half + rule("li.5"))
                else:
                    canvas.rect("li", x - half - rule("li.5"), centres[0][1] - half,
                                x + half + rule("li.5"), centres[-1][1] + half)

    def devices(self):
        found = []
        for index, gate in enumerate(self.gates):
            left, right = self.nodes[index].net, self.nodes[index + 1].net
            drain, source = (right, left) if gate.drain_right else (left, right)
            found.append((gate.name, self.kind, drain, gate.net, source, self.body, gate.w, gate.l))
        return found

    def add_to(self, subcircuit):
        for name, kind, drain, gate, source, body, w, l in self.devices():
            subcircuit.add(name, kind, drain, gate, source, body, w, l)


class Column:
    """A DiffRow turned to run down from y = top, the first node at the top.

    align "left" puts every device's left edge at x = side, and "right" every right edge.
    """

    def __init__(self, kind, items, side, top, align="left"):
        if align not in ("left", "right"):
            raise ValueError(f"a column aligns left or right, not {align!r}")
        self.row = DiffRow(kind, items, 0, 0, align="bottom" if align == "left" else "top")
        self.side = side
        self.top = top

    def y(self, along):
        return snap(self.top - along)

    def x(self, across):
        return snap(self.side + across)

    def gate_y(self, index):
        start, end = self.row.gate_x[index]
        return self.y(end), self.y(start)

    def gate_x(self, index):
        low, high = self.row.gate_span(index)
        return self.x(low), self.x(high)

    def contact_centres(self, index):
        return [(self.x(across), self.y(along)) for along, across in self.row.contact_centres(index)]

    def draw(self, canvas, extend=None, li_along="across"):
        """extend maps a gate's name to the poly's (left, right) reach past the diffusion."""
        scratch = canvas.scratch()
        self.row.draw(scratch, extend, li_along)
        canvas.paste(scratch, db.Trans(db.Trans.R270, round(self.side / DBU), round(self.top / DBU)))

    def devices(self):
        return self.row.devices()


TAP_HEIGHT = CONTACT + 2 * rule("licon.7")


def tap_strip(canvas, kind, x1, x2, y_centre):
    """A row of contacted tap along x, with li over its contacts. kind 'p' is p+ in the substrate."""
    enclosure = rule("licon.7")
    low, high = y_centre - TAP_HEIGHT / 2, y_centre + TAP_HEIGHT / 2
    canvas.rect("tap", x1, low, x2, high)
    xs = contact_rows(x1, x2, enclosure, "tap")
    for x in xs:
        canvas.centred("licon", x, y_centre, CONTACT, CONTACT)
    half = CONTACT / 2
    canvas.rect("li", xs[0] - half - rule("li.5"), y_centre - half, xs[-1] + half + rule("li.5"), y_centre + half)
    implant = "psdm" if kind == "p" else "nsdm"
    margin = rule("nsd.enclosure")
    canvas.rect(implant, x1 - margin, low - margin, x2 + margin, high + margin)
    return xs


def tap_column(canvas, kind, y1, y2, x_centre):
    """tap_strip turned to run along y from y1 to y2, centred on x_centre; returns its contacts' y."""
    scratch = canvas.scratch()
    ys = tap_strip(scratch, kind, y1, y2, x_centre)
    canvas.paste(scratch, db.Trans(db.Trans.M45, 0, 0))
    return ys


def finger_count(role, fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{role}: fingers must be a whole number of at least 1, not {fingers!r}")
    return fingers


def finger_items(prefix, w, l, fingers, gate, drain, source):
    """Fingers side by side from a source at the left end, so that neighbours share their nodes."""
    items = []
    for index in range(fingers):
        items += [Node(source if index % 2 == 0 else drain),
                  Gate(f"{prefix}{index + 1}", gate, w, l, drain_right=index % 2 == 0)]
    items.append(Node(source if fingers % 2 == 0 else drain))
    return items


def wire_node(canvas, row, index, y, down_to=None):
    """An mcon on a node's li at y, the li stretched to reach it, or down to down_to; returns the node's x."""
    half = CONTACT / 2
    centres = row.contact_centres(index)
    low, high = centres[0][1] - half - rule("li.5"), centres[-1][1] + half + rule("li.5")
    x = row.node_x[index]
    reach_low = min(y - half, low) if down_to is None else down_to
    if reach_low < low:
        canvas.rect("li", x - half, reach_low, x + half, low)
    if y + half > high:
        canvas.rect("li", x - half, high, x + half, y + half)
    canvas.centred("mcon", x, y, rule("ct.1"), rule("ct.1"))
    return x
