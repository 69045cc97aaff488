"""The kick bench: one column of eight bitcell9t twins read through the sense amplifier's twin at the corners.

Run from the project's root after make build: python -m lertile.kick [--corner tt] [--hold 5f,20f,50f]
"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossing, read_wrdata
from .simulate import bench_deck, batch

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "tests" / "cases" / "kick" / "kick.sp"
LIMITS = ROOT / "signoff" / "sram9t.limits.toml"
VECTORS = ["v(rwl)", "v(sae)", "v(xsa.hp)", "v(xsa.hn)", "v(out)", "v(outb)", "v(dout)"]
# the plan's read budget: the margin for a 0 and for a 1 at the decision
MARGIN = 0.2
# a decision is read once OUT and OUTB are this share of VDD apart
RESOLVED = 0.9
# a held difference under this is no read at all
NO_SIGNAL = 0.001


@dataclass(frozen=True)
class Read:
    """One read's figures in volts, the data read and the data the amplifier gave."""

    data: int
    swing: float
    before: float
    at_decision: float
    decided: int
    access: float

    @property
    def kept(self):
        return self.at_decision / self.before

    @property
    def margin(self):
        """The held difference at the decision in the direction of the data, negative when it points the other way."""
        return self.at_decision if self.data else -self.at_decision


def read(path, vdd, data):
    """The figures of one read from the bench's wrdata file, where the read data is 0 or 1."""
    if data not in (0, 1):
        raise MeasureError(f"{path}: the data read is 0 or 1, not {data!r}")
    vectors = read_wrdata(path, VECTORS)
    time = vectors["scale"]
    sae = crossing(time, vectors["v(sae)"], 0.05 * vdd, "rise")
    if sae is None:
        raise MeasureError(f"{path}: SAE never rises")
    if crossing(time, vectors["v(rwl)"], vdd / 2, "fall") is None:
        raise MeasureError(f"{path}: the read word line never falls")
    hp, hn = vectors["v(xsa.hp)"], vectors["v(xsa.hn)"]
    start = float(np.interp(sae, time, hp))
    before = start - float(np.interp(sae, time, hn))
    if abs(before) < NO_SIGNAL:
        raise MeasureError(f"{path}: HP and HN are {before * 1000:.3f} mV apart when SAE rises, so no share of a "
                           "difference can be kept")
    ends = [crossing(time, vectors[name], vdd / 2, "rise") for name in ("v(out)", "v(outb)")]
    ends = [end for end in ends if end is not None and end > sae]
    if not ends:
        raise MeasureError(f"{path}: neither OUT nor OUTB rises through half VDD after SAE")
    decision = min(ends)
    at_decision = float(np.interp(decision, time, hp) - np.interp(decision, time, hn))
    out, outb, dout = (vectors[name][-1] for name in ("v(out)", "v(outb)", "v(dout)"))
    if abs(out - outb) < RESOLVED * vdd:
        raise MeasureError(f"{path}: OUT and OUTB end {abs(out - outb):.3f} V apart, under {RESOLVED} VDD")
    decided = int(out > outb)
    if (dout > vdd / 2) != bool(decided):
        raise MeasureError(f"{path}: DOUT ends at {dout:.3f} V against OUT {out:.3f} V and OUTB {outb:.3f} V")
    # DOUT starts at the other value, so every read moves it
    flipped = crossing(time, vectors["v(dout)"], vdd / 2, "rise" if decided else "fall")
    if flipped is None:
        raise MeasureError(f"{path}: DOUT never crosses half VDD, so it did not start at the other value")
    access = flipped - crossing(time, vectors["v(sae)"], vdd / 2, "rise")
    return Read(data, vdd - start, before, at_decision, decided, access)


