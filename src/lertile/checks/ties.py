"""The tap's ties read from its GDS: a contacted p+ tap on VSS and a contacted n+ tap in the n-well on VDD."""

import klayout.db as db

from .gds import layer as _layer
from .gds import read_cell


class TieError(Exception):
    pass


def tap_ties(gds, cell):
    """Return the net names that the p+ and n+ taps reach; raise TieError when a tie is missing."""
    layout, top = read_cell(gds, cell, TieError)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_layer(_layer(layout, name), name)
              for name in ("tap", "psdm", "nsdm", "nwell", "licon", "li", "mcon", "met1")}
    label = l2n.make_text_layer(_layer(layout, "met1_label"), "met1_label")
    p_tap = shapes["tap"] & shapes["psdm"] - shapes["nwell"]
    n_tap = shapes["tap"] & shapes["nsdm"] & shapes["nwell"]
    l2n.register(p_tap, "p_tap")
    l2n.register(n_tap, "n_tap")
    for region in (p_tap, n_tap):
        l2n.connect(region)
        l2n.connect(region, shapes["licon"])
    for lower, upper in (("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        l2n.connect(shapes[lower])
        l2n.connect(shapes[lower], shapes[upper])
    l2n.connect(shapes["met1"])
    l2n.connect(shapes["met1"], label)
    l2n.extract_netlist()

    found = {}
    for kind, region, rail in (("p+ tap", p_tap, "VSS"), ("n+ tap", n_tap, "VDD")):
        polygons = list(region.each())
        if not polygons:
            raise TieError(f"{gds}: {cell} has no {kind}")
        names = set()
        for polygon in polygons:
            contacts = shapes["licon"] & db.Region(polygon)
            if contacts.is_empty():
                raise TieError(f"{gds}: a {kind} of {cell} has no contact")
            net = l2n.probe_net(region, polygon.bbox().center())
            names.add(net.expanded_name() if net is not None else "")
        if names != {rail}:
            raise TieError(f"{gds}: the {kind} of {cell} reaches {sorted(names)}, not {rail}")
        found[kind] = rail
    return found
