import copy
import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from lertile.build import load_sizes
from lertile.cells.write_driver import write_driver, write_row
from lertile.measure import LINE_LOW, MeasureError, read_printed
from lertile.primitives.arrayer import ArrayError, check_reach, unreached
from lertile.simulate import batch, deck
from lertile.tech import DBU, LAYERS, rule

from gds import labels as labels_of, read as read_gds

ROOT = Path(__file__).resolve().parent.parent
SIZES = "cells/sram8x8.toml"
VDD = 1.8
# WE and DIN in each copy of the logic deck
COMBINATIONS = [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


@pytest.fixture(scope="module")
def driver(cell, sizes):
    return write_driver(sizes, cell)


@pytest.fixture(scope="module")
def row(array, driver):
    return write_row(array, driver)



def _region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))).merged()



def _piece(cell, metal, point):
    return next((polygon for polygon in _region(cell, metal).each() if polygon.inside(point)), None)


def _units(value):
    return round(value / DBU)


# the sizes file

def test_devices_are_the_sizes_of_the_file(driver, sizes):
    devices = driver.twin.devices
    assert len(devices) == 10
    for kind, role in (("nfet", "write_pull_down"), ("pfet", "write_pull_up")):
        found = [device for device in devices if device.kind == kind]
        assert len(found) == 5
        assert {(device.w, device.l) for device in found} == {(sizes[role]["w"], sizes[role]["l"])}


def test_driver_follows_a_change_of_the_file(cell, sizes):
    changed = copy.deepcopy(sizes)
    changed["write_pull_down"]["w"] = 1.2
    block = write_driver(changed, cell)
    assert {device.w for device in block.twin.devices if device.kind == "nfet"} == {1.2}
    assert block.height > write_driver(sizes, cell).height


@pytest.mark.parametrize("length, fits", [(0.15, True), (0.16, False)])
def test_gate_length_just_either_side_of_the_column(cell, sizes, length, fits):
    changed = copy.deepcopy(sizes)
    changed["write_pull_down"]["l"] = length
    if fits:
        write_driver(changed, cell)
    else:
        with pytest.raises(ValueError, match="the n strips need"):
            write_driver(changed, cell)


def test_missing_role_fails(cell, sizes):
    changed = copy.deepcopy(sizes)
    del changed["write_pull_up"]
    with pytest.raises(ValueError, match="write_pull_up needs w and l"):
        write_driver(changed, cell)


# the twin's logic

def logic_levels(folder, twin_text, vdd=VDD):
    """BL and BLB of four copies of a twin at tt, one for each combination of WE and DIN."""
    twin = folder / "twin.spice"
    twin.write_text(twin_text)
    body = []
    for index, (we, din) in enumerate(COMBINATIONS):
        body += [f"xcopy{index} we{index} din{index} bl{index} blb{index} vdd 0 write_driver",
                 f"vwe{index} we{index} 0 {{vdd * {we}}}", f"vdin{index} din{index} 0 {{vdd * {din}}}"]
    lines = " ".join(f"v(bl{index}) v(blb{index})" for index in range(len(COMBINATIONS)))
    body += ["vvdd vdd 0 {vdd}", ".control", "op", f"print {lines} > levels.txt", ".endc"]
    batch(folder, deck("write driver logic", body, [str(twin)], "tt", vdd, 27))
    names = [f"v({net}{index})" for index in range(len(COMBINATIONS)) for net in ("bl", "blb")]
    return read_printed(folder / "levels.txt", names)


def truth_table_misses(levels, vdd=VDD):
    """Each line of each copy that is not at the level BL = NAND(WE, not DIN) and BLB = NAND(WE, DIN) give."""
    misses = []
    for index, (we, din) in enumerate(COMBINATIONS):
        for net, high in (("bl", not (we and not din)), ("blb", not (we and din))):
            name = f"v({net}{index})"
            if name not in levels:
                raise MeasureError(f"no level of {name}")
            level = levels[name]
            if (level < (1 - LINE_LOW) * vdd) if high else (level > LINE_LOW * vdd):
                misses.append(f"WE {we} DIN {din}: {net.upper()} at {level:.3f} V")
    return misses


