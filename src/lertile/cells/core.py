"""Bitcell cores: bitcell9t arrayed between bitcell_tap columns."""

from ..primitives.arrayer import mirrored_array

ROW_NETS = ("WL", "RWL")
COLUMN_NETS = ("BL", "BLB", "RBL")
SHARED_NETS = ("VDD", "VSS")
# a tap column every four cell columns keeps every cell within two columns of a tap, well inside LU.2
SPAN = 4


def core(cell, tap, rows, columns, name, span=SPAN):
    return mirrored_array(cell, tap, rows, columns, span, name, ROW_NETS, COLUMN_NETS, SHARED_NETS)


def core8x8(cell, tap):
    return core(cell, tap, 8, 8, "core8x8")


def core2x2(cell, tap):
    return core(cell, tap, 2, 2, "core2x2")
