import copy

import klayout.db as db
import pytest

from lertile.build import load_sizes
from lertile.cells.array8x8 import array8x8
from lertile.cells.bitcell9t import bitcell9t
from lertile.cells.bitcell_tap import bitcell_tap
from lertile.cells.core import core8x8
from lertile.cells.precharge import precharge
from lertile.cells.rwl_driver import rwl_driver
from lertile.primitives.arrayer import ArrayError, check_reach, unreached
from lertile.tech import DBU, LAYERS

from gds import labels as labels_of, read as read_gds

SIZES = "cells/array8x8.toml"
DRIVER_ROLES = {"driver_input_n": "input_n", "driver_input_p": "input_p",
                "driver_output_n": "output_n", "driver_output_p": "output_p"}


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


@pytest.fixture(scope="module")
def parts(cell, sizes):
    core = core8x8(cell, bitcell_tap(cell))
    driver = rwl_driver(sizes, cell)
    charge = precharge(sizes, cell)
    return core, driver, charge, array8x8(core, driver, charge)


def _fingers(twin, prefix):
    return [device for device in twin.devices if device.name.rstrip("0123456789") == prefix]




def _piece(layout, top, metal, point):
    region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
    return next((polygon for polygon in region.each() if polygon.inside(point)), None)


# the sizes file

@pytest.mark.parametrize("role", sorted(DRIVER_ROLES))
def test_driver_devices_are_the_fingers_of_the_file(parts, sizes, role):
    devices = _fingers(parts[1].twin, DRIVER_ROLES[role])
    entry = sizes[role]
    assert len(devices) == entry["fingers"]
    assert {(device.kind, device.w, device.l) for device in devices} == {
        ("nfet" if role.endswith("_n") else "pfet", entry["w"], entry["l"])}


def test_driver_has_no_other_devices(parts, sizes):
    assert len(parts[1].twin.devices) == sum(sizes[role]["fingers"] for role in DRIVER_ROLES)


def test_precharge_is_one_pfet_from_vdd_to_rbl(parts, sizes):
    devices = parts[2].twin.devices
    entry = sizes["precharge"]
    assert len(devices) == entry["fingers"]
    for device in devices:
        assert (device.kind, device.gate, device.body, device.w, device.l) == ("pfet", "PRE_N", "VDD", entry["w"],
                                                                                entry["l"])
        assert {device.drain, device.source} == {"RBL", "VDD"}


def test_driver_follows_a_change_of_the_file(cell, sizes):
    changed = copy.deepcopy(sizes)
    changed["driver_output_p"].update(w=1.2, fingers=20)
    devices = _fingers(rwl_driver(changed, cell).twin, "output_p")
    assert len(devices) == 20 and {device.w for device in devices} == {1.2}


def test_finger_too_wide_for_the_row_fails(cell, sizes):
    changed = copy.deepcopy(sizes)
    changed["driver_output_p"]["w"] = 2.0
    with pytest.raises(ValueError, match="driver_output_p fingers of 2.0 um do not fit"):
        rwl_driver(changed, cell)


def test_precharge_too_long_for_the_column_fails(cell, sizes):
    changed = copy.deepcopy(sizes)
    changed["precharge"].update(w=0.5, fingers=8)
    with pytest.raises(ValueError, match="8 fingers of 0.5 um need"):
        precharge(changed, cell)


# the driver's function

def test_driver_is_two_inverters_in_series(parts):
    stages = {}
    for device in parts[1].twin.devices:
        rail = "VSS" if device.kind == "nfet" else "VDD"
        assert (device.source, device.body) == (rail, rail), device.name
        stages.setdefault((device.gate, device.drain), set()).add(device.kind)
    assert stages == {("IN", "INB"): {"nfet", "pfet"}, ("INB", "RWL"): {"nfet", "pfet"}}


# the array's twin and outline

