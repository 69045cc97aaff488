"""The rbl bench's data, its figures, and the second methods for its swing.

python -m lertile.rbl [--corner ss --corner ff] runs the second methods after a signoff run has extracted array8x8.
"""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kick import chosen_corners, corner_parser
from .measure import SEPARATED_START, MeasureError, crossing, read_wrdata
from .netcap import core_bias, load_ff, ports
from .simulate import Run, bench_deck, deck

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "rbl.sp"

ROWS = COLUMNS = 8
# row 0 lies farthest from the precharge row, and column 7 at the far end of the lines from the drivers
READ = 0
HOLDS_ZEROS = 7
READS_ONE = 7
# a column that reads 0 in the sag case, whose bare copy gives the steepest fall
FALLING = 0
# the swing is read this long after the pin's 50% point (DR10)
READ_AT = 2e-9
# PRE_N's edge leaves every precharged line 19 to 183 mV over VDD when the read starts, in the extracted runs at
# the five corners, so a line further than this under VDD was not precharged and would inflate the swing
PRECHARGED = 0.05


def swing_data(row, column):
    """Every cell holds Q = 0, which turns its read device on."""
    return 0


def sag_data(row, column):
    """The read row holds a 1 in one column, one other row holds all the zeros, and the rest hold ones."""
    if row == READ:
        return 1 if column == READS_ONE else 0
    return 0 if row == HOLDS_ZEROS else 1


# each copy of the array in the deck, its data, and whether the amplifier's input is on its read bit lines
COPIES = {"swing": (swing_data, True), "sag": (sag_data, True), "bare": (sag_data, False)}


def nodeset(data, vdd, prefix="xcore_"):
    """Each storage node of the extracted array at the level the data sets."""
    return {f"{prefix}row{row}_column{column}_{node}": vdd * (data(row, column) == (node == "q"))
            for row in range(ROWS) for column in range(COLUMNS) for node in ("q", "qb")}


def stored_name(copy, row, column, node):
    return f"v(x{copy}.xcore_row{row}_column{column}_{node})"


def line_names(copy):
    return ([f"v(pin_{copy})"] + [f"v(rbl{column}_{copy})" for column in range(COLUMNS)]
            + [f"v(x{copy}.rwl_line{row})" for row in range(ROWS)] + [f"i(vvdd_{copy})", f"i(vvss_{copy})"])


def check_stored(path, copy, data, times, vdd):
    """Each cell's Q and QB at each time, against the data the bench meant to store."""
    names = [stored_name(copy, row, column, node) for row in range(ROWS) for column in range(COLUMNS)
             for node in ("q", "qb")]
    vectors = read_wrdata(path, names)
    time = vectors["scale"]
    for at in times:
        if not time[0] <= at <= time[-1]:
            raise MeasureError(f"{path}: holds {time[0]:.4g} to {time[-1]:.4g} s, not {at:.4g} s")
        for row in range(ROWS):
            for column in range(COLUMNS):
                q = np.interp(at, time, vectors[stored_name(copy, row, column, "q")])
                qb = np.interp(at, time, vectors[stored_name(copy, row, column, "qb")])
                held = q - qb if data(row, column) else qb - q
                if held < SEPARATED_START * vdd:
                    raise MeasureError(f"{path}: the cell in row {row} and column {column} of the {copy} copy "
                                       f"holds Q = {q:.3f} V and QB = {qb:.3f} V at {at:.4g} s, where the bench "
                                       f"stores Q = {data(row, column)}")


@dataclass(frozen=True)
class Read:
    """One copy's read: its start, the levels 2 ns into it, and the supplies' currents then."""

    start: float
    end: float
    bit_lines: tuple
    lines: tuple
    sourced: float
    sunk: float


