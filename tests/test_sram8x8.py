import copy
import itertools

import klayout.db as db
import pytest

from lertile.build import blocks
from lertile.cells import sram8x8 as macro
from lertile.cells.sram8x8 import AMPLIFIER_ROWS, LEVELS, TRACKS, sram8x8
from lertile.cells.wl_driver import wl_column
from lertile.cells.write_driver import write_row
from lertile.tech import DBU, LABEL_LAYER, LAYERS

PORTS = ([f"WL{row}" for row in range(8)] + [f"RWL{row}" for row in range(8)] + ["PRE_N", "WE"]
         + [f"DIN{column}" for column in range(8)] + ["SAE", "VREF"] + [f"DOUT{column}" for column in range(8)]
         + ["VDD", "VSS"])


@pytest.fixture(scope="module")
def parts():
    return {block.name: block for block in blocks()}


@pytest.fixture(scope="module")
def memory(parts):
    return parts["sram8x8"]


def _port(block, name):
    return next(port for port in block.ports if port.name == name)


def test_ports_are_the_plan_s(memory):
    assert memory.twin.ports == PORTS
    assert sorted(port.name for port in memory.ports) == sorted(PORTS)


@pytest.mark.parametrize("names, edge", [
    ([f"RWL{row}" for row in range(8)] + ["WE"] + [f"DIN{column}" for column in range(4)], "left"),
    ([f"WL{row}" for row in range(8)] + [f"DIN{column}" for column in range(4, 8)], "right"),
])
def test_inputs_reach_the_edges(memory, names, edge):
    for name in names:
        x = _port(memory, name).x
        assert (x < 0.25) if edge == "left" else (x > memory.width - 0.25), name


def test_twin_holds_the_parts_once_a_row_or_column(memory, parts):
    kinds = [instance.subcircuit for instance in memory.twin.instances]
    assert kinds.count("array8x8") == 1
    for name in ("wl_driver", "write_driver", "senseamp"):
        assert kinds.count(name) == 8
    assert not memory.twin.devices


def test_each_amplifier_reads_its_column_against_vref(memory, parts):
    ports = parts["senseamp"].twin.ports
    for column in range(8):
        instance = next(item for item in memory.twin.instances if item.name == f"column{column}_senseamp")
        nets = dict(zip(ports, instance.nets))
        assert (nets["INP"], nets["INN"], nets["SAE"], nets["DOUT"]) == (f"RBL{column}", "VREF", "SAE",
                                                                           f"DOUT{column}")


def test_each_row_driver_drives_its_line(memory, parts):
    array_ports = parts["array8x8"].twin.ports
    array = next(item for item in memory.twin.instances if item.subcircuit == "array8x8")
    lines = dict(zip(array_ports, array.nets))
    for row in range(8):
        instance = next(item for item in memory.twin.instances if item.name == f"row{row}_wl_driver")
        nets = dict(zip(parts["wl_driver"].twin.ports, instance.nets))
        assert nets["IN"] == f"WL{row}" and lines[f"WL{row}"] == nets["WL"]


def test_amplifiers_are_placed_unchanged(built):
    placed, alone = db.Layout(), db.Layout()
    placed.read(built("gds", "sram8x8.gds"))
    alone.read(built("gds", "senseamp.gds"))
    inside, own = placed.cell("senseamp"), alone.cell("senseamp")
    assert sum(1 for _ in placed.cell("sram8x8").each_inst()) >= 8
    for index in alone.layer_indexes():
        info = alone.get_info(index)
        mine = db.Region(own.begin_shapes_rec(index))
        theirs = db.Region(inside.begin_shapes_rec(placed.layer(info)))
        assert (mine ^ theirs).is_empty(), str(info)


def test_labels_of_the_built_macro_name_every_port(built):
    layout = db.Layout()
    layout.read(built("gds", "sram8x8.gds"))
    top = layout.cell("sram8x8")
    found = set()
    for label in LABEL_LAYER.values():
        for shape in top.shapes(layout.layer(*LAYERS[label])).each():
            found.add(shape.text.string)
    assert set(PORTS) <= found
    assert {f"RBL{column}" for column in range(8)} <= found


def _route(column):
    """The read line's pieces as (layer, x1, y1, x2, y2) from the fan's tables: the drop, the level's run and
    the channel, with the fan's levels counted downward and the channel's tracks from the left."""
    x_column, level, track = column, LEVELS[column], TRACKS[column]
    x_track = 30 + track / 2
    return [("met2", x_column * 10, -level, x_column * 10, 10), ("met3", x_column * 10, -level, x_track, -level),
            ("met2", x_track, -100, x_track, -level)]


def _crosses(first, second):
    _, ax1, ay1, ax2, ay2 = first
    _, bx1, by1, bx2, by2 = second
    return (min(ax1, ax2) <= max(bx1, bx2) and min(bx1, bx2) <= max(ax1, ax2)
            and min(ay1, ay2) <= max(by1, by2) and min(by1, by2) <= max(ay1, ay2))


def test_no_read_line_crosses_another_on_any_layer():
    # columns at x 0, 10, ... 70 and the channel's tracks at 30.5 to 37.5, between columns 3 and 4
    for first, second in itertools.combinations(range(8), 2):
        for a in _route(first):
            for b in _route(second):
                assert not _crosses(a, b), (first, second, a, b)


def test_a_level_table_with_two_lines_swapped_crosses(monkeypatch):
    monkeypatch.setitem(LEVELS, 0, 0)
    monkeypatch.setitem(LEVELS, 3, 3)
    assert any(_crosses(a, b) for a in _route(0) for b in _route(3))


def test_each_track_leaves_the_channel_towards_its_amplifier():
    # the outer tracks peel off at the top row, so that no line passes under another on its way out
    for row, (left, right) in enumerate(AMPLIFIER_ROWS):
        assert TRACKS[left] == 1 + 2 * row and TRACKS[right] == 15 - 2 * row


def test_a_write_row_whose_data_strips_are_too_short_fails(parts):
    array = parts["array8x8"]
    row = write_row(array, parts["write_driver"])
    short = copy.copy(row)
    short.facts = dict(row.facts, din={column: (x, -2.0, 0.0) for column, (x, _, _) in row.facts["din"].items()})
    with pytest.raises(ValueError, match="DIN strip of column 3 does not reach"):
        sram8x8(array, short, wl_column(array, parts["wl_driver"]), parts["senseamp"], parts["wl_driver"],
                parts["write_driver"])


def test_shields_that_miss_the_write_row_s_fail(parts, monkeypatch):
    array = parts["array8x8"]
    monkeypatch.setattr(macro, "INNER_SHIELD", (0.34, 0.48))
    with pytest.raises(ValueError, match="shields under the array"):
        sram8x8(array, write_row(array, parts["write_driver"]), wl_column(array, parts["wl_driver"]),
                parts["senseamp"], parts["wl_driver"], parts["write_driver"])


def test_area_is_the_outline(memory):
    assert memory.facts["area_um2"] == pytest.approx(memory.width * memory.height, abs=0.01)
    box = memory.cell.bbox_per_layer(memory.cell.layout().layer(*LAYERS["boundary"]))
    assert box.width() * DBU == pytest.approx(memory.width)
    assert box.height() * DBU == pytest.approx(memory.height)


@pytest.mark.parametrize("key, port", [("input", "INP"), ("reference", "INN"), ("sae", "SAE")])
def test_the_amplifier_s_pins_are_where_the_macro_reaches_them(parts, key, port):
    pin = _port(parts["senseamp"], port)
    assert (pin.x, pin.y) == pytest.approx(macro.AMPLIFIER[key])
