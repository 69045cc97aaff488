import klayout.db as db
import pytest

from lertile.build import load_sizes
from lertile.cells.bitcell9t import bitcell9t
from lertile.cells.bitcell_tap import bitcell_tap
from lertile.checks.ties import TieError, tap_ties
from lertile.tech import LAYERS


def _copy(source, target, change):
    layout = db.Layout()
    layout.read(source)
    change(layout, layout.cell("bitcell_tap"))
    layout.write(str(target))
    return str(target)


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def test_built_tap_ties_both_wells(built):
    assert tap_ties(built("gds", "bitcell_tap.gds"), "bitcell_tap") == {"p+ tap": "VSS", "n+ tap": "VDD"}


def test_missing_gds_fails(tmp_path):
    with pytest.raises(TieError, match="no such GDS"):
        tap_ties(str(tmp_path / "absent.gds"), "bitcell_tap")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(TieError, match="unreadable"):
        tap_ties(str(garbled), "bitcell_tap")


def test_p_tap_without_contact_fails(built, tmp_path):
    def cut(layout, cell):
        well_top = cell.bbox_per_layer(_layer(layout, "nwell")).top
        licon = cell.shapes(_layer(layout, "licon"))
        for shape in list(licon.each()):
            if shape.box.center().y > well_top:
                licon.erase(shape)
    gds = _copy(built("gds", "bitcell_tap.gds"), tmp_path / "cut.gds", cut)
    with pytest.raises(TieError, match="p\\+ tap .* has no contact"):
        tap_ties(gds, "bitcell_tap")


def test_swapped_rail_labels_fail(built, tmp_path):
    def swap(layout, cell):
        labels = cell.shapes(_layer(layout, "met1_label"))
        for shape in list(labels.each()):
            text = shape.text
            text.string = "VDD" if text.string == "VSS" else "VSS"
            shape.text = text
    gds = _copy(built("gds", "bitcell_tap.gds"), tmp_path / "swap.gds", swap)
    with pytest.raises(TieError, match="reaches"):
        tap_ties(gds, "bitcell_tap")


def test_n_tap_outside_the_well_fails(built, tmp_path):
    def drop(layout, cell):
        cell.shapes(_layer(layout, "nwell")).clear()
    gds = _copy(built("gds", "bitcell_tap.gds"), tmp_path / "nowell.gds", drop)
    with pytest.raises(TieError, match="no n\\+ tap"):
        tap_ties(gds, "bitcell_tap")


def test_well_band_without_room_for_the_n_tap_fails():
    cell = bitcell9t(load_sizes("cells/bitcell9t.toml"))
    cell.facts = dict(cell.facts, well_top=0.765)
    with pytest.raises(ValueError, match="no room for an n\\+ tap"):
        bitcell_tap(cell)
    cell.facts = dict(cell.facts, well_top=0.77)
    assert bitcell_tap(cell).facts["n_tap"][1] == pytest.approx(0.18)