def test_twin_follows_the_truth_table(tmp_path, built):
    levels = logic_levels(tmp_path, Path(built("spice", "write_driver.spice")).read_text())
    assert truth_table_misses(levels) == []


def test_twin_with_bit_lines_swapped_fails_the_truth_table(tmp_path, built):
    text = Path(built("spice", "write_driver.spice")).read_text()
    swapped = text.replace(".subckt write_driver WE DIN BL BLB VDD VSS", ".subckt write_driver WE DIN BLB BL VDD VSS")
    assert swapped != text
    misses = truth_table_misses(logic_levels(tmp_path, swapped))
    assert len(misses) == 4 and all("WE 1" in miss for miss in misses)


@pytest.mark.parametrize("step, misses", [(-0.002, 0), (0.002, 1)])
def test_truth_table_levels_just_either_side(step, misses):
    levels = {f"v({net}{index})": VDD for index in range(4) for net in ("bl", "blb")}
    levels["v(bl2)"] = LINE_LOW * VDD + step
    levels["v(blb3)"] = LINE_LOW * VDD + step
    levels["v(bl0)"] = (1 - LINE_LOW) * VDD - step
    assert len(truth_table_misses(levels)) == 3 * misses


def test_truth_table_refuses_missing_and_garbled_levels(tmp_path):
    with pytest.raises(MeasureError, match="no level of v\\(blb3\\)"):
        truth_table_misses({f"v({net}{index})": VDD for index in range(4) for net in ("bl", "blb")
                            if (net, index) != ("blb", 3)})
    (tmp_path / "levels.txt").write_text("v(bl0) = 1.8\nv(blb0) = nan\n")
    with pytest.raises(MeasureError, match="not 'name = number'"):
        read_printed(tmp_path / "levels.txt", ["v(bl0)", "v(blb0)"])


# the built layout

def test_every_port_is_labelled_on_its_metal(built, driver):
    layout, top = read_gds(built("gds", "write_driver.gds"), "write_driver")
    labels = labels_of(layout, top)
    assert {name: metal for name, (metal, _) in labels.items()} == {
        "WE": "met1", "DIN": "met2", "BL": "met2", "BLB": "met2", "VDD": "met1", "VSS": "met1"}
    for name, (metal, point) in labels.items():
        assert _piece(top, metal, point) is not None, name


def test_width_is_the_column_pitch(driver, cell):
    assert driver.width == cell.width
    assert driver.cell.bbox_per_layer(driver.cell.layout().layer(*LAYERS["boundary"])).width() == \
        _units(cell.width)


def test_top_edge_continues_the_array(built, driver, cell):
    layout, top = read_gds(built("gds", "write_driver.gds"), "write_driver")
    labels = labels_of(layout, top)
    width, height = _units(driver.width), _units(driver.height)
    # BL and BLB come down from the top edge at the bitcell's x
    for port in cell.ports:
        if port.name in ("BL", "BLB"):
            line = _piece(top, "met2", labels[port.name][1]).bbox()
            assert line.top == height and line.center().x == _units(port.x)
    # the VDD rail and the n-well lie along the whole top edge, as row 0 of the core has them
    edge = db.Region(db.Box(0, height - 1, width, height))
    for layer in ("met1", "nwell"):
        assert (edge - _region(top, layer)).is_empty(), layer
    assert _piece(top, "met1", labels["VDD"][1]).bbox().top == height
    # WE, VDD and VSS run across the whole width, so that abutting drivers join them
    for name in ("WE", "VDD", "VSS"):
        line = _piece(top, "met1", labels[name][1]).bbox()
        assert line.left <= 0 and line.right >= width, name


def test_met2_keeps_out_of_the_band_of_rbl_and_its_shields(built, driver):
    _, top = read_gds(built("gds", "write_driver.gds"), "write_driver")
    band = db.Region(db.Box(_units(driver.facts["keep_out"]), -10 ** 6, _units(driver.width), 10 ** 6))
    assert driver.facts["keep_out"] == 1.765
    assert (_region(top, "met2") & band).is_empty()
    # the same query finds a shape just inside the band and none just short of it
    for x, found in ((1.77, True), (1.76, False)):
        planted = _region(top, "met2") + db.Region(db.Box(_units(x - 0.14), 0, _units(x), 1000))
        assert (planted & band).is_empty() != found


