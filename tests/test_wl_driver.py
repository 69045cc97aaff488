import copy

import klayout.db as db
import numpy as np
import pytest

from lertile import wl_edges
from lertile.build import load_sizes
from lertile.cells.array8x8 import array8x8
from lertile.cells.rwl_driver import ROLES as READ_ROLES
from lertile.cells.rwl_driver import row_driver, rwl_driver
from lertile.cells.wl_driver import PORTS, ROLES, placement, wl_column, wl_driver
from lertile.kick import corners
from lertile.measure import MeasureError
from lertile.primitives.arrayer import ArrayError, check_reach, unreached
from lertile.tech import DBU, LAYERS

from gds import labels as labels_of, read as read_gds

SIZES = "cells/sram8x8.toml"
STAGES = {"wl_input_n": "input_n", "wl_input_p": "input_p", "wl_output_n": "output_n", "wl_output_p": "output_p"}
METALS = {"IN": "met1", "WL": "met3", "VDD": "met1", "VSS": "met1"}


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


@pytest.fixture(scope="module")
def driver(cell, sizes):
    return wl_driver(sizes, cell)


@pytest.fixture(scope="module")
def column(array, driver):
    return wl_column(array, driver)


def _fingers(twin, prefix):
    return [device for device in twin.devices if device.name.rstrip("0123456789") == prefix]




def _piece(region, point):
    return next((polygon for polygon in region.merged().each() if polygon.inside(point)), None)


def _metal(layout, top, metal):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal])))


def _units(value):
    return round(value / DBU)


# the sizes file and the twin

def test_sizes_file_opens_with_a_comment_line():
    with open(SIZES) as handle:
        assert handle.readline().startswith("# the write word-line driver")


@pytest.mark.parametrize("role", sorted(STAGES))
def test_driver_devices_are_the_fingers_of_the_file(driver, sizes, role):
    devices = _fingers(driver.twin, STAGES[role])
    entry = sizes[role]
    assert len(devices) == entry["fingers"]
    assert {(device.kind, device.w, device.l) for device in devices} == {
        ("nfet" if role.endswith("_n") else "pfet", entry["w"], entry["l"])}


def test_driver_has_no_other_devices(driver, sizes):
    assert len(driver.twin.devices) == sum(sizes[role]["fingers"] for role in ROLES)


def test_driver_is_two_inverters_from_in_to_wl(driver):
    assert driver.twin.ports == PORTS
    stages = {}
    for device in driver.twin.devices:
        rail = "VSS" if device.kind == "nfet" else "VDD"
        assert (device.source, device.body) == (rail, rail), device.name
        stages.setdefault((device.gate, device.drain), set()).add(device.kind)
    assert stages == {("IN", "INB"): {"nfet", "pfet"}, ("INB", "WL"): {"nfet", "pfet"}}


def test_driver_follows_a_change_of_the_file(cell, sizes):
    changed = copy.deepcopy(sizes)
    changed["wl_output_p"].update(w=1.2, fingers=9)
    devices = _fingers(wl_driver(changed, cell).twin, "output_p")
    assert len(devices) == 9 and {device.w for device in devices} == {1.2}


def test_finger_too_wide_for_the_row_fails(cell, sizes):
    changed = copy.deepcopy(sizes)
    changed["wl_output_p"]["w"] = 2.0
    with pytest.raises(ValueError, match="wl_output_p fingers of 2.0 um do not fit"):
        wl_driver(changed, cell)


def test_missing_role_fails(cell, sizes):
    changed = copy.deepcopy(sizes)
    del changed["wl_input_n"]
    with pytest.raises(ValueError, match="wl_driver sizes: wl_input_n needs w, l and fingers"):
        wl_driver(changed, cell)


def test_read_driver_twin_keeps_its_device_list(cell):
    """The shared generator gives rwl_driver the devices it had before wl_driver: fingers named by stage, in the order
    input n, input p, output n, output p, each from its stage's output to its rail."""
    read_column = load_sizes("cells/array8x8.toml")
    twin = rwl_driver(read_column, cell).twin
    expected = []
    for role, stage, gate, drain in zip(READ_ROLES, ("input_n", "input_p", "output_n", "output_p"),
                                        ("IN", "IN", "INB", "INB"), ("INB", "INB", "RWL", "RWL")):
        kind, rail = ("nfet", "VSS") if stage.endswith("_n") else ("pfet", "VDD")
        entry = read_column[role]
        expected += [(f"{stage}{index + 1}", kind, drain, gate, rail, rail, entry["w"], entry["l"])
                     for index in range(entry["fingers"])]
    assert twin.name == "rwl_driver" and twin.ports == ["IN", "RWL", "VDD", "VSS"]
    assert [(device.name, device.kind, device.drain, device.gate, device.source, device.body, device.w, device.l)
            for device in twin.devices] == expected


