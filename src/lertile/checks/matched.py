"""The matched-layout check, read from a built GDS and the block's facts: every guard ring closed and contacted all
round, every matched row with a dummy finger tied to its own ring at each end, and a common-centroid pair's devices
on one centroid."""

import argparse
import os
import sys

import klayout.db as db

from ..device import CONTACT_PITCH
from ..tech import DBU
from .gds import layer, read_cell

# a ring contacted all round has a contact at least every two pitches along its middle line
MAX_GAP = 2 * CONTACT_PITCH
# the drawing grid, in database units
GRID = round(0.005 / DBU)


class MatchedError(Exception):
    """A block that cannot be read or judged."""


def _box(values):
    x1, y1, x2, y2 = (round(value / DBU) for value in values)
    return db.Box(x1, y1, x2, y2)


def _along(point, middle):
    """The distance along the ring's middle line, counter-clockwise from its lower left corner, of the point
    nearest to a contact."""
    left, bottom, right, top = middle
    width, height = right - left, top - bottom
    x = min(max(point.x, left), right)
    y = min(max(point.y, bottom), top)
    # the side the point lies nearest to
    side = min((y - bottom, "bottom"), (right - x, "right"), (top - y, "top"), (x - left, "left"))[1]
    if side == "bottom":
        return x - left
    if side == "right":
        return width + y - bottom
    if side == "top":
        return width + height + right - x
    return 2 * width + height + top - y


def ring_faults(layout, cell, ring):
    """What is wrong with one ring of the facts: a tap that is not closed round the inner box, or a stretch of
    the ring longer than MAX_GAP without a contact under li."""
    inner, outer = _box(ring["inner"]), _box(ring["outer"])
    within = db.Region(outer)
    tap = (db.Region(cell.begin_shapes_rec(layer(layout, "tap"))) & within).merged()
    faults = []
    # the space that holds the inner box's centre must stay clear of the outer box's edges
    space = [polygon.bbox() for polygon in (db.Region(outer) - tap).merged().each() if polygon.inside(inner.center())]
    closed = bool(space) and all(outer.left < box.left and outer.bottom < box.bottom and box.right < outer.right
                                 and box.top < outer.top for box in space)
    if not closed:
        faults.append(f"the {ring['kind']}+ ring's tap is not closed round {ring['inner']}")
    licons = db.Region(cell.begin_shapes_rec(layer(layout, "licon"))) & tap
    li = db.Region(cell.begin_shapes_rec(layer(layout, "li")))
    covered = licons.inside(li)
    if covered.count() < licons.count():
        faults.append(f"the {ring['kind']}+ ring has {licons.count() - covered.count()} contacts without li")
    half = (inner.left - outer.left) / 2
    middle = (outer.left + half, outer.bottom + half, outer.right - half, outer.top - half)
    length = 2 * (middle[2] - middle[0] + middle[3] - middle[1])
    spots = sorted(_along(polygon.bbox().center(), middle) for polygon in covered.each())
    if not spots:
        faults.append(f"the {ring['kind']}+ ring has no contact")
        return faults
    gaps = [(later - earlier, earlier) for earlier, later in zip(spots, spots[1:])]
    gaps.append((spots[0] + length - spots[-1], spots[-1]))
    gap, start = max(gaps)
    if gap * DBU > MAX_GAP + 1e-9:
        faults.append(f"the {ring['kind']}+ ring runs {gap * DBU:.3f} um without a contact from {start * DBU:.3f} um "
                      f"along its middle line, more than {MAX_GAP:.3f} um")
    return faults


