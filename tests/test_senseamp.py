import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from lertile.cells.senseamp import (HOLD_NETS, INPUT_NETS, LATCH_N_NETS, LATCH_P_NETS, PORTS, SINGLES, senseamp,
                                    sizes_of, twin)
from lertile.checks.gds import read_cell
from lertile.checks.matched import MatchedError, _nets, check
from lertile.device import DiffRow
from lertile.primitives import common_centroid_pair, interdigitated_pair, split_pair
from lertile.primitives.split import split_items

ROOT = Path(__file__).resolve().parent.parent


def sizes():
    with open(ROOT / "cells" / "senseamp.toml", "rb") as handle:
        return tomllib.load(handle)


def schematic(found):
    """The amplifier's devices as its sizes give them, taken from the primitives' twins apart from the drawing."""
    devices = []
    w, l = found["pass"]
    for outer, held in (("INP", "HP"), ("INN", "HN")):
        devices += [("pfet", held, "SAE", outer, "VDD", w, l)] * found["fingers"]
    parts = [(interdigitated_pair("nfet", *found["hold"], units=found["units"]), HOLD_NETS),
             (common_centroid_pair("nfet", *found["input"], patterns=found["patterns"]), INPUT_NETS),
             (interdigitated_pair("pfet", *found["latch_p"], units=found["latch_p_units"]), LATCH_P_NETS)]
    for part, nets in parts:
        devices += [(d.kind, *(nets.get(net, net) for net in (d.drain, d.gate, d.source)), d.body, d.w, d.l)
                    for d in part.twin.devices]
    latch = DiffRow("nfet", split_items(found["pattern"], *found["latch_n"], "VSS"), 0, 0)
    devices += [(kind, *(LATCH_N_NETS.get(net, net) for net in (drain, gate, source)), body, w, l)
                for _, kind, drain, gate, source, body, w, l in latch.devices()]
    for _, kind, role, drain, gate, source in SINGLES:
        devices.append((kind, drain, gate, source, "VSS" if kind == "nfet" else "VDD", *found[role]))
    return Counter(devices)


def table(block):
    return [(d.name, d.drain, d.gate, d.source, d.body) for d in block.twin.devices]


def test_twin_is_the_schematic_of_the_sizes():
    block = senseamp(sizes())
    assert block.twin.ports == PORTS
    assert twin(sizes()).spice() == block.twin.spice()
    drawn = Counter((d.kind, d.drain, d.gate, d.source, d.body, d.w, d.l) for d in block.twin.devices)
    assert drawn == schematic(sizes_of(sizes()))
    nets = {net for d in block.twin.devices for net in (d.drain, d.gate, d.source)}
    assert {"HP", "HN", "X", "Y", "P", "Q", "T", "SAEB", "SAED", "DOUTB", "NS", "NR"} <= nets


def test_every_port_is_labelled_on_its_metal():
    block = senseamp(sizes())
    found = {}
    for metal in ("met1", "met2", "met3"):
        shapes = list(db.Region(block.cell.shapes(block.canvas.layer(metal))).merged().each())
        for shape in block.cell.shapes(block.canvas.layer(f"{metal}_label")).each():
            point = shape.text.trans.disp
            found[shape.text.string] = any(polygon.inside(point) for polygon in shapes)
    assert {port: found.get(port) for port in PORTS} == {port: True for port in PORTS}
    assert {port.name for port in block.ports} == set(PORTS)


def test_built_block_passes_the_matched_check(built):
    block = senseamp(sizes())
    assert [ring["kind"] for ring in block.facts["rings"]] == ["p", "p", "p", "n"]
    assert {row["part"]: row["ring"] for row in block.facts["rows"]} == {"hold": 0, "input": 1, "latch_n": 2,
                                                                         "latch_p": 3}
    assert check(built("gds", "senseamp.gds"), "senseamp", block.facts) == []


@pytest.mark.parametrize("pattern, names", [
    ("ABAB", ["dummy_left", "a0", "a1", "isolate0", "b0", "b1", "isolate1", "a2", "a3", "isolate2", "b2", "b3",
              "dummy_right"]),
    ("AABB", ["dummy_left", "a0", "a1", "a2", "a3", "isolate0", "b0", "b1", "b2", "b3", "dummy_right"]),
    ("ABBA", ["dummy_left", "a0", "a1", "isolate0", "b0", "b1", "b2", "b3", "isolate1", "a2", "a3", "dummy_right"]),
])
def test_split_pair_follows_its_pattern_with_isolating_dummies(pattern, names):
    found = table(split_pair("nfet", 1.0, 1.0, pattern))
    assert [row[0] for row in found] == names
    assert {row[1:] for row in found if row[0][0] == "a"} == {("DA", "GA", "SA", "VSS")}
    assert {row[1:] for row in found if row[0][0] == "b"} == {("DB", "GB", "SB", "VSS")}
    assert found[0][1:] == (f"S{pattern[0]}", "VSS", "VSS", "VSS")
    assert found[-1][1:] == (f"S{pattern[-1]}", "VSS", "VSS", "VSS")
    # an isolating dummy is off, between the sources of the units on either side
    for index, row in enumerate(found):
        if row[0].startswith("isolate"):
            before, after = found[index - 1][0][0].upper(), found[index + 1][0][0].upper()
            assert before != after and {row[1], row[3]} == {f"S{before}", f"S{after}"} and row[2] == "VSS"


def test_split_pair_ties_every_dummy_to_its_ring(tmp_path):
    block = split_pair("pfet", 0.84, 0.15, "ABAB", name="split")
    block.write_gds(str(tmp_path / "split.gds"))
    layout, cell = read_cell(str(tmp_path / "split.gds"), "split", MatchedError)
    l2n, shapes = _nets(layout, cell)
    ring = block.facts["rings"][0]
    tap = l2n.probe_net(shapes["tap"], db.Point(round((ring["outer"][0] + ring["outer"][2]) / 2 * 1000),
                                                 round((ring["outer"][1] + ring["inner"][1]) / 2 * 1000)))
    row = block.facts["rows"][0]["box"]
    gates = (db.Region(cell.begin_shapes_rec(layout.layer(66, 20))) &
             db.Region(cell.begin_shapes_rec(layout.layer(65, 20))) &
             db.Region(db.Box(*(round(value * 1000) for value in row)))).merged()
    fingers = sorted((polygon.bbox().center() for polygon in gates.each()), key=lambda point: point.x)
    tied = [l2n.probe_net(shapes["poly"], point).cluster_id == tap.cluster_id for point in fingers]
    assert [device.gate == "VDD" for device in block.twin.devices] == tied
    assert check(str(tmp_path / "split.gds"), "split", block.facts) == []


@pytest.mark.parametrize("pattern", ["AAAA", "", "ABC", None])
def test_split_pair_refuses_a_pattern_without_both_devices(pattern):
    with pytest.raises(ValueError, match="holds units of A and of B"):
        split_pair("nfet", 1.0, 1.0, pattern)
