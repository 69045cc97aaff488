"""The hand-over macro: array8x8 with a write word-line driver on each row, a write driver under each column and
the eight sense amplifiers below, each read bit line shielded on its way to its amplifier."""

import klayout.db as db

from ..block import new_block
from ..draw import via1_pads, via2_pads
from ..primitives.arrayer import _units, check_reach
from ..tech import rule, snap

ROWS = 8
COLUMNS = 8

TRACK = rule("m2.1")
# the shields stand twice the least spacing off each read line, which halves their share of its load
PITCH = 0.42
MET3 = rule("m3.1")
MET3_PAD = rule("via2.1a") + 2 * rule("m3.4")
LEVEL = snap(MET3_PAD + rule("m3.2"))
DIN_PITCH = snap(MET3_PAD / 2 + rule("m3.2") + MET3 / 2)
MET4 = rule("m4.1")
VIA3 = rule("via3.1")
MET4_PAD = VIA3 + 2 * rule("m4.3")
MET1 = rule("m1.1")
# a lone pad this long and MET3_PAD wide has met3's and met4's least area
LONG_PAD = 0.75
TRUNK = 0.5

# where the amplifier's pins and supply tracks are, in its own frame with its pins at the top
AMPLIFIER = {
    "input": (3.725, 21.89),
    "reference": (16.775, 21.89),
    "pad_half": 0.115,
    "sae": (10.25, 21.705),
    "dout": (13.3, 19.95),
    "vdd": (20.0, 23.15),
    "vss": (19.37, 19.25),
    "vdd_track": (19.84, 20.16),
    "vss_track": (19.21, 19.53),
}
# the rows of amplifiers, top first, with the column read by the left and the right one
AMPLIFIER_ROWS = [(0, 7), (1, 6), (2, 5), (3, 4)]
# the fan's level of each column, the highest first
LEVELS = {3: 0, 4: 0, 2: 1, 5: 1, 1: 2, 6: 2, 0: 3, 7: 3}
# the channel's track of each column, from the left
TRACKS = {0: 1, 1: 3, 2: 5, 3: 7, 4: 9, 5: 11, 6: 13, 7: 15}
CHANNEL_TRACKS = 17
# the shields beside a read line under the array, as distances from it: one between it and BL, one at the edge
INNER_SHIELD = (0.335, 0.475)
EDGE_SHIELD = (0.305, 0.445)


def _port(block, name):
    return next(port for port in block.ports if port.name == name)


def via3_pads(canvas, x, y):
    size = VIA3
    canvas.centred("via3", x, y, size, size)
    canvas.centred("met3", x, y, size + 2 * rule("via3.5"), size + 2 * rule("via3.4"))
    return canvas.centred("met4", x, y, MET4_PAD, MET4_PAD)


def stack_to_met4(canvas, x, y, met4_along="v"):
    """met2 up to met4 at one point, its lone met3 and met4 pads long enough for their least area."""
    via2_pads(canvas, x, y)
    via3_pads(canvas, x, y)
    canvas.centred("met3", x, y, MET3_PAD, LONG_PAD)
    if met4_along == "h":
        canvas.centred("met4", x, y, LONG_PAD, MET4_PAD)
    else:
        canvas.centred("met4", x, y, MET4_PAD, LONG_PAD)


def shields_beside(rbl_x):
    """The grounded met2 tracks beside each read line under the array, as x spans with the columns they
    flank; even columns have their read line on the right, and each pair shares the track between them."""
    inner, outer = INNER_SHIELD, EDGE_SHIELD
    found = []
    for column in range(0, COLUMNS, 2):
        left, right = rbl_x[column], rbl_x[column + 1]
        found.append(((snap(left - inner[1]), snap(left - inner[0])), [column]))
        found.append(((snap(left + outer[0]), snap(right - outer[0])), [column, column + 1]))
        found.append(((snap(right + inner[0]), snap(right + inner[1])), [column + 1]))
    return found


