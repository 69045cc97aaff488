import klayout.db as db
import pytest

from lertile.build import load_sizes
from lertile.cells.bitcell9t import bitcell9t
from lertile.cells.bitcell_tap import bitcell_tap
from lertile.cells.core import ROW_NETS, core2x2
from lertile.tech import LAYERS


@pytest.fixture(scope="module")
def cell():
    return bitcell9t(load_sizes("cells/bitcell9t.toml"))


def test_core2x2_twin_places_four_cells_on_their_row_and_column_nets(cell):
    twin = core2x2(cell, bitcell_tap(cell)).twin
    assert twin.ports == ["WL0", "RWL0", "WL1", "RWL1", "BL0", "BLB0", "RBL0", "BL1", "BLB1", "RBL1", "VDD", "VSS"]
    places = {instance.name: dict(zip(cell.twin.ports, instance.nets)) for instance in twin.instances}
    assert sorted(places) == ["row0_column0", "row0_column1", "row1_column0", "row1_column1"]
    for name, nets in places.items():
        row, column = name[3], name[-1]
        assert (nets["WL"], nets["RWL"]) == (f"WL{row}", f"RWL{row}")
        assert (nets["BL"], nets["BLB"], nets["RBL"]) == (f"BL{column}", f"BLB{column}", f"RBL{column}")
        assert (nets["VDD"], nets["VSS"]) == ("VDD", "VSS")
        assert (nets["Q"], nets["QB"]) == (f"{name}_Q", f"{name}_QB")
    assert all(instance.subcircuit == "bitcell9t" for instance in twin.instances)


def _instances(path, top, child):
    layout = db.Layout()
    layout.read(path)
    index = layout.cell(child).cell_index()
    return layout, [instance for instance in layout.cell(top).each_inst() if instance.cell_index == index]


def test_core2x2_holds_every_flip_of_the_cell(built):
    _, cells = _instances(built("gds", "core2x2.gds"), "core2x2", "bitcell9t")
    flips = {(instance.trans.is_mirror(), instance.trans.angle) for instance in cells}
    assert flips == {(False, 0), (True, 0), (True, 2), (False, 2)}


def test_core8x8_has_tap_columns_at_both_ends_and_the_middle(built):
    layout, taps = _instances(built("gds", "core8x8.gds"), "core8x8", "bitcell_tap")
    width = layout.cell("core8x8").bbox_per_layer(layout.layer(*LAYERS["boundary"])).right
    xs = sorted({instance.bbox().left for instance in taps})
    assert len(taps) == 3 * 8
    assert xs[0] == 0 and xs[-1] + 770 == width and len(xs) == 3


def test_core8x8_word_lines_cross_the_whole_core(built):
    layout = db.Layout()
    layout.read(built("gds", "core8x8.gds"))
    top = layout.cell("core8x8")
    width = top.bbox_per_layer(layout.layer(*LAYERS["boundary"])).right
    lines = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met3"]))).merged()
    labels = [shape.text for shape in top.shapes(layout.layer(*LAYERS["met3_label"])).each()]
    assert sorted(text.string for text in labels) == sorted(f"{net}{row}" for row in range(8) for net in ROW_NETS)
    for text in labels:
        piece = [polygon for polygon in lines.each() if polygon.inside(text.trans.disp.to_p())]
        assert len(piece) == 1, text.string
        assert (piece[0].bbox().left, piece[0].bbox().right) == (0, width), text.string
