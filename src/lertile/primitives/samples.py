"""The sample cells of the primitives, each a block that ties its own well and substrate."""

from ..block import new_block
from ..device import DiffRow, Gate, Node
from ..draw import poly_contact
from ..tech import rule, snap
from .cross_coupled import cross_coupled
from .common_centroid import common_centroid_pair
from .guard_ring import RING, guard_ring, label_ring, ring_facts
from .interdigitated import RING_ROOM, current_mirror, interdigitated_pair
from .series_stack import series_stack, settle

# between the two rings' taps, well past the n ring's n-well and its spacing to the nfet's diffusion
RING_GAP = 1.5


def sample_series_stack():
    return series_stack("nfet", 0.42, 0.15, 3, ["A", "B", "C"], drain="D", source="S",
                        name="sample_series_stack")


def sample_cross_coupled():
    return cross_coupled((0.42, 0.15), (0.55, 0.15), depth=2, name="sample_cross_coupled")


def sample_guard_ring():
    """An nfet in a p+ ring tied to VSS beside a pfet in an n+ ring and n-well tied to VDD."""
    block = new_block("sample_guard_ring", ["D", "G", "S", "VSS", "PD", "PG", "PS", "VDD"])
    canvas = block.canvas
    cap = rule("poly.8")
    labels, rings = [], []
    x0 = 0.0
    for kind, device, (drain, gate, source), body in (("p", "nfet", ("D", "G", "S"), "VSS"),
                                                      ("n", "pfet", ("PD", "PG", "PS"), "VDD")):
        name = f"{device[0]}0"
        w = 0.84
        row = DiffRow(device, [Node(drain), Gate(name, gate, w, 0.15), Node(source)], x0, 0)
        x_gate = snap(sum(row.gate_x[0]) / 2)
        y_pad = snap(w + RING_ROOM)
        row.draw(canvas, extend={name: (cap, y_pad - w)})
        implant = rule("nsd.enclosure")
        canvas.rect("nsdm" if device == "nfet" else "psdm", row.x_left - implant, -implant, row.x_right + implant,
                    w + implant)
        poly_contact(canvas, x_gate, y_pad, along="h", li_along="h")
        ring = guard_ring(canvas, kind, row.x_left - RING_ROOM, -RING_ROOM, row.x_right + RING_ROOM,
                          y_pad + RING_ROOM)
        row.add_to(block.twin)
        rings.append(ring)
        labels += [(drain, row.node_x[0], w / 2), (gate, x_gate, y_pad), (source, row.node_x[1], w / 2)]
        x0 = snap(ring["outer"][2] + RING_GAP + RING + RING_ROOM)
    dx, dy = settle(block)
    for net, x, y in labels:
        block.port(net, "li", x + dx, y + dy)
    for ring, body in zip(rings, ("VSS", "VDD")):
        label_ring(block, ring, body, dx, dy)
    block.facts = {"rings": [ring_facts(ring, dx, dy) for ring in rings]}
    return block


def sample_interdigitated_pair():
    return interdigitated_pair("nfet", 1.0, 0.5, units=4, name="sample_interdigitated_pair")


def sample_common_centroid_pair():
    return common_centroid_pair("nfet", 1.0, 0.5, name="sample_common_centroid_pair")


def sample_current_mirror():
    return current_mirror("nfet", 1.0, 0.5, units=4, name="sample_current_mirror")


def samples():
    return [sample_series_stack(), sample_cross_coupled(), sample_guard_ring(), sample_interdigitated_pair(),
            sample_common_centroid_pair(), sample_current_mirror()]