def read_copy(path, copy, vdd):
    vectors = read_wrdata(path, line_names(copy))
    time = vectors["scale"]
    start = crossing(time, vectors[f"v(pin_{copy})"], vdd / 2, "fall")
    if start is None:
        raise MeasureError(f"{path}: the {copy} copy's read pin never falls through half VDD")
    end = start + READ_AT
    if time[-1] < end:
        raise MeasureError(f"{path}: ends at {time[-1]:.4g} s, before {READ_AT:g} s into the read")
    for column in range(COLUMNS):
        level = float(np.interp(start, time, vectors[f"v(rbl{column}_{copy})"]))
        if level < vdd - PRECHARGED:
            raise MeasureError(f"{path}: column {column} of the {copy} copy stands at {level:.3f} V when the read "
                               f"starts, more than {PRECHARGED * 1000:g} mV under VDD, so it was not precharged")
    line = vectors[f"v(x{copy}.rwl_line{READ})"]
    if crossing(time, line, vdd / 2, "fall") is None:
        raise MeasureError(f"{path}: the {copy} copy's read line {READ} never falls through half VDD")

    def at(name):
        return float(np.interp(end, time, vectors[name]))

    # each line's lowest level during the read, where an unselected line sags the most
    during = (time >= start) & (time <= end)
    lows = tuple(float(vectors[f"v(x{copy}.rwl_line{row})"][during].min()) for row in range(ROWS))
    # a supply's meter counts the current it delivers as negative
    return Read(start, end, tuple(at(f"v(rbl{column}_{copy})") for column in range(COLUMNS)), lows,
                -at(f"i(vvdd_{copy})"), at(f"i(vvss_{copy})")), vectors


@dataclass(frozen=True)
class Figures:
    """Volts and amperes of the rbl bench, the column the least swing is on and the row that sags the most; the
    steepest fall of the bare copy's falling column in volts a second, with RBL's and the read line's levels then."""

    swing: float
    column: int
    sag: float
    sagging_row: int
    droop: float
    droop_bare: float
    sink: float
    source: float
    slope_bare: float
    steepest_bit_line: float
    steepest_line: float


