"""The mirrored arrayer: a row cell on its pitch between tap columns, with its twin from the same placement."""

import math

import klayout.db as db

from ..block import new_block
from ..tech import DBU, LAYERS, rule

# a tap's reach grows in steps no larger than the least n-well width or gap, so that it crosses no well
# it should not, as Magic's LU.2 and LU.3 grow it
P_TAP_STEP = rule("nwell.1")
N_TAP_STEP = rule("nwell.2a")


class ArrayError(ValueError):
    pass


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ArrayError(f"the number of {name} must be a whole number of at least 1, not {value!r}")
    return value


def groups(columns, span):
    """Cell columns between tap columns, as even as the span allows, the larger groups first."""
    _count("columns", columns)
    _count("columns between tap columns", span)
    count = math.ceil(columns / span)
    small, extra = divmod(columns, count)
    return [small + 1] * extra + [small] * (count - extra)


def slots(columns, span):
    """Left to right, 'tap' for a tap column or the index of a cell column."""
    order, column = ["tap"], 0
    for size in groups(columns, span):
        order += list(range(column, column + size)) + ["tap"]
        column += size
    return order


def _units(value):
    return round(value / DBU)


def _region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer])))


def _piece(cell, port):
    """The merged shape of a port's metal under its label."""
    point = db.Point(_units(port.x), _units(port.y))
    for polygon in _region(cell, port.metal).merged().each():
        if polygon.inside(point):
            return polygon
    raise ArrayError(f"{cell.name}: no {port.metal} under the label of {port.name}")


def _edge_intervals(region, box, side):
    """The spans along one side of box where the region touches it."""
    depth = 1
    strips = {
        "left": db.Box(box.left, box.bottom, box.left + depth, box.top),
        "right": db.Box(box.right - depth, box.bottom, box.right, box.top),
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + depth),
        "top": db.Box(box.left, box.top - depth, box.right, box.top),
    }
    touched = (region & db.Region(strips[side])).merged()
    along_y = side in ("left", "right")
    spans = sorted((piece.bbox().bottom, piece.bbox().top) if along_y else (piece.bbox().left, piece.bbox().right)
                   for piece in touched.each())
    return [(low - (box.bottom if along_y else box.left), high - (box.bottom if along_y else box.left))
            for low, high in spans]


def _mirror(side, box):
    """The reflection about one side of box."""
    if side == "left":
        return db.Trans(db.Trans.M90, box.left * 2, 0)
    if side == "right":
        return db.Trans(db.Trans.M90, box.right * 2, 0)
    if side == "bottom":
        return db.Trans(db.Trans.M0, 0, box.bottom * 2)
    return db.Trans(db.Trans.M0, 0, box.top * 2)


def check_edges(cell, tap, row_nets, column_nets, shared_nets):
    """Refuse a cell whose neighbours, mirrored about each edge, would not meet it shape for shape."""
    outline = db.Box(0, 0, _units(cell.width), _units(cell.height))
    beyond = {
        "left": db.Box(outline.left - 10 ** 6, -10 ** 6, outline.left, 10 ** 6),
        "right": db.Box(outline.right, -10 ** 6, outline.right + 10 ** 6, 10 ** 6),
        "bottom": db.Box(-10 ** 6, outline.bottom - 10 ** 6, 10 ** 6, outline.bottom),
        "top": db.Box(-10 ** 6, outline.top, 10 ** 6, outline.top + 10 ** 6),
    }
    layout = cell.cell.layout()
    for name, (number, datatype) in LAYERS.items():
        if name == "boundary" or name.endswith("_label"):
            continue
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = db.Region(cell.cell.begin_shapes_rec(index))
        for side, band in beyond.items():
            past = shapes & db.Region(band)
            if past.is_empty():
                continue
            # a shape past an edge is shared with the mirrored neighbour, so the neighbour's copy must cover it
            stray = past - shapes.transformed(_mirror(side, outline))
            if not stray.is_empty():
                box = stray.bbox()
                raise ArrayError(f"{cell.name}: {name} past the {side} edge at ({box.left * DBU:.3f}, "
                                 f"{box.bottom * DBU:.3f}) is not matched by the cell mirrored about that edge")

    ports = {port.name: port for port in cell.ports}
    tap_box = db.Box(0, 0, _units(tap.width), _units(tap.height))
    if tap_box.height() != outline.height():
        raise ArrayError(f"{tap.name} is {tap.height} um high and {cell.name} {cell.height} um")
    # each junction between mirrored cells meets the same edge twice, so a line need only reach both edges,
    # while a tap column meets either side edge and must carry every line found there
    for net in list(row_nets) + list(shared_nets):
        port = ports[net]
        piece = db.Region(_piece(cell.cell, port))
        spans = {side: _edge_intervals(piece, outline, side) for side in ("left", "right")}
        for side, found in spans.items():
            if not found:
                raise ArrayError(f"{cell.name}: {net} on {port.metal} does not reach the {side} edge, so the "
                                 f"columns would not join it")
        tap_metal = _region(tap.cell, port.metal)
        for side in ("left", "right"):
            have = _edge_intervals(tap_metal, tap_box, side)
            for start, end in spans["left"] + spans["right"]:
                if not any(low <= start and end <= high for low, high in have):
                    raise ArrayError(f"{tap.name}: no {port.metal} at its {side} edge from {start * DBU:.3f} to "
                                     f"{end * DBU:.3f} um, where {cell.name} carries {net}")
    for net in column_nets:
        port = ports[net]
        piece = db.Region(_piece(cell.cell, port))
        for side in ("bottom", "top"):
            if not _edge_intervals(piece, outline, side):
                raise ArrayError(f"{cell.name}: {net} on {port.metal} does not reach the {side} edge, so the "
                                 f"rows would not join it")


