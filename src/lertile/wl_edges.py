"""The write word-line driver's edges: its twin drives the line's 17 fF at the corners of the specification.

Run from the project's root after make build: python -m lertile.wl_edges [--corner tt] [--netlist FILE]
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .kick import chosen_corners, corner_parser
from .measure import MeasureError, crossing, read_wrdata
from .simulate import bench_deck, batch

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "wl_driver" / "edges.sp"


@dataclass(frozen=True)
class Edges:
    """Seconds: the line's 10-90% rise and 90-10% fall, and the delays from IN's 50% point to the line's."""

    rise: float
    fall: float
    delay_rise: float
    delay_fall: float


def _at(path, time, values, level, edge, after, what):
    found = crossing(time[time >= after], values[time >= after], level, edge)
    if found is None:
        raise MeasureError(f"{path}: {what} never {edge}s through {level:.3f} V")
    return found


def edges(path, vdd):
    """The line's edges and delays from the edges deck's wrdata."""
    vectors = read_wrdata(path, ["v(in)", "v(wl)"])
    time, pin, line = vectors["scale"], vectors["v(in)"], vectors["v(wl)"]
    up = _at(path, time, pin, vdd / 2, "rise", 0, "IN")
    down = _at(path, time, pin, vdd / 2, "fall", up, "IN")
    low, high = 0.1 * vdd, 0.9 * vdd
    rise_start = _at(path, time, line, low, "rise", up - 50e-12, "WL")
    rise_end = _at(path, time, line, high, "rise", rise_start, "WL")
    fall_start = _at(path, time, line, high, "fall", down - 50e-12, "WL")
    fall_end = _at(path, time, line, low, "fall", fall_start, "WL")
    return Edges(rise_end - rise_start, fall_end - fall_start,
                 _at(path, time, line, vdd / 2, "rise", up - 50e-12, "WL") - up,
                 _at(path, time, line, vdd / 2, "fall", down - 50e-12, "WL") - down)


def run(corner, folder, netlist, params=None):
    batch(folder, bench_deck(DECK, [str(netlist)], corner["process"], corner["vdd"], corner["temp"], params))
    return edges(Path(folder) / "edges.txt", corner["vdd"])


def main(argv=None):
    parser = corner_parser("python -m lertile.wl_edges")
    parser.add_argument("--netlist", help="the driver's netlist, its twin in the build folder unless given")
    parser.add_argument("--load", help="the line's capacitance in place of the deck's 17f")
    args = parser.parse_args(argv)
    known, names = chosen_corners(parser, args.corner)
    netlist = Path(args.netlist or Path(args.build, "spice", "wl_driver.spice")).resolve()
    params = {"cline": args.load} if args.load else None
    with ThreadPoolExecutor(args.workers) as pool:
        jobs = {name: pool.submit(run, known[name], Path(args.build, "wl_edges", name), netlist, params)
                for name in names}
    print("| Corner | WL rise, 10-90% (ps) | WL fall, 90-10% (ps) | IN to WL rising, 50% (ps) | "
          "IN to WL falling, 50% (ps) |")
    print("|---|---|---|---|---|")
    for name in names:
        found = jobs[name].result()
        print(f"| {name} | {found.rise * 1e12:.1f} | {found.fall * 1e12:.1f} | {found.delay_rise * 1e12:.1f} | "
              f"{found.delay_fall * 1e12:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