def sram8x8(array, writers, drivers, amplifier, wl_driver, write_driver, name="sram8x8"):
    """array8x8 with writers (the row of write drivers, drawn with its top at y = 0) under it, drivers (the write
    word-line drivers, drawn in the array's frame) on its right and four rows of two amplifiers below, the read
    lines fanned into a shielded channel between the amplifiers."""
    wl = [f"WL{row}" for row in range(ROWS)]
    rwl = [f"RWL{row}" for row in range(ROWS)]
    din = [f"DIN{column}" for column in range(COLUMNS)]
    dout = [f"DOUT{column}" for column in range(COLUMNS)]
    block = new_block(name, wl + rwl + ["PRE_N", "WE"] + din + ["SAE", "VREF"] + dout + ["VDD", "VSS"])
    canvas, top = block.canvas, block.cell
    layout = canvas.layout
    children = {}
    for part in (array, writers, drivers, amplifier):
        child = layout.create_cell(part.name)
        child.copy_tree(part.cell)
        children[part.name] = child.cell_index()

    rbl_x = [_port(array, f"RBL{column}").x for column in range(COLUMNS)]
    centre = snap((rbl_x[3] + rbl_x[4]) / 2)
    first_track = snap(centre - (CHANNEL_TRACKS // 2) * PITCH)
    track_x = [snap(first_track + index * PITCH) for index in range(CHANNEL_TRACKS)]
    amp_width, amp_height = amplifier.width, amplifier.height
    left_x = snap(track_x[0] - TRACK / 2 - 0.1 - amp_width)
    right_x = snap(track_x[-1] + TRACK / 2 + 0.1)

    # heights, from the bottom up
    bottom_margin = 1.5
    amp_bottoms = [snap(bottom_margin + (len(AMPLIFIER_ROWS) - 1 - place) * amp_height)
                   for place in range(len(AMPLIFIER_ROWS))]
    fan_bottom = snap(amp_bottoms[0] + amp_height + rule("m3.2"))
    shields = [snap(fan_bottom + MET3 / 2 + (4 - line) * 2 * LEVEL) for line in range(5)]
    levels = [snap(shields[line] - LEVEL) for line in range(4)]
    row_bottom = snap(shields[0] + MET3 / 2 + rule("m3.2"))
    array_y = snap(row_bottom + writers.facts["height"])
    height = snap(array_y + array.height)

    # parts
    top.insert(db.CellInstArray(children[array.name], db.Trans(0, _units(array_y))))
    top.insert(db.CellInstArray(children[writers.name], db.Trans(0, _units(array_y))))
    top.insert(db.CellInstArray(children[drivers.name], db.Trans(0, _units(array_y))))
    amplifiers = {}
    for place, (left_column, right_column) in enumerate(AMPLIFIER_ROWS):
        y = amp_bottoms[place]
        top.insert(db.CellInstArray(children[amplifier.name],
                                    db.Trans(db.Trans.M90, _units(left_x + amp_width), _units(y))))
        top.insert(db.CellInstArray(children[amplifier.name], db.Trans(_units(right_x), _units(y))))
        amplifiers[left_column] = (left_x, y, True)
        amplifiers[right_column] = (right_x, y, False)

    def at(column, local):
        """A point of a column's amplifier, from its own frame."""
        x0, y0, mirrored = amplifiers[column]
        x, y = local
        return (snap(x0 + amp_width - x) if mirrored else snap(x0 + x)), snap(y0 + y)

    # the read lines' drops from the row to their levels, each between its column's shields
    shield_x = shields_beside(rbl_x)
    for column in range(COLUMNS):
        level_y = levels[LEVELS[column]]
        canvas.rect("met2", rbl_x[column] - TRACK / 2, level_y, rbl_x[column] + TRACK / 2, row_bottom)
        via2_pads(canvas, rbl_x[column], level_y)
    for x, columns in shield_x:
        low = min(levels[LEVELS[column]] for column in columns)
        canvas.rect("met2", x[0], snap(low - LEVEL + MET3 / 2), x[1], row_bottom)

    # the fan's shields across, and each level's runs into the channel
    fan_left = snap(min(x[0] for x, _ in shield_x) - 0.2)
    fan_right = snap(max(x[1] for x, _ in shield_x) + 0.2)
    for y in shields:
        canvas.rect("met3", fan_left, y - MET3 / 2, fan_right, y + MET3 / 2)
        for x, columns in shield_x:
            low = min(levels[LEVELS[column]] for column in columns)
            if y >= snap(low - LEVEL):
                via2_pads(canvas, (x[0] + x[1]) / 2, y)
    for column in range(COLUMNS):
        level_y = levels[LEVELS[column]]
        x_track = track_x[TRACKS[column]]
        canvas.rect("met3", min(rbl_x[column], x_track) - MET3_PAD / 2, level_y - MET3_PAD / 2,
                    max(rbl_x[column], x_track) + MET3_PAD / 2, level_y + MET3_PAD / 2)
        via2_pads(canvas, x_track, level_y)

    # the channel: each read line down its track to its amplifier's row, between grounded tracks
    peel = {}
    for column in range(COLUMNS):
        x_track = track_x[TRACKS[column]]
        y_peel = at(column, AMPLIFIER["input"])[1]
        peel[column] = y_peel
        canvas.rect("met2", x_track - TRACK / 2, y_peel, x_track + TRACK / 2, levels[LEVELS[column]])
        via1_pads(canvas, x_track, y_peel, along="h")
        canvas.label("met2", f"RBL{column}", x_track, snap((y_peel + levels[LEVELS[column]]) / 2))
    deepest = min(peel.values())
    for index in range(0, CHANNEL_TRACKS, 2):
        beside = [column for column in range(COLUMNS) if abs(TRACKS[column] - index) == 1]
        top_y = shields[min(LEVELS[column] for column in beside)]
        x = track_x[index]
        canvas.rect("met2", x - TRACK / 2, snap(deepest - 1.0), x + TRACK / 2, top_y)
        via2_pads(canvas, x, top_y)

    # from the channel into each amplifier's input, between grounded met1 lines tied to the channel's tracks
    for column in range(COLUMNS):
        x_track = track_x[TRACKS[column]]
        x_pin, y_pin = at(column, AMPLIFIER["input"])
        canvas.rect("met1", min(x_pin, x_track), y_pin - MET1 / 2, max(x_pin, x_track), y_pin + MET1 / 2)
        mirrored = amplifiers[column][2]
        inner = snap(x_pin + (1 if mirrored else -1) * (AMPLIFIER["pad_half"] + rule("m1.2") + 0.06))
        outer = snap(x_track + (0.2 if mirrored else -0.2))
        crossed = [track_x[index] for index in range(0, CHANNEL_TRACKS, 2)
                   if min(inner, outer) < track_x[index] < max(inner, outer)]
        for side in (-1, 1):
            y = snap(y_pin + side * 3 * MET1)
            canvas.rect("met1", inner, y - MET1 / 2, outer, y + MET1 / 2)
            for x in crossed:
                via1_pads(canvas, x, y, along="h")

    # supplies and the reference: met2 trunks beside the amplifiers, met4 straps over each row
    trunk_vref_left = snap(left_x - 0.5)
    trunk_vss = snap(left_x - 1.3)
    trunk_vdd = snap(left_x - 2.1)
    trunk_vref_right = snap(right_x + amp_width + 0.5)
    sae_x = 1.0
    for x in (trunk_vref_left, trunk_vref_right):
        canvas.rect("met2", x - TRACK / 2, bottom_margin / 2, x + TRACK / 2,
                    at(0, AMPLIFIER["reference"])[1] + 0.2)
    for x, y_top in ((trunk_vss, array_y + _port(array, "VSS").y), (trunk_vdd, array_y + _port(array, "VDD").y)):
        canvas.rect("met2", x - TRUNK / 2, 0, x + TRUNK / 2, y_top + 0.2)
        via1_pads(canvas, x, y_top, along="h")
    canvas.rect("met3", trunk_vref_left - MET3_PAD / 2, bottom_margin / 2 - MET3 / 2,
                trunk_vref_right + MET3_PAD / 2, bottom_margin / 2 + MET3 / 2)
    for x in (trunk_vref_left, trunk_vref_right):
        via2_pads(canvas, x, bottom_margin / 2)
    canvas.rect("met4", sae_x - MET4 / 2, 0, sae_x + MET4 / 2, at(0, AMPLIFIER["sae"])[1] + MET4_PAD / 2)

    for place, (left_column, right_column) in enumerate(AMPLIFIER_ROWS):
        # the reference from the outer trunk into each input pad
        for column, x_trunk in ((left_column, trunk_vref_left), (right_column, trunk_vref_right)):
            x_pin, y_pin = at(column, AMPLIFIER["reference"])
            canvas.rect("met1", min(x_pin, x_trunk), y_pin - MET1 / 2, max(x_pin, x_trunk), y_pin + MET1 / 2)
            via1_pads(canvas, x_trunk, y_pin, along="h")
        # sense enable across the row
        y_sae = at(left_column, AMPLIFIER["sae"])[1]
        x_end = at(right_column, AMPLIFIER["sae"])[0]
        canvas.rect("met4", sae_x - MET4 / 2, y_sae - MET4_PAD / 2, x_end + MET4_PAD / 2, y_sae + MET4_PAD / 2)
        for column in (left_column, right_column):
            via3_pads(canvas, at(column, AMPLIFIER["sae"])[0], y_sae)
        # the outer supply tracks of both amplifiers to the trunks
        for key, x_trunk, track in (("vdd", trunk_vdd, "vdd_track"), ("vss", trunk_vss, "vss_track")):
            y = at(left_column, AMPLIFIER[key])[1]
            ends = []
            for column in (left_column, right_column):
                x, _ = at(column, AMPLIFIER[key])
                low, high = AMPLIFIER[track]
                x_low, _ = at(column, (low, 0))
                x_high, _ = at(column, (high, 0))
                canvas.rect("met2", min(x_low, x_high), y - 0.25, max(x_low, x_high), y + 0.25)
                stack_to_met4(canvas, x, y, met4_along="h")
                ends.append(x)
            canvas.rect("met4", x_trunk - TRUNK / 2, y - MET4_PAD / 2, max(ends) + MET4_PAD / 2, y + MET4_PAD / 2)
            stack_to_met4(canvas, x_trunk, y, met4_along="h")
        # the outputs, met4 pads over each amplifier
        for column in (left_column, right_column):
            x, y = at(column, AMPLIFIER["dout"])
            via1_pads(canvas, x, y, along="v")
            stack_to_met4(canvas, x, y, met4_along="h")
            block.port(dout[column], "met4", x, y)

    # the write drivers' enable and ground from the left edge
    facts = writers.facts
    centres = sorted(snap((x[0] + x[1]) / 2) for x, _ in shield_x)
    if centres != sorted(facts["shields_x"]):
        raise ValueError(f"{name}: the shields under the array stand at {centres} and the write row's at "
                         f"{sorted(facts['shields_x'])}")
    we_y = snap(array_y + facts["we_y"])
    canvas.rect("met1", 0, we_y - MET1 / 2, facts["left"] + 0.1, we_y + MET1 / 2)
    block.port("WE", "met1", 0.1, we_y)
    vss_low, vss_high = (snap(array_y + y) for y in facts["vss_rail"])
    canvas.rect("met1", trunk_vss - TRUNK / 2, vss_low, facts["left"] + 0.1, vss_high)
    via1_pads(canvas, trunk_vss, (vss_low + vss_high) / 2, along="h")

    # data from the left edge for the left half and from the right edge for the right half, one met3 track a
    # column, so that the halves share the track heights
    width = snap(max(drivers.width, trunk_vref_right + 0.5))
    for column in range(COLUMNS):
        x_strip, low, high = facts["din"][column]
        index = column if column < COLUMNS // 2 else COLUMNS - 1 - column
        y = snap(array_y + high - 0.3 - index * DIN_PITCH)
        if y < array_y + low + MET3_PAD / 2 + rule("via2.5"):
            raise ValueError(f"{name}: the DIN strip of column {column} does not reach its track")
        x_edge = 0 if column < COLUMNS // 2 else width
        canvas.rect("met3", min(x_edge, x_strip - MET3_PAD / 2), y - MET3 / 2, max(x_edge, x_strip + MET3_PAD / 2),
                    y + MET3 / 2)
        via2_pads(canvas, x_strip, y)
        block.port(din[column], "met3", 0.2 if column < COLUMNS // 2 else width - 0.2, y)

    # the macro's edges, and the word-line pins carried to the right edge
    block.outline(width, height)
    for row in range(ROWS):
        pin = _port(drivers, f"IN{row}")
        canvas.rect("met1", pin.x, array_y + pin.y - MET1 / 2, width, array_y + pin.y + MET1 / 2)
        block.port(wl[row], "met1", width - 0.1, array_y + pin.y)
    for row in range(ROWS):
        port = _port(array, rwl[row])
        block.port(rwl[row], "met1", port.x, array_y + port.y)
    pre_n = _port(array, "PRE_N")
    block.port("PRE_N", "met1", pre_n.x, array_y + pre_n.y)
    block.port("SAE", "met4", sae_x, 0.2)
    block.port("VREF", "met3", (trunk_vref_left + trunk_vref_right) / 2, bottom_margin / 2)
    block.port("VDD", "met2", trunk_vdd, 0.2, use="power")
    block.port("VSS", "met2", trunk_vss, 0.2, use="ground")
    for column in range(COLUMNS):
        canvas.label("met2", f"BL{column}", _port(array, f"BL{column}").x, array_y + 0.1)
        canvas.label("met2", f"BLB{column}", _port(array, f"BLB{column}").x, array_y + 0.1)

    # the twin
    twin = block.twin
    lines = [f"WL_LINE{row}" for row in range(ROWS)]
    nets = {f"WL{row}": lines[row] for row in range(ROWS)}
    twin.place("array", array.twin, [nets.get(port, port) for port in array.twin.ports])
    for row in range(ROWS):
        nets = {"IN": wl[row], "WL": lines[row], "VDD": "VDD", "VSS": "VSS"}
        twin.place(f"row{row}_wl_driver", wl_driver.twin, [nets[port] for port in wl_driver.twin.ports])
    for column in range(COLUMNS):
        nets = {"WE": "WE", "DIN": din[column], "BL": f"BL{column}", "BLB": f"BLB{column}", "VDD": "VDD", "VSS": "VSS"}
        twin.place(f"column{column}_write_driver", write_driver.twin, [nets[port] for port in write_driver.twin.ports])
    for column in range(COLUMNS):
        nets = {"INP": f"RBL{column}", "INN": "VREF", "SAE": "SAE", "OUT": f"OUT{column}", "OUTB": f"OUTB{column}",
                "DOUT": dout[column], "VDD": "VDD", "VSS": "VSS"}
        twin.place(f"column{column}_senseamp", amplifier.twin, [nets[port] for port in amplifier.twin.ports])
    check_reach(top)
    block.facts = {"array_y": array_y, "amplifiers": amplifiers, "channel": track_x, "fan": levels,
                   "area_um2": round(width * height, 2)}
    return block
