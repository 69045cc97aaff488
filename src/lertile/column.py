"""The read column's schematic decks: the sag of an unselected read word line, and the precharge time.

Run from the project's root after make build: python -m lertile.column [--corner tt]
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kick import chosen_corners, corner_parser
from .measure import MeasureError, crossing, read_wrdata
from .simulate import bench_deck, batch

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "tests" / "cases" / "column"
CELLS = ("bitcell9t", "senseamp", "rwl_driver", "precharge")
# the plan's bound on the sag of an unselected read word line
SAG_LIMIT = 0.2
# the figure is read this long after the pin's 50% point, as the specification reads the swing
READ_AT = 2e-9
# the node behind the pass device is back once it is this close to VDD
BACK = 0.01


@dataclass(frozen=True)
class Sag:
    """Volts: the unselected line's largest sag, and the column that reads 1 below VDD, READ_AT into the read;
    amperes: the current the line's driver sources at the largest sag."""

    sag: float
    droop: float
    current: float


def _read_start(path, time, pin, vdd):
    start = crossing(time, pin, vdd / 2, "fall")
    if start is None:
        raise MeasureError(f"{path}: the read pin never falls through half VDD")
    return start


def sag(path, vdd):
    """The sag of RWL0, which holds the zeros, and the droop of RBL7, which reads 1, from the sag deck; a run in
    which column 0, which reads 0, stays above half VDD is refused."""
    vectors = read_wrdata(path, ["v(vpin)", "v(rwl0)", "v(rwl7)", "v(rbl0)", "v(rbl7)", "i(vline0)"])
    time = vectors["scale"]
    start = _read_start(path, time, vectors["v(vpin)"], vdd)
    end = start + READ_AT
    if time[-1] < end:
        raise MeasureError(f"{path}: ends at {time[-1]:.4g} s, before {READ_AT:g} s into the read")
    if crossing(time, vectors["v(rwl7)"], vdd / 2, "fall") is None:
        raise MeasureError(f"{path}: the selected line RWL7 never falls through half VDD")
    # with row 0 alone clamping it, column 0 reads 0 and falls about 1.2 V; one above half VDD was not read and
    # drew no clamp current from RWL0, so the line's sag says nothing
    falling = float(np.interp(end, time, vectors["v(rbl0)"]))
    if falling > vdd / 2:
        raise MeasureError(f"{path}: column 0 reads 0 but stands at {falling:.3f} V {READ_AT:g} s into the read")
    during = np.flatnonzero((time >= start) & (time <= end))
    deepest = during[np.argmin(vectors["v(rwl0)"][during])]
    current = float(vectors["i(vline0)"][deepest])
    if current < 0:
        raise MeasureError(f"{path}: RWL0's driver sinks {-current * 1000:.3f} mA at the largest sag, where an "
                           "unselected line sources the clamp current")
    return Sag(vdd - float(vectors["v(rwl0)"][deepest]), vdd - float(np.interp(end, time, vectors["v(rbl7)"])),
               current)


@dataclass(frozen=True)
class Precharge:
    """Seconds from PRE_N's fall until the node behind the pass device is back, and volts of its lowest level."""

    time: float
    low: float


def precharge_time(path, vdd):
    """The precharge after a read of 0, from the precharge deck: the time from PRE_N's falling 50% point until the
    node behind the pass device stays within BACK of VDD, and that node's lowest level before it."""
    vectors = read_wrdata(path, ["v(vpin)", "v(pre_n)", "v(rbl0)", "v(xsa0.hp)"])
    time, pre_n, held = vectors["scale"], vectors["v(pre_n)"], vectors["v(xsa0.hp)"]
    _read_start(path, time, vectors["v(vpin)"], vdd)
    released = np.flatnonzero(pre_n > vdd / 2)
    start = crossing(time[released[0]:], pre_n[released[0]:], vdd / 2, "fall") if released.size else None
    if start is None:
        raise MeasureError(f"{path}: PRE_N never falls through half VDD after it was released")
    low = float(held[time <= start].min())
    if vdd - low < 10 * BACK:
        raise MeasureError(f"{path}: the node behind the pass device fell only to {low:.3f} V, so no read of 0 "
                           "left it low")
    away = np.flatnonzero((time > start) & (held < vdd - BACK))
    if away.size == 0 or away[-1] == time.size - 1:
        raise MeasureError(f"{path}: the node behind the pass device is {vdd - held[-1]:.3f} V under VDD at the "
                           "end, or was never below VDD after PRE_N fell")
    index = away[-1]
    below, above = held[index] - (vdd - BACK), held[index + 1] - (vdd - BACK)
    back = time[index] + (time[index + 1] - time[index]) * below / (below - above)
    return Precharge(float(back - start), low)


def run(deck, corner, folder, build):
    cells = [str(Path(build, "spice", f"{cell}.spice")) for cell in CELLS]
    batch(folder, bench_deck(DECKS / f"{deck}.sp", cells, corner["process"], corner["vdd"], corner["temp"]))
    path = Path(folder) / f"{deck}.txt"
    return sag(path, corner["vdd"]) if deck == "sag" else precharge_time(path, corner["vdd"])


def main(argv=None):
    parser = corner_parser("python -m lertile.column")
    args = parser.parse_args(argv)
    known, names = chosen_corners(parser, args.corner)
    with ThreadPoolExecutor(args.workers) as pool:
        jobs = {(deck, name): pool.submit(run, deck, known[name], Path(args.build, "column", f"{deck}_{name}"),
                                          args.build)
                for name in names for deck in ("sag", "precharge")}
    print("| Corner | Sag of RWL0 (mV) | Its current (mA) | RBL7 below VDD (mV) | Lowest HP after the read of 0 (mV) | "
          "Precharge (ps) |")
    print("|---|---|---|---|---|---|")
    misses = []
    for name in names:
        found, back = jobs[("sag", name)].result(), jobs[("precharge", name)].result()
        print(f"| {name} | {found.sag * 1000:.0f} | {found.current * 1000:.2f} | {found.droop * 1000:.0f} | "
              f"{back.low * 1000:.0f} | "
              f"{back.time * 1e12:.0f} |")
        if found.sag > SAG_LIMIT:
            misses.append(name)
    for name in misses:
        print(f"column: the sag at {name} is over {SAG_LIMIT * 1000:.0f} mV", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
