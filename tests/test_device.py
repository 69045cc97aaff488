import klayout.db as db
import pytest

from lertile.block import new_block
from lertile.device import Column, DiffRow, Gate, Node
from lertile.primitives.series_stack import stack_items
from lertile.tech import rule


def _boxes(block, layer):
    return sorted((round(box.left / 1000, 3), round(box.bottom / 1000, 3), round(box.right / 1000, 3),
                   round(box.top / 1000, 3))
                  for box in (polygon.bbox() for polygon in block.canvas.region(layer).merged().each()))


def test_shared_end_contact_sits_on_the_strip_end():
    row = DiffRow("nfet", [Node("BL", edge=True), Gate("a", "WL", 0.42, 0.15), Node("Q")], 0, 0)
    assert row.node_x[0] == 0
    assert row.gate_x[0] == pytest.approx((rule("licon.11") + rule("licon.1") / 2, 0.29))
    block = new_block("strip", ["BL", "WL", "Q"])
    row.draw(block.canvas)
    # the diffusion reaches past the end by licon.5a and half a contact
    assert _boxes(block, "diff")[0][0] == -(rule("licon.5a") + rule("licon.1") / 2)


def test_node_length_and_contact_side():
    items = [Node("A"), Gate("a", "G", 0.84, 0.15), Node("B", length=0.6, at="high", contacts=1),
             Gate("b", "G", 0.84, 0.15), Node("C", contacts=1)]
    row = DiffRow("nfet", items, 0, 0)
    assert round(row.gate_x[1][0] - row.gate_x[0][1], 3) == 0.6
    assert len(row.contact_centres(0)) == 2
    assert row.contact_centres(1) == [(row.node_x[1], 0.84 - rule("licon.5a") - rule("licon.1") / 2)]
    assert row.contact_centres(2) == [(row.node_x[2], 0.42)]


def test_low_and_high_contacts_take_opposite_sides():
    items = [Node("A", at="low"), Gate("a", "G", 0.84, 0.15), Node("B", at="high")]
    row = DiffRow("nfet", items, 0, 0)
    low, high = row.contact_centres(0)[0][1], row.contact_centres(1)[0][1]
    assert low == pytest.approx(0.125) and high == pytest.approx(0.84 - 0.125)


def test_column_runs_down_from_its_top():
    items = [Node("BL", edge=True), Gate("a", "WL", 0.42, 0.15), Node("Q"), Gate("b", "G", 0.55, 0.15),
             Node("VSS")]
    left = Column("nfet", items, 1.0, 3.0, "left")
    right = Column("nfet", items, 1.0, 3.0, "right")
    assert left.contact_centres(0)[0][1] == 3.0
    assert left.gate_y(0) == (3.0 - 0.29, 3.0 - 0.14)
    assert left.gate_x(1) == (1.0, 1.55) and right.gate_x(1) == (0.45, 1.0)
    bottom = 3.0 - left.row.x_right
    assert bottom < left.gate_y(1)[0] < left.gate_y(0)[0]
    block = new_block("column", ["BL", "WL", "Q", "G", "VSS"])
    right.draw(block.canvas)
    x1, y1, x2, y2 = block.canvas.bbox("diff")
    assert (x1, x2) == (0.45, 1.0) and y2 == pytest.approx(3.0 + 0.125) and y1 == pytest.approx(bottom)
    assert len(block.canvas.layout.top_cells()) == 1


def test_stack_items_either_way_round():
    left = stack_items(["G1", "G2"], 0.42, 0.15, "D", "S", ["one", "two"], ["mid"])
    right = stack_items(["G1", "G2"], 0.42, 0.15, "D", "S", ["one", "two"], ["mid"], drain_end="right")
    assert [item.net for item in left] == ["D", "G1", "mid", "G2", "S"]
    assert [item.net for item in right] == ["S", "G2", "mid", "G1", "D"]
    for items in (left, right):
        devices = {d[0]: d[2:5] for d in DiffRow("nfet", items, 0, 0).devices()}
        assert devices == {"one": ("D", "G1", "mid"), "two": ("mid", "G2", "S")}
    assert not left[2].contacted and right[-1].net == "D"


@pytest.mark.parametrize("call, message", [
    (lambda: stack_items(["G"], 0.42, 0.15, "D", "S", ["one", "two"], []), "one stack"),
    (lambda: stack_items(["G"], 0.42, 0.15, "D", "S", ["one"], [], drain_end="top"), "left or right"),
    (lambda: Column("nfet", [Node("A"), Gate("a", "G", 0.42, 0.15), Node("B")], 0, 0, "middle"), "left or right"),
    (lambda: DiffRow("nfet", [Node("A"), Gate("a", "G", 0.42, 0.15), Node("B", edge=True),
                              Gate("b", "G", 0.42, 0.15), Node("C")], 0, 0), "end node"),
    (lambda: DiffRow("nfet", [Node("A", at="side"), Gate("a", "G", 0.42, 0.15), Node("B")], 0, 0)
     .contact_centres(0), "low, middle or high"),
])
def test_bad_strips_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_paste_leaves_no_scratch_cell():
    block = new_block("host", [])
    scratch = block.canvas.scratch()
    scratch.rect("poly", 0, 0, 0.15, 1.0)
    block.canvas.paste(scratch, db.Trans(db.Trans.R90, 0, 0))
    assert block.canvas.bbox("poly") == (-1.0, 0.0, 0.0, 0.15)
    assert [cell.name for cell in block.canvas.layout.each_cell()] == ["host"]
