import klayout.db as db
import pytest

from lertile.build import load_sizes
from lertile.cells.bitcell9t import PORTS, bitcell9t
from lertile.tech import LAYERS, rule

SIZES = {
    "access": {"w": 0.42, "l": 0.15},
    "pull_down": {"w": 0.55, "l": 0.15},
    "pull_up": {"w": 0.42, "l": 0.15},
    "read": {"w": 0.42, "l": 0.15},
}

# the device table of the plan's Bitcell9t section: drain, gate, source, body
TABLE = {
    "pu_q_top": ("pfet", "xq", "QB", "VDD", "VDD"),
    "pu_q_bottom": ("pfet", "Q", "QB", "xq", "VDD"),
    "pd_q": ("nfet", "Q", "QB", "VSS", "VSS"),
    "pu_qb_top": ("pfet", "xqb", "Q", "VDD", "VDD"),
    "pu_qb_bottom": ("pfet", "QB", "Q", "xqb", "VDD"),
    "pd_qb": ("nfet", "QB", "Q", "VSS", "VSS"),
    "access_q": ("nfet", "BL", "WL", "Q", "VSS"),
    "access_qb": ("nfet", "BLB", "WL", "QB", "VSS"),
    "read": ("nfet", "RBL", "QB", "RWL", "VSS"),
}


def test_twin_follows_the_device_table():
    twin = bitcell9t(SIZES).twin
    assert twin.ports == PORTS
    found = {d.name: (d.kind, d.drain, d.gate, d.source, d.body) for d in twin.devices}
    assert found == TABLE
    widths = {d.name: d.w for d in twin.devices}
    assert widths["pd_q"] == widths["pd_qb"] == 0.55
    assert "m=" not in twin.spice()


def test_every_shape_is_on_the_grid():
    block = bitcell9t(SIZES)
    cell = block.cell
    for index in block.canvas.layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            for value in (box.left, box.bottom, box.right, box.top):
                assert value % 5 == 0, f"{shape} off the 5 nm grid"


def test_study_first_trial_draws_over_the_area_budget():
    study = {"access": {"w": 0.84, "l": 0.15}, "pull_down": {"w": 5.25, "l": 0.15},
             "pull_up": {"w": 0.42, "l": 0.15}, "read": {"w": 0.42, "l": 0.15}}
    block = bitcell9t(study)
    assert block.facts["area_um2"] > 6.75
    assert block.facts["area_um2"] > bitcell9t(SIZES).facts["area_um2"]


def test_longer_access_device_draws():
    sizes = dict(SIZES, access={"w": 0.42, "l": 0.6})
    block = bitcell9t(sizes)
    assert {d.name: d.l for d in block.twin.devices}["access_q"] == 0.6


@pytest.mark.parametrize("sizes, message", [
    ({k: v for k, v in SIZES.items() if k != "read"}, "read"),
    (dict(SIZES, pull_up={"w": "wide", "l": 0.15}), "pull_up"),
    (dict(SIZES, access={"w": 0.36, "l": 0.15}), "under"),
    (dict(SIZES, pull_down={"w": 0.55, "l": 0.1}), "under"),
    (dict(SIZES, pull_down={"w": 0.545, "l": 0.15}), "needs 0.55 um"),
])
def test_bad_sizes_fail(sizes, message):
    with pytest.raises(ValueError, match=message):
        bitcell9t(sizes)


def test_unreadable_sizes_file_fails(tmp_path):
    garbled = tmp_path / "bitcell9t.toml"
    garbled.write_text("[access\nw = ")
    with pytest.raises(SystemExit, match="not valid TOML"):
        load_sizes(str(garbled))
    with pytest.raises(SystemExit, match="cannot read"):
        load_sizes(str(tmp_path / "absent.toml"))


def test_built_cell_labels_every_port(built):
    layout = db.Layout()
    layout.read(built("gds", "bitcell9t.gds"))
    cell = layout.cell("bitcell9t")
    names = set()
    for name in ("li_label", "met1_label", "met2_label", "met3_label"):
        for shape in cell.shapes(layout.layer(*LAYERS[name])).each():
            names.add(shape.text.string)
    assert names == set(PORTS)


def test_chains_add_up_to_the_drawing():
    block = bitcell9t(SIZES)
    cap = rule("poly.8") + rule("poly.2") / 2
    width = [cap, 0.55, rule("poly.4") + rule("poly.1a") + rule("poly.2") + rule("poly.8"), 0.55,
             2 * rule("poly.4") + rule("poly.1a"), 0.42, cap]
    node = rule("poly.7") + rule("poly.4")
    column = [rule("licon.11") + rule("licon.1") / 2, 0.15, node, 0.15,
              rule("licon.11") + rule("licon.1") + rule("licon.5c")]
    height = [cap, 0.42, rule("licon.9") + rule("licon.1") + rule("licon.14")] + column
    assert block.width == pytest.approx(sum(width))
    assert block.height == pytest.approx(sum(height))
    box = block.cell.bbox()
    overhang = rule("licon.5a") + rule("licon.1") / 2 + rule("nsd.enclosure")
    assert (box.left, box.bottom, box.right / 1000) == (0, 0, pytest.approx(sum(width)))
    assert box.top / 1000 == pytest.approx(sum(height) + overhang)


def test_tap_carries_the_cells_lines(built):
    def edge_spans(name, x):
        layout = db.Layout()
        layout.read(built("gds", f"{name}.gds"))
        cell = layout.cell(name)
        spans = {}
        for layer in ("nwell", "met1", "met3"):
            region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
            edge = (region & db.Region(db.Box(x - 1, -10 ** 6, x + 1, 10 ** 6))).merged()
            spans[layer] = sorted((p.bbox().bottom, p.bbox().top) for p in edge.each())
        return spans, cell.bbox()

    cell, _ = edge_spans("bitcell9t", 0)
    tap, tap_box = edge_spans("bitcell_tap", 770)
    assert tap_box.right == 770
    assert tap["nwell"] == cell["nwell"]
    assert tap["met3"] == cell["met3"] and len(tap["met3"]) == 2
    for span in tap["met1"]:
        assert span in cell["met1"]