def test_array_twin_places_the_core_eight_drivers_and_eight_precharges(parts):
    core, driver, charge, array = parts
    by_kind = {}
    for instance in array.twin.instances:
        by_kind.setdefault(instance.subcircuit, []).append(instance)
    assert {kind: len(found) for kind, found in by_kind.items()} == {"core8x8": 1, "rwl_driver": 8, "precharge": 8}
    for instance in by_kind["rwl_driver"]:
        row = instance.name[3]
        assert dict(zip(driver.twin.ports, instance.nets)) == {"IN": f"RWL{row}", "RWL": f"RWL_LINE{row}",
                                                               "VDD": "VDD", "VSS": "VSS"}
    for instance in by_kind["precharge"]:
        column = instance.name[6]
        assert dict(zip(charge.twin.ports, instance.nets)) == {"PRE_N": "PRE_N", "RBL": f"RBL{column}", "VDD": "VDD"}
    core_nets = dict(zip(core.twin.ports, by_kind["core8x8"][0].nets))
    assert all(core_nets[f"RWL{row}"] == f"RWL_LINE{row}" and core_nets[f"WL{row}"] == f"WL{row}" for row in range(8))


def test_array_outline_is_the_core_with_the_driver_column_and_precharge_row(parts):
    core, driver, charge, array = parts
    assert array.width == pytest.approx(core.width + driver.width, abs=1e-6)
    assert array.height == pytest.approx(core.height + charge.height, abs=1e-6)
    assert driver.height == pytest.approx(core.height / 8, abs=1e-6)
    assert charge.width == pytest.approx(bitcell9t(load_sizes("cells/bitcell9t.toml")).width, abs=1e-6)


def test_array_pins_are_named_as_the_macro_wants(parts):
    ports = parts[3].twin.ports
    expected = [f"{net}{index}" for net in ("WL", "RWL", "BL", "BLB", "RBL") for index in range(8)]
    assert ports == expected + ["PRE_N", "VDD", "VSS"]


# the built layouts

@pytest.mark.parametrize("name", ["rwl_driver", "precharge", "array8x8"])
def test_every_port_is_labelled_on_its_metal(built, parts, name):
    block = {"rwl_driver": parts[1], "precharge": parts[2], "array8x8": parts[3]}[name]
    layout, top = read_gds(built("gds", f"{name}.gds"), name)
    labels = labels_of(layout, top)
    assert set(block.twin.ports) <= set(labels)
    for port in block.twin.ports:
        metal, point = labels[port]
        assert _piece(layout, top, metal, point) is not None, port


def test_array_pins_sit_on_their_edges(built, parts):
    layout, top = read_gds(built("gds", "array8x8.gds"), "array8x8")
    labels = labels_of(layout, top)
    width, height = round(parts[3].width / DBU), round(parts[0].height / DBU)
    for row in range(8):
        assert _piece(layout, top, "met3", labels[f"WL{row}"][1]).bbox().right == width
        assert _piece(layout, top, "met1", labels[f"RWL{row}"][1]).bbox().left == 0
    for column in range(8):
        for net in ("BL", "BLB", "RBL"):
            assert _piece(layout, top, "met2", labels[f"{net}{column}"][1]).bbox().bottom == 0


def test_driver_outputs_join_the_row_lines_and_precharges_the_bit_lines(built, parts):
    core, driver, charge, array = parts
    layout, top = read_gds(built("gds", "array8x8.gds"), "array8x8")
    labels = labels_of(layout, top)
    x0 = round(driver.width / DBU)
    for row in range(8):
        metal, point = labels[f"RWL_LINE{row}"]
        line = _piece(layout, top, metal, point).bbox()
        assert line.left < x0 and line.right == round(array.width / DBU), row
    for column in range(8):
        line = _piece(layout, top, "met2", labels[f"RBL{column}"][1]).bbox()
        assert line.top > round(core.height / DBU), column


def test_every_diffusion_of_the_array_is_within_reach_of_a_tap(built):
    layout, top = read_gds(built("gds", "array8x8.gds"), "array8x8")
    assert all(missing.is_empty() for _, missing in unreached(top))


def test_driver_taps_without_contacts_leave_its_diffusion_out_of_reach(built):
    layout, top = read_gds(built("gds", "array8x8.gds"), "array8x8")
    driver = layout.cell("rwl_driver")
    taps = db.Region(driver.shapes(layout.layer(*LAYERS["tap"])))
    contacts = driver.shapes(layout.layer(*LAYERS["licon"]))
    for shape in list(contacts.each()):
        if taps.interacting(db.Region(shape.box)).count():
            contacts.erase(shape)
    with pytest.raises(ArrayError, match="more than 15 um"):
        check_reach(top)