def test_din_strip_is_as_long_as_the_cell_and_clear_of_other_met2(built, driver):
    _, top = read_gds(built("gds", "write_driver.gds"), "write_driver")
    x, low, high = driver.facts["din"]
    strip = _piece(top, "met2", db.Point(_units(x), _units((low + high) / 2)))
    box = strip.bbox()
    assert box.width() >= _units(0.28) and box.height() == _units(high - low)
    assert (low, high) == (rule("m2.2") / 2, driver.height)
    others = _region(top, "met2") - db.Region(strip)
    assert (others & db.Region(strip).sized(_units(0.2) - 1)).is_empty()


def test_every_diffusion_is_within_reach_of_a_tap(built):
    _, top = read_gds(built("gds", "write_driver.gds"), "write_driver")
    assert all(missing.is_empty() for _, missing in unreached(top))


def test_taps_without_contacts_leave_the_diffusion_out_of_reach(built):
    layout, top = read_gds(built("gds", "write_driver.gds"), "write_driver")
    taps = db.Region(top.shapes(layout.layer(*LAYERS["tap"])))
    contacts = top.shapes(layout.layer(*LAYERS["licon"]))
    for shape in list(contacts.each()):
        if taps.interacting(db.Region(shape.box)).count():
            contacts.erase(shape)
    with pytest.raises(ArrayError, match="more than 15 um"):
        check_reach(top)


# the row under the array

def test_row_places_eight_drivers_mirrored_with_their_columns(array, row):
    pins = {port.name: port.x for port in array.ports}
    for column in range(8):
        for net in ("BL", "BLB"):
            line = _piece(row.cell, "met2", db.Point(_units(pins[f"{net}{column}"]), _units(-0.05)))
            assert line is not None and line.bbox().top == 0, (net, column)
        x, low, high = row.facts["din"][column]
        assert low == pytest.approx(rule("m2.2") / 2 - row.facts["height"]) and high == 0
    assert len(row.twin.instances) == 8


def test_rbl_lines_run_straight_through_the_row_at_the_array_x(array, row):
    pins = {port.name: port.x for port in array.ports}
    height = _units(row.facts["height"])
    for column in range(8):
        x = _units(pins[f"RBL{column}"])
        line = _piece(row.cell, "met2", db.Point(x, -height // 2)).bbox()
        assert (line.left, line.right, line.bottom, line.top) == (x - 70, x + 70, -height, 0), column


def test_rbl_lines_join_the_array_s(array, row):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("abutted")
    for part in (array, row):
        child = layout.create_cell(part.name)
        child.copy_tree(part.cell)
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
    for column in range(8):
        x = _units(row.facts["rbl_x"][column])
        line = _piece(top, "met2", db.Point(x, -_units(row.facts["height"]) // 2)).bbox()
        assert line.bottom == -_units(row.facts["height"]) and line.top > _units(array.height) // 2, column


def test_shields_are_tied_to_vss_beside_each_rbl(row):
    vss = _piece(row.cell, "met1", db.Point(_units(row.facts["left"]) + 10, _units(row.facts["vss_rail"][0]) + 10))
    vias = _region(row.cell, "via1")
    for x in row.facts["shields_x"]:
        point = db.Point(_units(x), _units(sum(row.facts["vss_rail"]) / 2))
        assert _piece(row.cell, "met2", point) is not None, x
        assert vias.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1, x
        assert vss.inside(point), x
    for column, x in row.facts["rbl_x"].items():
        near = [shield for shield in row.facts["shields_x"] if abs(shield - x) < 0.5]
        assert len(near) == 2 and min(near) < x < max(near), column


def test_tap_columns_carry_the_rails_well_and_implants(row):
    height = _units(row.facts["height"])
    for x1, x2 in row.facts["tap_columns"]:
        middle = _units((x1 + x2) / 2)
        for layer, y in (("met1", row.facts["we_y"]), ("met1", sum(row.facts["vss_rail"]) / 2),
                         ("met1", sum(row.facts["vdd_rail"]) / 2), ("nwell", -0.1)):
            assert _piece(row.cell, layer, db.Point(middle, _units(y))) is not None, (layer, x1)
        assert not _region(row.cell, "nsdm").interacting(db.Region(db.Box(middle, -height, middle + 1, 0))).is_empty()
