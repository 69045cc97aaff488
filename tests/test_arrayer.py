import klayout.db as db
import pytest

from lertile.build import load_sizes
from lertile.cells.bitcell9t import bitcell9t
from lertile.cells.bitcell_tap import bitcell_tap
from lertile.cells.core import COLUMN_NETS, ROW_NETS
from lertile.primitives.arrayer import ArrayError, check_reach, groups, mirrored_array, slots, unreached
from lertile.tech import DBU, LAYERS


@pytest.fixture(scope="module")
def cell():
    return bitcell9t(load_sizes("cells/bitcell9t.toml"))


def _array(cell, tap, rows=1, columns=2, span=2):
    return mirrored_array(cell, tap, rows, columns, span, "trial", ROW_NETS, COLUMN_NETS)


def _box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def _reach_layout(kind, far_edge):
    """A contacted tap at the origin and one diffusion of the other type ending far_edge um away."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("reach")

    def draw(name, box):
        top.shapes(layout.layer(*LAYERS[name])).insert(box)

    implant = "psdm" if kind == "p tap" else "nsdm"
    draw("licon", _box(0, 0, 0.17, 0.17))
    draw("tap", _box(-0.12, -0.04, 0.29, 0.21))
    draw(implant, _box(-0.25, -0.2, 0.42, 0.4))
    draw("diff", _box(1.0, 0, far_edge, 0.42))
    if kind == "n tap":
        draw("nwell", _box(-1.0, -1.0, far_edge + 1.0, 1.5))
    return layout, top


# the tap and its contact

@pytest.mark.parametrize("kind", ["p tap", "n tap"])
def test_diffusion_just_inside_the_reach_passes(kind):
    _, top = _reach_layout(kind, 0.17 + 14.99)
    assert all(missing.is_empty() for _, missing in unreached(top))


@pytest.mark.parametrize("kind", ["p tap", "n tap"])
def test_diffusion_just_past_the_reach_fails(kind):
    layout, top = _reach_layout(kind, 0.17 + 15.01)
    with pytest.raises(ArrayError, match="more than 15 um"):
        check_reach(top)


def test_n_tap_reach_stops_at_a_gap_in_the_well():
    layout, top = _reach_layout("n tap", 5.0)
    wells = top.shapes(layout.layer(*LAYERS["nwell"]))
    wells.clear()
    wells.insert(_box(-1.0, -1.0, 2.0, 1.5))
    wells.insert(_box(4.0, -1.0, 6.0, 1.5))
    diffusion = top.shapes(layout.layer(*LAYERS["diff"]))
    diffusion.clear()
    diffusion.insert(_box(4.5, 0, 5.0, 0.42))
    with pytest.raises(ArrayError, match="p diffusion"):
        check_reach(top)


def test_ten_columns_between_taps_pass_and_eleven_fail(cell):
    tap = bitcell_tap(cell)
    assert mirrored_array(cell, tap, 1, 10, 10, "ten", ROW_NETS, COLUMN_NETS).width > 30
    with pytest.raises(ArrayError, match="n diffusion at .* more than 15 um"):
        mirrored_array(cell, tap, 1, 11, 11, "eleven", ROW_NETS, COLUMN_NETS)


# counts and spans

@pytest.mark.parametrize("rows, columns, span", [(0, 2, 2), (2, 0, 2), (-1, 2, 2), (2, 2, 0), (2, 2, -4),
                                                 (2.5, 2, 2), (2, "8", 2), (True, 2, 2)])
def test_bad_counts_fail(cell, rows, columns, span):
    with pytest.raises(ArrayError, match="whole number of at least 1"):
        _array(cell, bitcell_tap(cell), rows, columns, span)


def test_groups_are_even_with_the_larger_first():
    assert groups(8, 4) == [4, 4]
    assert groups(7, 4) == [4, 3]
    assert groups(5, 4) == [3, 2]
    assert groups(3, 8) == [3]
    assert slots(5, 4) == ["tap", 0, 1, 2, "tap", 3, 4, "tap"]


def test_unknown_or_repeated_nets_fail(cell):
    tap = bitcell_tap(cell)
    with pytest.raises(ArrayError, match="no port WLX"):
        mirrored_array(cell, tap, 1, 2, 2, "trial", ("WLX",), COLUMN_NETS)
    with pytest.raises(ArrayError, match="more than one"):
        mirrored_array(cell, tap, 1, 2, 2, "trial", ("WL", "RWL"), ("BL", "WL"))


# edges

def test_line_short_of_a_side_edge_fails(cell):
    short = bitcell9t(load_sizes("cells/bitcell9t.toml"))
    wl = next(port for port in short.ports if port.name == "WL")
    lines = short.cell.shapes(short.canvas.layer("met3"))
    for shape in list(lines.each()):
        box = shape.box
        if box.bottom <= round(wl.y / DBU) <= box.top and box.width() > 2000:
            lines.erase(shape)
            lines.insert(db.Box(box.left + 200, box.bottom, box.right, box.top))
    with pytest.raises(ArrayError, match="WL on met3 does not reach the left edge"):
        _array(short, bitcell_tap(cell))


def test_bit_line_short_of_the_top_fails(cell):
    short = bitcell9t(load_sizes("cells/bitcell9t.toml"))
    rbl = next(port for port in short.ports if port.name == "RBL")
    short.canvas.rect("met2", rbl.x - 0.2, 0.5, rbl.x + 0.2, 0.6)
    lines = short.cell.shapes(short.canvas.layer("met2"))
    for shape in list(lines.each()):
        box = shape.box
        if box.left <= round(rbl.x / DBU) <= box.right:
            lines.erase(shape)
            if box.bottom < 1000:
                lines.insert(db.Box(box.left, box.bottom, box.right, min(box.top, 1500)))
    with pytest.raises(ArrayError, match="RBL on met2 does not reach the top edge"):
        _array(short, bitcell_tap(cell))


def test_shape_past_an_edge_that_the_mirror_misses_fails(cell):
    odd = bitcell9t(load_sizes("cells/bitcell9t.toml"))
    odd.canvas.rect("met1", 1.8, odd.height - 0.1, 2.0, odd.height + 0.3)
    with pytest.raises(ArrayError, match="met1 past the top edge"):
        _array(odd, bitcell_tap(cell))


def test_tap_without_the_word_lines_fails(cell):
    tap = bitcell_tap(cell)
    tap.cell.shapes(tap.canvas.layer("met3")).clear()
    with pytest.raises(ArrayError, match="bitcell_tap: no met3 at its left edge"):
        _array(cell, tap)


def test_label_off_its_metal_fails(cell):
    moved = bitcell9t(load_sizes("cells/bitcell9t.toml"))
    next(port for port in moved.ports if port.name == "WL").y = 0.5
    with pytest.raises(ArrayError, match="no met3 under the label of WL"):
        _array(moved, bitcell_tap(cell))


def test_tap_of_another_height_fails(cell):
    tap = bitcell_tap(cell)
    tap.height = cell.height + 0.1
    with pytest.raises(ArrayError, match=f"bitcell_tap is {tap.height:g} um high and bitcell9t {cell.height:g} um"):
        _array(cell, tap)
