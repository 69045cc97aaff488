"""A closed ring of contacted tap around a box: p+ in the substrate, or n+ in an n-well that covers the box."""

from ..device import CONTACT, CONTACT_PITCH, TAP_HEIGHT, contact_rows
from ..tech import rule, snap, snap_down

RING = TAP_HEIGHT
HALF_RING = RING / 2
IMPLANT = {"p": "psdm", "n": "nsdm"}


def _contacts(canvas, low, high, at, along):
    """A line of licons centred on at, spread from low to high along x, or along y between the corners' contacts.

    The bottom and top sides hold the corners and their contacts lie a pitch apart. A side along y runs between
    them, and its contacts are spread evenly from a pitch past one corner's middle to a pitch short of the other's,
    so that no stretch round a corner runs further than two pitches without a contact.
    """
    if along == "x":
        spots = contact_rows(low, high, rule("licon.7"), "tap")
    else:
        first, last = low - HALF_RING + CONTACT_PITCH, high + HALF_RING - CONTACT_PITCH
        if last < first - 1e-9:
            raise ValueError(f"tap {high - low:.3f} um is too short for a contact between the corners")
        count = int((last - first) / CONTACT_PITCH + 1e-9) + 1
        # a pitch on the grid that is never under CONTACT_PITCH, the group centred in what is left
        pitch = snap_down((last - first) / (count - 1)) if count > 1 else 0.0
        start = snap(first + (last - first - (count - 1) * pitch) / 2)
        spots = [snap(start + index * pitch) for index in range(count)]
    for spot in spots:
        x, y = (spot, at) if along == "x" else (at, spot)
        canvas.centred("licon", x, y, CONTACT, CONTACT)


def guard_ring(canvas, kind, x1, y1, x2, y2):
    """Draw the ring with its inner edge on the box and return its facts.

    The bottom and top sides run the full width and hold the corners, and the left and right sides
    run between them. Each side has a line of contacts along its middle, and one li line joins all
    four, so the ring is contacted all round.
    """
    if kind not in IMPLANT:
        raise ValueError(f"a guard ring is of kind 'p' or 'n', not {kind!r}")
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    if x2 - x1 < CONTACT or y2 - y1 < CONTACT:
        raise ValueError(f"a guard ring's inner box {x2 - x1:g} by {y2 - y1:g} um is too small")
    outer = (snap(x1 - RING), snap(y1 - RING), snap(x2 + RING), snap(y2 + RING))
    left, bottom, right, top = outer
    sides = {
        "bottom": (left, bottom, right, y1),
        "top": (left, y2, right, top),
        "left": (left, y1, x1, y2),
        "right": (x2, y1, right, y2),
    }
    for side, (a, b, c, d) in sides.items():
        canvas.rect("tap", a, b, c, d)
        if side in ("bottom", "top"):
            _contacts(canvas, a, c, (b + d) / 2, "x")
        else:
            _contacts(canvas, b, d, (a + c) / 2, "y")
    # li along the middle of every side, overlapping at the corners
    half = CONTACT / 2
    middle = {"bottom": bottom + HALF_RING, "top": top - HALF_RING, "left": left + HALF_RING,
              "right": right - HALF_RING}
    # a corner contact may sit on the middle line's corner, so the bottom and top lines reach li.5 past it
    reach = half + rule("li.5")
    for side in ("bottom", "top"):
        canvas.rect("li", left + HALF_RING - reach, middle[side] - half, right - HALF_RING + reach, middle[side] + half)
    canvas.rect("li", middle["left"] - half, bottom + HALF_RING, middle["left"] + half, top - HALF_RING)
    canvas.rect("li", middle["right"] - half, bottom + HALF_RING, middle["right"] + half, top - HALF_RING)
    margin = rule("nsd.enclosure")
    for a, b, c, d in sides.values():
        canvas.rect(IMPLANT[kind], a - margin, b - margin, c + margin, d + margin)
    if kind == "n":
        well = rule("difftap.10")
        canvas.rect("nwell", left - well, bottom - well, right + well, top + well)
    return {"kind": kind, "inner": (x1, y1, x2, y2), "outer": outer, "middle": middle}


def moved(box, dx, dy):
    """A box moved as settle moves the drawing."""
    return tuple(snap(value + (dx if index % 2 == 0 else dy)) for index, value in enumerate(box))


def ring_facts(ring, dx, dy):
    """The facts that the matched-layout check reads, after the drawing moved by (dx, dy)."""
    return {"kind": ring["kind"], "inner": moved(ring["inner"], dx, dy), "outer": moved(ring["outer"], dx, dy)}


def label_ring(block, ring, net, dx, dy):
    """The body's port on the ring's li, in the middle of its bottom side."""
    block.port(net, "li", (ring["outer"][0] + ring["outer"][2]) / 2 + dx, ring["middle"]["bottom"] + dy,
               use="ground" if net == "VSS" else "power")