def test_read_driver_is_the_generator_with_the_read_line(cell):
    read_column = load_sizes("cells/array8x8.toml")
    direct = row_driver(read_column, cell, "rwl_driver", "RWL", "rwl_y", READ_ROLES)
    assert direct.twin.spice() == rwl_driver(read_column, cell).twin.spice()
    assert direct.width == rwl_driver(read_column, cell).width


# the drawn cell

def test_driver_is_drawn_at_the_row_pitch(driver, cell):
    assert driver.height == pytest.approx(cell.height, abs=1e-9)
    assert driver.row is False


def test_ports_sit_on_their_metals(driver):
    assert {port.name: port.metal for port in driver.ports} == METALS


def test_every_port_is_labelled_on_its_metal(built, driver):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    labels = labels_of(layout, top)
    assert set(PORTS) <= set(labels)
    for port in PORTS:
        metal, point = labels[port]
        assert metal == METALS[port], port
        assert _piece(_metal(layout, top, metal), point) is not None, port


def test_built_outline_is_the_row_pitch(built, driver, cell):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    box = top.bbox_per_layer(layout.layer(*LAYERS["boundary"]))
    assert (box.left, box.bottom) == (0, 0)
    assert (box.width(), box.height()) == (_units(driver.width), _units(cell.height))


def test_line_is_met3_at_wl_y_reaching_the_right_edge(built, driver, cell):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    metal, point = labels_of(layout, top)["WL"]
    line = _piece(_metal(layout, top, metal), point).bbox()
    assert line.right == _units(driver.width)
    assert line.center().y == _units(cell.facts["wl_y"])
    assert line.height() == _units(cell.facts["met3_line"])
    assert driver.facts["line_y"] == cell.facts["wl_y"]


def test_in_is_met1_reaching_the_left_edge(built, driver):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    metal, point = labels_of(layout, top)["IN"]
    track = _piece(_metal(layout, top, metal), point).bbox()
    assert track.left == 0
    assert point.y == _units(driver.facts["in_y"])


def test_rails_span_the_cell(built, driver):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    labels = labels_of(layout, top)
    for rail in ("VDD", "VSS"):
        piece = _piece(_metal(layout, top, "met1"), labels[rail][1]).bbox()
        assert (piece.left, piece.right) == (0, _units(driver.width)), rail


def test_every_diffusion_is_within_reach_of_a_tap(built):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    assert all(missing.is_empty() for _, missing in unreached(top))


def test_taps_without_contacts_leave_the_diffusion_out_of_reach(built):
    layout, top = read_gds(built("gds", "wl_driver.gds"), "wl_driver")
    taps = db.Region(top.shapes(layout.layer(*LAYERS["tap"])))
    contacts = top.shapes(layout.layer(*LAYERS["licon"]))
    for shape in list(contacts.each()):
        if taps.interacting(db.Region(shape.box)).count():
            contacts.erase(shape)
    with pytest.raises(ArrayError, match="more than 15 um"):
        check_reach(top)


# the column beside array8x8

def test_column_places_eight_drivers_mirrored_in_x_and_on_odd_rows_in_y(column, array, driver):
    layout = column.cell.layout()
    instances = sorted(column.cell.each_inst(), key=lambda instance: instance.bbox().bottom)
    assert [layout.cell(instance.cell_index).name for instance in instances] == ["wl_driver"] * 8
    right = _units(array.width + driver.width)
    pitch = _units(driver.height)
    for row, instance in enumerate(instances):
        assert instance.trans == placement(row, driver.height, array.width, driver.width)
        assert instance.trans.is_mirror() != bool(row % 2), row
        expected = db.Trans(db.Trans.R180, right, (row + 1) * pitch) if row % 2 else \
            db.Trans(db.Trans.M90, right, row * pitch)
        assert instance.trans == expected, row
        assert instance.bbox() == db.Box(_units(array.width), row * pitch, right, (row + 1) * pitch), row


