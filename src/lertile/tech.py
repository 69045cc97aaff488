"""sky130A layers, the logic rules used by the generators, and the grid."""

import math

GRID = 0.005
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "boundary": (235, 4),
}

LABEL_LAYER = {
    "li": "li_label",
    "met1": "met1_label",
    "met2": "met2_label",
    "met3": "met3_label",
    "met4": "met4_label",
}

# rule values in um, named as in the kit's rule decks (periphery values, no areaid:ce)
RULES = {
    "difftap.1": 0.15,     # diff and tap width
    "difftap.3": 0.27,     # diff and tap spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff to nwell spacing
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap to nwell spacing
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "poly.1a": 0.15,       # poly width, the shortest gate
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly on field to diff spacing
    "poly.5": 0.055,       # poly on field to tap spacing
    "poly.7": 0.25,        # diff extension beyond a gate
    "poly.8": 0.13,        # poly extension beyond diff (end cap)
    "licon.1": 0.17,       # licon size
    "licon.2": 0.17,       # licon spacing
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # diff enclosure of licon on one of two adjacent sides
    "licon.7": 0.12,       # tap enclosure of licon in one direction
    "licon.8": 0.05,       # poly enclosure of a poly contact
    "licon.8a": 0.08,      # the same on one of two adjacent sides
    "licon.11": 0.055,     # diff contact to gate spacing
    "licon.14": 0.19,      # poly contact to diff spacing
    "licon.9": 0.235,      # poly contact to p+ diff and p+ tap, Magic's licon.9 with psdm.5a
    "licon.15": 0.1,       # npc enclosure of a poly contact
    "licon.4": 0.09,       # diff contact to npc spacing
    "npc.1": 0.27,         # npc width
    "npc.2": 0.27,         # npc spacing
    "npc.4": 0.09,         # npc to gate spacing
    "nsd.enclosure": 0.125,  # implant enclosure of diff and tap
    "nsd.1": 0.38,         # implant width and spacing
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of licon on two opposite sides
    "li.6": 0.0561,        # li area
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon on two opposite sides
    "m1.6": 0.083,         # met1 area
    "via.1a": 0.15,        # via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via on two opposite sides
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via on two opposite sides
    "m2.6": 0.0676,        # met2 area
    "via2.1a": 0.2,        # via2 size
    "via2.2": 0.2,         # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.5": 0.085,       # met2 enclosure of via2 on two opposite sides
    "m3.1": 0.3,           # met3 width
    "m3.2": 0.3,           # met3 spacing
    "m3.4": 0.065,         # met3 enclosure of via2
    "m3.6": 0.24,          # met3 area
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3 on two opposite sides
    "m4.1": 0.3,           # met4 width
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "lu.2": 15.0,          # diffusion to a contacted tap of its well
}

# model bins of nfet_01v8 and pfet_01v8 start at this width
MIN_DEVICE_WIDTH = 0.42

DEVICE_MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}


def snap(value):
    """Round a length in um to the 5 nm grid, halves upward so that a centred shape keeps its width."""
    return round(math.floor(value / GRID + 0.5 + 1e-9) * GRID, 4)


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def snap_down(value):
    return -snap_up(-value)


def diagonal_clearance(gap, space):
    """How far apart in y two shapes gap apart in x must be to keep a euclidean space."""
    if gap >= space - 1e-9:
        return 0.0
    return snap_up(math.sqrt(space ** 2 - gap ** 2))


def rule(name):
    return RULES[name]
