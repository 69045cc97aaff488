import klayout.db as db
import pytest

from lertile.primitives import cross_coupled, series_stack
from lertile.primitives.samples import samples

# drain, gate, source, body of each device of the pair
PAIR = {
    1: {
        "pu_q": ("pfet", "Q", "QB", "VDD", "VDD"),
        "pd_q": ("nfet", "Q", "QB", "VSS", "VSS"),
        "pu_qb": ("pfet", "QB", "Q", "VDD", "VDD"),
        "pd_qb": ("nfet", "QB", "Q", "VSS", "VSS"),
    },
    2: {
        "pu_q_top": ("pfet", "xq", "QB", "VDD", "VDD"),
        "pu_q_bottom": ("pfet", "Q", "QB", "xq", "VDD"),
        "pd_q": ("nfet", "Q", "QB", "VSS", "VSS"),
        "pu_qb_top": ("pfet", "xqb", "Q", "VDD", "VDD"),
        "pu_qb_bottom": ("pfet", "QB", "Q", "xqb", "VDD"),
        "pd_qb": ("nfet", "QB", "Q", "VSS", "VSS"),
    },
}


def _table(twin):
    return {d.name: (d.kind, d.drain, d.gate, d.source, d.body) for d in twin.devices}


def _labels(block):
    found = []
    for metal in ("li", "met1", "met2", "met3"):
        shapes = list(db.Region(block.cell.shapes(block.canvas.layer(metal))).merged().each())
        for shape in block.cell.shapes(block.canvas.layer(f"{metal}_label")).each():
            point = shape.text.trans.disp
            found.append((shape.text.string, any(polygon.inside(point) for polygon in shapes)))
    return found


def test_series_stack_twin_is_a_chain():
    twin = series_stack("nfet", 0.42, 0.15, 3, ["A", "B", "C"]).twin
    assert twin.ports == ["D", "A", "B", "C", "S", "VSS"]
    assert _table(twin) == {
        "stack1": ("nfet", "D", "A", "mid1", "VSS"),
        "stack2": ("nfet", "mid1", "B", "mid2", "VSS"),
        "stack3": ("nfet", "mid2", "C", "S", "VSS"),
    }
    assert {(d.w, d.l) for d in twin.devices} == {(0.42, 0.15)}


def test_tied_pfet_stack_has_one_gate_port():
    twin = series_stack("pfet", 0.84, 0.3, 4, "G", drain="OUT", source="VDDX").twin
    assert twin.ports == ["OUT", "G", "VDDX", "VDD"]
    assert len(twin.devices) == 4
    assert {(d.kind, d.gate, d.body, d.w, d.l) for d in twin.devices} == {("pfet", "G", "VDD", 0.84, 0.3)}


@pytest.mark.parametrize("depth", [1, 2])
def test_cross_coupled_twin_follows_the_table(depth):
    twin = cross_coupled((0.42, 0.15), (0.55, 0.2), depth=depth).twin
    assert twin.ports == ["Q", "QB", "VDD", "VSS"]
    assert len(twin.devices) == 2 + 2 * depth
    assert _table(twin) == PAIR[depth]
    sizes = {(d.kind, d.w, d.l) for d in twin.devices}
    assert sizes == {("pfet", 0.42, 0.15), ("nfet", 0.55, 0.2)}
    assert "m=" not in twin.spice()


@pytest.mark.parametrize("block", [
    *samples(),
    series_stack("pfet", 1.0, 0.5, 2, ["A", "B"]),
    series_stack("nfet", 2.0, 0.15, 1, "G"),
    cross_coupled((0.84, 0.15), (0.42, 0.3), depth=1),
], ids=lambda block: block.name)
def test_every_shape_is_on_the_grid(block):
    for index in block.canvas.layout.layer_indexes():
        for shape in block.cell.shapes(index).each():
            box = shape.bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % 5 == 0, f"{shape} off the 5 nm grid"


@pytest.mark.parametrize("block", samples(), ids=lambda block: block.name)
def test_sample_labels_its_ports_on_metal_inside_its_outline(block):
    labels = _labels(block)
    assert sorted(name for name, _ in labels) == sorted(block.twin.ports)
    assert all(on_metal for _, on_metal in labels)
    assert not block.row
    outline = db.Region(block.cell.shapes(block.canvas.layer("boundary")))
    assert outline.bbox() == block.cell.bbox()
    assert outline.bbox().left == outline.bbox().bottom == 0
    assert block.width * block.height > 0


def test_sample_ties_well_and_substrate_inside():
    blocks = {block.name: block for block in samples()}
    pair = blocks["sample_cross_coupled"]
    taps = db.Region(pair.cell.shapes(pair.canvas.layer("tap")))
    nwell = db.Region(pair.cell.shapes(pair.canvas.layer("nwell")))
    assert taps.count() == 2
    assert (taps & nwell).count() == 1
    stack = blocks["sample_series_stack"]
    assert db.Region(stack.cell.shapes(stack.canvas.layer("tap"))).count() == 1


@pytest.mark.parametrize("call, message", [
    (lambda: series_stack("nfet", 0.42, 0.15, 0, "G"), "count"),
    (lambda: series_stack("nfet", 0.41, 0.15, 2, "G"), "under"),
    (lambda: series_stack("nfet", 0.42, 0.1, 2, "G"), "under"),
    (lambda: series_stack("nmos", 0.42, 0.15, 2, "G"), "unknown"),
    (lambda: series_stack("nfet", 0.423, 0.15, 2, "G"), "grid"),
    (lambda: series_stack("nfet", 0.42, 0.15, 3, ["A", "B"]), "3 devices"),
    (lambda: series_stack("nfet", 0.42, 0.15, 3, ["A", "A", "B"]), "all different"),
    (lambda: series_stack("nfet", 0.42, 0.15, 2, ["D", "B"]), "different nets"),
    (lambda: cross_coupled((0.42, 0.15), (0.55, 0.15), depth=3), "depth"),
    (lambda: cross_coupled((0.36, 0.15), (0.55, 0.15)), "pull-up"),
    (lambda: cross_coupled((0.42, 0.15), 0.55), "each"),
])
def test_bad_parameters_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()