def least(reads):
    """The read of least margin among reads of one data value."""
    if not reads:
        raise MeasureError("no read to choose from")
    return min(reads, key=lambda found: found.margin)


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def amplifier(build, hold=None):
    """The amplifier's twin, or with its hold gates swapped for a capacitance of hold on each held node."""
    source = Path(build, "spice", "senseamp.spice")
    if hold is None:
        return str(source)
    lines = [line for line in source.read_text().split("\n") if not line.lower().startswith("xhold_")]
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[ends:ends] = [f"chold_p HP VSS {hold}", f"chold_n HN VSS {hold}"]
    path = Path(build, "kick", f"senseamp_hold_{hold}.spice")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return str(path)


def run(corner, data, others, folder, build, netlist=None):
    """One read at a corner: the selected cell holds data, the other seven hold others.

    netlist is the amplifier's, its twin in the build folder unless given.
    """
    cells = [str(Path(build, "spice", "bitcell9t.spice")), netlist or amplifier(build)]
    text = bench_deck(DECK, cells, corner["process"], corner["vdd"], corner["temp"],
                      {"read_data": data, "other_data": others})
    batch(folder, text)
    return read(Path(folder) / "kick.txt", corner["vdd"], data)


def table(found):
    lines = ["| Corner | Data | Swing on HP at SAE (mV) | Difference before SAE (mV) | At the decision (mV) | Kept | "
             "Decided | Least margin (mV) | SAE to DOUT (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for name, reads in found.items():
        for data in (0, 1):
            worst = least([one for one in reads if one.data == data])
            lines.append(f"| {name} | {data} | {worst.swing * 1000:.0f} | {worst.before * 1000:.0f} | "
                         f"{worst.at_decision * 1000:.0f} | {worst.kept:.1%} | {worst.decided} | "
                         f"{worst.margin * 1000:.0f} | {max(one.access for one in reads if one.data == data) * 1e12:.0f} |")
    return "\n".join(lines)


def corner_parser(prog):
    """A command line that takes corners of the specification, the build folder and the number of workers."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--corner", action="append", help="a corner of the specification, every one if none")
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--workers", type=int, default=2)
    return parser


def chosen_corners(parser, wanted):
    """The specification's corners by name, and the names asked for, every one if none; an unknown one stops."""
    known = corners()
    names = wanted or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"no corner {' '.join(unknown)} in the specification")
    return known, names


def main(argv=None):
    parser = corner_parser("python -m lertile.kick")
    parser.add_argument("--hold", help="capacitances, such as 5f,20f,50f, in place of the hold gates, at tt")
    args = parser.parse_args(argv)
    known, names = chosen_corners(parser, args.corner)
    holds = args.hold.split(",") if args.hold else [None]
    # each netlist is written before the runs that share it start
    netlists = {hold: amplifier(args.build, hold) for hold in holds}
    jobs = {}
    with ThreadPoolExecutor(args.workers) as pool:
        for hold in holds:
            for name in (["tt"] if hold else names):
                for data in (0, 1):
                    for others in (0, 1):
                        folder = Path(args.build, "kick", f"{hold or 'gates'}_{name}_{data}{others}")
                        jobs[(hold, name, data, others)] = pool.submit(run, known[name], data, others, folder,
                                                                       args.build, netlists[hold])
    found = {}
    for (hold, name, data, others), job in jobs.items():
        found.setdefault(f"{name} with {hold}" if hold else name, []).append(job.result())
    print(table(found))
    misses = [(name, data) for name, reads in found.items() for data in (0, 1)
              if least([one for one in reads if one.data == data]).margin < MARGIN]
    for name, data in misses:
        print(f"kick: the margin for a {data} at {name} is under {MARGIN * 1000:.0f} mV", file=sys.stderr)
    # a read that decides against its data fails whatever difference it held, with ideal capacitors too
    wrong = [(hold, name, data, others) for (hold, name, data, others), job in jobs.items()
             if job.result().decided != data]
    for hold, name, data, others in wrong:
        print(f"kick: the read of a {data} at {name}{f' with {hold}' if hold else ''}, the other cells holding "
              f"{others}, decided {1 - data}", file=sys.stderr)
    return 1 if (misses and not args.hold) or wrong else 0


if __name__ == "__main__":
    sys.exit(main())