def test_column_lines_meet_the_array_lines_at_its_right_edge(column, array):
    merged = _metal(column.cell.layout(), column.cell, "met3")
    merged += _metal(array.cell.layout(), array.cell, "met3")
    for row in range(8):
        pin = next(port for port in array.ports if port.name == f"WL{row}")
        line = _piece(merged, db.Point(_units(pin.x), _units(pin.y))).bbox()
        assert line.left < _units(array.width) < line.right, row
        assert line.center().y == _units(pin.y), row


def test_column_ports_sit_on_its_edges(column, array):
    ports = {port.name: port for port in column.ports}
    assert set(ports) == {f"{net}{row}" for net in ("IN", "WL") for row in range(8)} | {"VDD", "VSS"}
    for row in range(8):
        assert ports[f"WL{row}"].metal == "met3" and ports[f"WL{row}"].x < array.width + 0.2
        assert ports[f"IN{row}"].metal == "met1" and ports[f"IN{row}"].x > column.width - 0.2
        assert ports[f"WL{row}"].y == pytest.approx(next(port.y for port in array.ports if port.name == f"WL{row}"))
    layout = column.cell.layout()
    met1 = _metal(layout, column.cell, "met1")
    for row in range(8):
        port = ports[f"IN{row}"]
        track = _piece(met1, db.Point(_units(port.x), _units(port.y))).bbox()
        assert track.right == _units(column.width), row


def test_column_twin_drives_each_row_from_its_pin(column, driver):
    assert [instance.subcircuit for instance in column.twin.instances] == ["wl_driver"] * 8
    for row, instance in enumerate(column.twin.instances):
        assert dict(zip(driver.twin.ports, instance.nets)) == {"IN": f"IN{row}", "WL": f"WL{row}", "VDD": "VDD",
                                                               "VSS": "VSS"}


def test_column_refuses_a_driver_whose_line_misses_the_rows(array, cell, sizes):
    misplaced = row_driver(sizes, cell, "wl_driver", "WL", "rwl_y", ROLES)
    with pytest.raises(ValueError, match="line meets row 0"):
        wl_column(array, misplaced)


# the edges deck

def _wrdata(path, time, pin, line):
    rows = "\n".join(f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(time, pin, line))
    path.write_text(f"time v(in) v(wl)\n{rows}\n")
    return path


def _trapezoid(time, up, down, ramp, vdd):
    return np.clip(np.minimum((time - up) / ramp, (down + ramp - time) / ramp), 0, 1) * vdd


def test_edges_of_straight_ramps(tmp_path):
    vdd, time = 1.8, np.arange(0, 2.1e-9, 0.5e-12)
    pin = _trapezoid(time, 100e-12, 1.1e-9, 25e-12, vdd)
    # the line ramps over 50 ps, 40 ps from 10 to 90%, 60 ps after the pin
    line = _trapezoid(time, 160e-12, 1.16e-9, 50e-12, vdd)
    found = wl_edges.edges(_wrdata(tmp_path / "edges.txt", time, pin, line), vdd)
    assert found.rise == pytest.approx(40e-12, abs=0.5e-12) and found.fall == pytest.approx(40e-12, abs=0.5e-12)
    assert found.delay_rise == pytest.approx(72.5e-12, abs=0.5e-12)
    assert found.delay_fall == pytest.approx(72.5e-12, abs=0.5e-12)


def test_edges_of_a_line_that_never_rises_fail(tmp_path):
    vdd, time = 1.8, np.arange(0, 2.1e-9, 0.5e-12)
    pin = _trapezoid(time, 100e-12, 1.1e-9, 25e-12, vdd)
    with pytest.raises(MeasureError, match="WL never rises"):
        wl_edges.edges(_wrdata(tmp_path / "edges.txt", time, pin, 0.05 * pin), vdd)


def test_twin_drives_the_line_at_tt_and_slower_on_twice_the_load(built, tmp_path):
    twin = built("spice", "wl_driver.spice")
    corner = corners()["tt"]
    found = wl_edges.run(corner, tmp_path / "line", twin)
    doubled = wl_edges.run(corner, tmp_path / "doubled", twin, {"cline": "34f"})
    for edges in (found, doubled):
        assert 0 < edges.rise < edges.delay_rise + 50e-12 and 0 < edges.fall < edges.delay_fall + 50e-12
    assert doubled.rise > 1.3 * found.rise and doubled.fall > 1.3 * found.fall
