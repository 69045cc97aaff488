import klayout.db as db
import pytest

from lertile.block import new_block
from lertile.primitives import common_centroid_pair, current_mirror, guard_ring, interdigitated_pair


def table(block):
    return [(d.name, d.drain, d.gate, d.source, d.body) for d in block.twin.devices]


def test_interdigitated_fingers_alternate_between_dummies():
    found = table(interdigitated_pair("nfet", 1.0, 0.5, units=4))
    assert [row[0] for row in found] == ["dummy_left", "a0", "a1", "b0", "b1", "a2", "a3", "b2", "b3", "dummy_right"]
    assert found[0] == ("dummy_left", "S", "VSS", "VSS", "VSS")
    assert found[-1] == ("dummy_right", "S", "VSS", "VSS", "VSS")
    assert {row[1:] for row in found if row[0].startswith("a")} == {("DA", "GA", "S", "VSS")}
    assert {row[1:] for row in found if row[0].startswith("b")} == {("DB", "GB", "S", "VSS")}


def test_pfet_pair_sits_in_an_n_ring_on_vdd():
    block = interdigitated_pair("pfet", 0.84, 0.15)
    assert block.twin.ports == ["GA", "GB", "DA", "DB", "S", "VDD"]
    assert [ring["kind"] for ring in block.facts["rings"]] == ["n"]
    assert {d.body for d in block.twin.devices} == {"VDD"}


@pytest.mark.parametrize("units", [0, 1, 3, 2.0, True])
def test_units_must_be_even(units):
    with pytest.raises(ValueError, match="units must be an even whole number"):
        interdigitated_pair("nfet", 1.0, 0.5, units=units)


def test_unknown_kind_and_size_are_refused():
    with pytest.raises(ValueError, match="nfet or pfet"):
        interdigitated_pair("nokit", 1.0, 0.5)
    with pytest.raises(ValueError, match="under"):
        current_mirror("nfet", 0.3, 0.5)


def test_common_centroid_strips_follow_their_patterns():
    found = table(common_centroid_pair("nfet", 1.0, 0.5))
    active = [row for row in found if "dummy" not in row[0]]
    assert "".join(row[2][1] for row in active[::2]) == "ABBABAAB"
    assert [row[0] for row in found if "dummy" in row[0]] == ["top_dummy_left", "top_dummy_right",
                                                             "bottom_dummy_left", "bottom_dummy_right"]
    assert len({row[0] for row in found}) == len(found)


@pytest.mark.parametrize("patterns", [("ABBA",), ("ABBA", "BAA"), ("AAAA", "AAAA"), ("ABCA", "BAAB"), ("AAAA", "BBBB")])
def test_common_centroid_refuses_bad_patterns(patterns):
    with pytest.raises(ValueError, match="two unit orders"):
        common_centroid_pair("nfet", 1.0, 0.5, patterns=patterns)


@pytest.mark.parametrize("patterns", [("ABBA", "BAAB"), ("AB", "BA")])
def test_common_centroid_drains_are_wired_alike(patterns):
    block = common_centroid_pair("nfet", 0.6, 0.5, patterns=patterns)
    met1 = db.Region(block.cell.shapes(block.canvas.layer("met1"))).merged()
    wiring = {}
    for port in block.ports:
        if port.name in ("DA", "DB"):
            point = db.DPoint(port.x, port.y).to_itype(block.cell.layout().dbu)
            shapes = [polygon for polygon in met1.each() if polygon.inside(point)]
            assert len(shapes) == 1
            wiring[port.name] = (shapes[0].area(), shapes[0].perimeter())
    assert wiring["DA"] == wiring["DB"]


def test_mirror_reference_is_diode_connected():
    block = current_mirror("nfet", 1.0, 0.5, units=4)
    assert block.twin.ports == ["REF", "OUT", "S", "VSS"]
    found = table(block)
    assert {row[1:] for row in found if row[0].startswith("a")} == {("REF", "REF", "S", "VSS")}
    assert {row[1:] for row in found if row[0].startswith("b")} == {("OUT", "REF", "S", "VSS")}


def test_guard_ring_refuses_an_unknown_kind_and_a_box_under_a_contact():
    canvas = new_block("ring", ["VSS"]).canvas
    with pytest.raises(ValueError, match="of kind 'p' or 'n'"):
        guard_ring(canvas, "q", 0, 0, 1, 1)
    with pytest.raises(ValueError, match="too small"):
        guard_ring(canvas, "p", 0, 0, 0.165, 1)
    assert guard_ring(canvas, "p", 0, 0, 0.17, 1)["outer"] == (-0.41, -0.41, 0.58, 1.41)