def _nets(layout, cell):
    """Gate poly joined through its contacts and the metals up to met2 to the tap and the labels, as a netlist
    to probe; diffusion is left out, so no net runs through a channel or a node."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = ("poly", "tap", "licon", "li", "mcon", "met1", "via1", "met2")
    shapes = {name: l2n.make_layer(layer(layout, name), name) for name in stack}
    for name in shapes:
        l2n.connect(shapes[name])
    for lower in ("poly", "tap"):
        l2n.connect(shapes[lower], shapes["licon"])
    for lower, upper in zip(stack[2:], stack[3:]):
        l2n.connect(shapes[lower], shapes[upper])
    for metal in ("li", "met1", "met2"):
        l2n.connect(shapes[metal], l2n.make_text_layer(layer(layout, f"{metal}_label"), f"{metal}_label"))
    l2n.extract_netlist()
    return l2n, shapes


def row_faults(layout, cell, row, ring, nets):
    """What is wrong with one matched row of the facts: an end finger that is not a dummy tied to the ring."""
    l2n, shapes = nets
    box = _box(row["box"])
    if not (_box(ring["inner"]).contains(box.p1) and _box(ring["inner"]).contains(box.p2)):
        return [f"the row at {row['box']} lies outside its ring's inner box {ring['inner']}"]
    gates = _gates(layout, cell, box)
    fingers = sorted((polygon.bbox().center() for polygon in gates.each()), key=lambda point: point.x)
    if len(fingers) < 3:
        return [f"the row at {row['box']} holds {len(fingers)} gates, fewer than two dummies and a finger"]
    outer, inner = _box(ring["outer"]), _box(ring["inner"])
    tied = l2n.probe_net(shapes["tap"], db.Point(outer.center().x, (outer.bottom + inner.bottom) // 2))
    if tied is None:
        return [f"the ring round the row at {row['box']} has no tap to probe"]

    def on_ring(point):
        net = l2n.probe_net(shapes["poly"], point)
        return net is not None and net.cluster_id == tied.cluster_id

    faults = [f"the row at {row['box']} has no dummy finger at its {end} end"
              for end, point in (("left", fingers[0]), ("right", fingers[-1])) if not on_ring(point)]
    if all(on_ring(point) for point in fingers):
        faults.append(f"every finger of the row at {row['box']} is tied to the ring")
    return faults


def _gates(layout, cell, box):
    return (db.Region(cell.begin_shapes_rec(layer(layout, "poly"))) &
            db.Region(cell.begin_shapes_rec(layer(layout, "diff"))) & db.Region(box)).merged()


def centroid_faults(layout, cell, rows, devices, nets):
    """The centroids of the devices' gates, found by the nets their labels name, must coincide within the grid."""
    l2n, shapes = nets
    found = {device: [] for device in devices}
    by_net = {net: device for device, net in devices.items()}
    for row in rows:
        for polygon in _gates(layout, cell, _box(row["box"])).each():
            net = l2n.probe_net(shapes["poly"], polygon.bbox().center())
            device = by_net.get(net.name if net is not None else None)
            if device:
                found[device].append((polygon.area(), polygon.bbox().center()))
    faults = [f"no gate of {device} is on the net {devices[device]}" for device, gates in found.items() if not gates]
    if faults:
        return faults
    centres = {}
    for device, gates in found.items():
        total = sum(area for area, _ in gates)
        centres[device] = (sum(area * point.x for area, point in gates) / total,
                           sum(area * point.y for area, point in gates) / total)
    (first, (x1, y1)), (second, (x2, y2)) = sorted(centres.items())
    if abs(x1 - x2) > GRID or abs(y1 - y2) > GRID:
        return [f"the centroids of {first} at ({x1 * DBU:.3f}, {y1 * DBU:.3f}) and {second} at "
                f"({x2 * DBU:.3f}, {y2 * DBU:.3f}) are more than the {GRID * DBU:g} um grid apart"]
    return []


def check(gds, name, facts):
    """Every fault of a built block's matched layout, as sentences; an unreadable block raises MatchedError.

    Each row is judged against the ring its "ring" index names, the first when it names none. A centroid at the
    top of the facts spans every row, and one under "parts" spans the rows whose "part" names that part.
    """
    rings = facts.get("rings")
    if not rings:
        raise MatchedError(f"{name}: its facts name no guard ring")
    rows = facts.get("rows") or []
    for row in rows:
        index = row.get("ring", 0)
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(rings):
            raise MatchedError(f"{name}: the row at {row['box']} names ring {index!r} of {len(rings)}")
    parts = facts.get("parts") or {}
    for part, wanted in parts.items():
        if "centroid" in wanted and not any(row.get("part") == part for row in rows):
            raise MatchedError(f"{name}: the {part} part names a centroid and has no row")
    layout, cell = read_cell(gds, name, MatchedError)
    faults = [fault for ring in rings for fault in ring_faults(layout, cell, ring)]
    if rows:
        nets = _nets(layout, cell)
        faults += [fault for row in rows for fault in row_faults(layout, cell, row, rings[row.get("ring", 0)], nets)]
        if facts.get("centroid"):
            faults += centroid_faults(layout, cell, rows, facts["centroid"], nets)
        for part, wanted in parts.items():
            if "centroid" in wanted:
                own = [row for row in rows if row.get("part") == part]
                faults += [f"the {part} part: {fault}" for fault in centroid_faults(layout, cell, own,
                                                                                   wanted["centroid"], nets)]
    return [f"{name}: {fault}" for fault in faults]


def matched_blocks(blocks):
    return [block for block in blocks if "rings" in block.facts]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lertile.checks.matched")
    parser.add_argument("--root", default=".", help="the project, whose cells/ holds the sizes")
    parser.add_argument("--build", default="build", help="the build folder that holds gds/")
    args = parser.parse_args(argv)
    from ..build import blocks
    found = matched_blocks(blocks(args.root))
    if not found:
        print("matched: no block has a guard ring", file=sys.stderr)
        return 1
    faults = []
    for block in found:
        try:
            faults += check(os.path.join(args.build, "gds", f"{block.name}.gds"), block.name, block.facts)
        except MatchedError as error:
            faults.append(str(error))
    for fault in faults:
        print(f"matched: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"matched: {len(found)} blocks pass: {' '.join(block.name for block in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