def _grown(seeds, distance, step, keep):
    """Seeds grown by distance in steps of at most step, each step clipped by keep."""
    reach, left = seeds, distance
    while left > 1e-9:
        grow = min(step, left)
        reach = keep(reach.sized(_units(grow)))
        left -= grow
    return reach


def unreached(top):
    """Diffusion farther than LU.2 and LU.3 allow from a contacted tap of its well, as (kind, region)."""
    diff, tap, licon = _region(top, "diff"), _region(top, "tap"), _region(top, "licon")
    nwell, nsdm, psdm = _region(top, "nwell"), _region(top, "nsdm"), _region(top, "psdm")
    distance = rule("lu.2")
    p_contacts = licon & (tap & psdm - nwell)
    n_contacts = licon & (tap & nsdm & nwell)
    p_reach = _grown(p_contacts, distance, P_TAP_STEP, lambda region: region - nwell)
    n_reach = _grown(n_contacts, distance, N_TAP_STEP, lambda region: region & nwell)
    return [("n diffusion", (diff - nwell) - p_reach), ("p diffusion", (diff & nwell) - n_reach)]


def check_reach(top):
    for kind, missing in unreached(top):
        if not missing.is_empty():
            box = missing.bbox()
            raise ArrayError(f"{top.name}: {kind} at ({box.left * DBU:.3f}, {box.bottom * DBU:.3f}) is more "
                             f"than {rule('lu.2'):g} um from a contacted tap of its well, so the tap columns must stand closer")


def _placement(flip_x, flip_y, x, y, width, height):
    """The transformation that puts a cell with its lower left corner at x, y, mirrored as asked."""
    if flip_x and flip_y:
        return db.Trans(db.Trans.R180, _units(x + width), _units(y + height))
    if flip_x:
        return db.Trans(db.Trans.M90, _units(x + width), _units(y))
    if flip_y:
        return db.Trans(db.Trans.M0, _units(x), _units(y + height))
    return db.Trans(_units(x), _units(y))


def place_name(row, column):
    return f"row{row}_column{column}"


def mirrored_array(cell, tap, rows, columns, span, name, row_nets, column_nets, shared_nets=("VDD", "VSS")):
    """Rows by columns of cell, odd rows mirrored in y and odd columns in x, a tap column before the first
    column, after the last and wherever span columns have passed."""
    _count("rows", rows)
    order = slots(columns, span)
    nets = list(row_nets) + list(column_nets) + list(shared_nets)
    unknown = [net for net in nets if net not in cell.twin.ports]
    if unknown:
        raise ArrayError(f"{cell.name} has no port {' '.join(unknown)}")
    if len(set(nets)) != len(nets):
        raise ArrayError("a net is named as more than one of row, column and shared nets")
    check_edges(cell, tap, row_nets, column_nets, shared_nets)

    ports = [f"{net}{row}" for row in range(rows) for net in row_nets]
    ports += [f"{net}{column}" for column in range(columns) for net in column_nets]
    ports += list(shared_nets)
    block = new_block(name, ports)
    layout, top = block.canvas.layout, block.cell
    children = {}
    for part in (cell, tap):
        child = layout.create_cell(part.name)
        child.copy_tree(part.cell)
        children[part.name] = child

    places = {}
    x = 0.0
    for slot in order:
        part = tap if slot == "tap" else cell
        for row in range(rows):
            flip_x = slot != "tap" and slot % 2 == 1
            trans = _placement(flip_x, row % 2 == 1, x, row * cell.height, part.width, part.height)
            top.insert(db.CellInstArray(children[part.name].cell_index(), trans))
            if slot != "tap":
                places[(row, slot)] = trans
        x += part.width
    block.outline(round(x, 4), round(rows * cell.height, 4))
    check_reach(top)

    for row in range(rows):
        for column in range(columns):
            own = [f"{place_name(row, column)}_{net}" for net in cell.twin.ports]
            names = {net: f"{net}{row}" for net in row_nets}
            names.update({net: f"{net}{column}" for net in column_nets})
            names.update({net: net for net in shared_nets})
            block.twin.place(place_name(row, column), cell.twin,
                             [names.get(net, local) for net, local in zip(cell.twin.ports, own)])

    ports_of = {port.name: port for port in cell.ports}
    for net in nets:
        port = ports_of[net]
        label_rows = range(rows) if net in row_nets else [0]
        label_columns = range(columns) if net in column_nets else [0]
        for row in label_rows:
            for column in label_columns:
                point = places[(row, column)] * db.Point(_units(port.x), _units(port.y))
                title = f"{net}{row}" if net in row_nets else f"{net}{column}" if net in column_nets else net
                block.port(title, port.metal, point.x * DBU, point.y * DBU, use=port.use)
    block.facts = {"places": places, "order": order, "cell": cell.name, "tap": tap.name}
    return block