def steepest_fall(time, values, start, end):
    """The largest rate of fall between two times, in volts a second, from one step to the next, and the index
    of the step's first point."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    if inside.size < 3:
        raise MeasureError(f"holds {inside.size} points in the read, too few for a slope")
    steps = np.diff(values[inside]) / np.diff(time[inside])
    index = int(np.argmin(steps))
    return float(-steps[index]), int(inside[index])


def figures(folder, vdd):
    folder = Path(folder)
    reads = {copy: read_copy(folder / "lines.txt", copy, vdd) for copy in COPIES}
    for copy, (data, _) in COPIES.items():
        read, vectors = reads[copy]
        check_stored(folder / f"stored_{copy}.txt", copy, data, (read.start, read.end), vdd)
        # with one row clamping them, the columns that read 0 fall about 1.2 V, so one above half VDD was not
        # read and draws no clamp current from the line whose sag is measured; the swing copy has its own row
        for column in range(COLUMNS):
            if copy != "swing" and data(READ, column) == 0 and read.bit_lines[column] > vdd / 2:
                raise MeasureError(f"{folder / 'lines.txt'}: column {column} of the {copy} copy reads 0 but stands "
                                   f"at {read.bit_lines[column]:.3f} V 2 ns into the read")
        if read.sourced <= 0 or read.sunk <= 0:
            raise MeasureError(f"{folder / 'lines.txt'}: the {copy} copy's VDD gives {read.sourced * 1000:.4g} mA "
                               f"and its VSS takes {read.sunk * 1000:.4g} mA 2 ns into the read, where the "
                               "drivers source and sink the read current")
    swing, _ = reads["swing"]
    levels = [vdd - level for level in swing.bit_lines]
    column = int(np.argmin(levels))
    sag, _ = reads["sag"]
    unselected = [row for row in range(ROWS) if row != READ]
    sagging = max(unselected, key=lambda row: vdd - sag.lines[row])
    bare, vectors = reads["bare"]
    falling = vectors[f"v(rbl{FALLING}_bare)"]
    slope, index = steepest_fall(vectors["scale"], falling, bare.start, bare.end)
    line = vectors[f"v(xbare.rwl_line{READ})"]
    return Figures(levels[column], column, vdd - sag.lines[sagging], sagging, vdd - sag.bit_lines[READS_ONE],
                   vdd - bare.bit_lines[READS_ONE], swing.sunk, sag.sourced, slope,
                   float(falling[index: index + 2].mean()), float(line[index: index + 2].mean()))


# the lone devices' sweep of RBL, in volts
SWEEP_STEP = 1e-3
# the second methods agree with the bench when their ratio to it lies within these bounds
SLOPE_BOUNDS = (0.75, 1.33)
SWING_BOUNDS = (0.9, 1.1)


def read_device(path=ROOT / "cells" / "bitcell9t.toml"):
    with open(path, "rb") as handle:
        size = tomllib.load(handle)["read"]
    return float(size["w"]), float(size["l"])


def lone_body(width, length, vdd, bit_line, line):
    """The selected read device from RBL to its line at 0 V, and one unselected device from its line at VDD to
    RBL, with RBL swept from 0 to VDD; and a third from RBL to the line at the levels they have at the steepest
    fall, whose current does not follow the sweep."""
    return [f"vvdd vdd 0 {vdd}",
            f"vrbl rbl 0 {vdd}",
            "vselected selected rbl 0",
            f"xselected selected vdd 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
            "vunselected vdd unselected 0",
            f"xunselected unselected vdd rbl 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
            f"vsteep steep 0 {bit_line}",
            f"vline line 0 {line}",
            f"xsteep steep vdd line 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
            ".control", f"dc vrbl 0 {vdd} {SWEEP_STEP}", "set wr_singlescale", "set wr_vecnames",
            "wrdata lone.txt i(vselected) i(vunselected) i(vsteep)", ".endc"]


@dataclass(frozen=True)
class Balance:
    """Amperes of the selected device at the steepest fall's levels; volts of the swing where the selected
    device meets the unselected ones."""

    steep: float
    swing: float


def balance(path, vdd, unselected=ROWS - 1):
    """The RBL level at which the selected device's current equals that of the unselected devices, each with a
    gate drive equal to the swing, from the lone devices' sweep."""
    vectors = read_wrdata(path, ["i(vselected)", "i(vunselected)", "i(vsteep)"])
    level = vectors["scale"]
    if level[0] > 1e-6 or abs(level[-1] - vdd) > 1e-6 or np.any(np.diff(level) <= 0):
        raise MeasureError(f"{path}: the sweep runs from {level[0]:.4g} to {level[-1]:.4g} V, not up from 0 to "
                           f"{vdd:g} V")
    # the selected device's current flows from RBL into its drain, against its meter's sense
    selected, others = -vectors["i(vselected)"], unselected * vectors["i(vunselected)"]
    if selected[-1] <= 0 or others[0] <= 0:
        raise MeasureError(f"{path}: the selected device gives {selected[-1]:.3g} A with RBL at VDD and the "
                           f"unselected ones {others[0]:.3g} A with RBL at 0, where both must conduct")
    excess = selected - others
    meets = crossing(level, excess, 0.0, "rise")
    if meets is None:
        raise MeasureError(f"{path}: the selected device never balances the unselected ones between 0 and VDD")
    # the steep device's drain is its meter's negative side
    steep = -vectors["i(vsteep)"]
    if steep.min() <= 0 or steep.max() - steep.min() > 1e-3 * steep.max():
        raise MeasureError(f"{path}: the device at the steepest fall's levels gives {steep.min():.3g} to "
                           f"{steep.max():.3g} A, where it must conduct a steady current")
    return Balance(float(steep.mean()), vdd - meets)


def ratio(found, expected, bounds):
    """found over expected, and whether it lies within bounds."""
    if expected <= 0:
        raise MeasureError(f"a second method gave {expected:g}, where it must be positive")
    value = found / expected
    return value, bounds[0] <= value <= bounds[1]


def second_methods(corner, netlist, folder):
    """The bench's figures at a corner, and the hand figures beside them."""
    process, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
    folder = Path(folder)
    bench = Run(folder / "bench", bench_deck(BENCH, [str(netlist)], process, vdd, temp))
    # at ff the array's operating point with its data set by .nodeset leaves cells at their metastable point,
    # which load_ff refuses, so the load is taken at tt at every corner
    load = load_ff(netlist, "array8x8", f"RBL{FALLING}", core_bias(ports(netlist, "array8x8")),
                   nodeset(sag_data, 1.8), folder / "load") * 1e-15
    bench.finish()
    found = figures(folder / "bench", vdd)
    body = lone_body(*read_device(), vdd, found.steepest_bit_line, found.steepest_line)
    Run(folder / "lone", deck("lone read devices", body, (), process, vdd, temp)).finish()
    return found, balance(folder / "lone" / "lone.txt", vdd), load


def delay_load(array, cell, folder, vdd=1.8):
    """Farads of RBL0 in the extracted array in hold with every cell holding Q = 0, and of RBL in the extracted
    lone cell holding Q = 0, both at tt; the delay bench's cell brings the second, so its load is the difference."""
    column = load_ff(array, "array8x8", "RBL0", core_bias(ports(array, "array8x8"), vdd),
                     nodeset(swing_data, vdd), Path(folder, "array"))
    bias = {"BL": vdd, "BLB": vdd, "RBL": vdd, "WL": 0, "RWL": vdd, "Q": 0, "QB": vdd, "VDD": vdd, "VSS": 0}
    own = load_ff(cell, "bitcell9t", "RBL", bias, None, Path(folder, "cell"))
    return column * 1e-15, own * 1e-15


def main(argv=None):
    parser = corner_parser("python -m lertile.rbl")
    netlists = ROOT / "build" / "signoff" / "sram9t" / "netlists"
    parser.add_argument("--netlist", default=str(netlists / "array8x8.spice"))
    parser.add_argument("--delay-load", action="store_true",
                        help="print the load of one column less the lone cell's own, for the delay bench")
    args = parser.parse_args(argv)
    if args.delay_load:
        cell = netlists / "bitcell9t.spice"
        for path in (Path(args.netlist), cell):
            if not path.is_file():
                parser.error(f"{path} is missing; a signoff run extracts it")
        column, own = delay_load(args.netlist, cell, Path(args.build, "rbl", "delay_load"))
        print(f"RBL0 of array8x8: {column * 1e15:.2f} fF; RBL of the lone bitcell9t: {own * 1e15:.2f} fF; "
              f"the delay bench's load: {(column - own) * 1e15:.2f} fF")
        return 0
    known, names = chosen_corners(parser, args.corner or ["ss", "ff"])
    if not Path(args.netlist).is_file():
        parser.error(f"{args.netlist} is missing; a signoff run extracts it")
    with ThreadPoolExecutor(args.workers) as pool:
        jobs = {name: pool.submit(second_methods, known[name], args.netlist, Path(args.build, "rbl", name))
                for name in names}
    print("| Corner | Steepest fall, bench (V/ns) | RBL then (V) | Read line then (V) | Read current (uA) | "
          "Load (fF) | Current over load (V/ns) | Ratio | Swing, bench (mV) | Swing, hand balance (mV) | Ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    misses = []
    for name in names:
        found, hand, load = jobs[name].result()
        slope, slope_agrees = ratio(found.slope_bare, hand.steep / load, SLOPE_BOUNDS)
        swing, swing_agrees = ratio(found.swing, hand.swing, SWING_BOUNDS)
        print(f"| {name} | {found.slope_bare * 1e-9:.2f} | {found.steepest_bit_line:.3f} | "
              f"{found.steepest_line:.3f} | {hand.steep * 1e6:.1f} | {load * 1e15:.2f} | "
              f"{hand.steep / load * 1e-9:.2f} | {slope:.3f} | {found.swing * 1000:.0f} | {hand.swing * 1000:.0f} | "
              f"{swing:.3f} |")
        misses += [f"the slope at {name}"] * (not slope_agrees) + [f"the swing at {name}"] * (not swing_agrees)
    for miss in misses:
        print(f"rbl: {miss} is outside the second method's bounds", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
