"""Types out bitline.sp, in which write_driver writes 0 into row 7 of column 0 of the extracted array8x8.

python tests/cases/write_driver/bitline.py writes the deck from build/extracted/array8x8.spice; with --run it runs
the deck at the five corners on the driver's extraction, or on its twin with --twin, and prints the figures.
"""

import argparse
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT / "src"))

from lertile.measure import write_line  # noqa: E402
from lertile.simulate import Run, bench_deck  # noqa: E402

ROWS = COLUMNS = 8
# the row farthest from the driver, which stands under the array's bottom edge
WRITTEN = 7
ARRAY = ROOT / "build" / "extracted" / "array8x8.spice"
DRIVERS = {"extracted": ROOT / "build" / "extracted" / "write_driver.spice",
           "twin": ROOT / "build" / "spice" / "write_driver.spice"}
DECK = HERE / "bitline.sp"
OUT = ROOT / "build" / "write_driver"
EDGE = 50e-12
# WE rises, WL pulses while the line is low, WE falls after WL and the pull-ups restore the line
WE_ON, WL_ON, WL_OFF, WE_OFF, END = 0.2e-9, 0.8e-9, 1.8e-9, 2.3e-9, 3.5e-9
# the write bench's least trip point, at fs, as the sizing study's description gives it for the present cell
TRIP = 0.5717


def far_node(netlist, row=WRITTEN, column=0):
    """The bit-line terminal of the written cell's access device on Q, where the line ends in the array."""
    gate, storage = f"wl{row}", f"xcore_row{row}_column{column}_q"
    for line in Path(netlist).read_text().lower().split("\n"):
        words = line.split()
        if not words or not words[0].startswith("x") or len(words) < 5:
            continue
        drain, grid, source = words[1:4]
        if grid.split("__")[0] != gate:
            continue
        for here, there in ((drain, source), (source, drain)):
            if here.split("__")[0] == storage and there.split("__")[0] == f"bl{column}":
                return there
    raise SystemExit(f"{netlist} holds no access device from {storage} to bl{column} under {gate}")


def pulse(on, off):
    return f"pwl(0 0 {on:g} 0 {on + EDGE:g} {{vdd}} {off:g} {{vdd}} {off + EDGE:g} 0)"


def probes(far):
    node = f"xarray.xcore_row{WRITTEN}_column0"
    return ["v(we)", f"v(wl{WRITTEN})", "v(bl)", f"v(xarray.{far})", f"v({node}_q)", f"v({node}_qb)"]


def deck(far):
    words = " ".join(f"wl{WRITTEN}" if row == WRITTEN else "0" for row in range(ROWS))
    held = " ".join("vdd" for _ in range(ROWS))
    lines = " ".join(["bl", *("vdd" for _ in range(COLUMNS - 1)), "blb", *("vdd" for _ in range(COLUMNS - 1))])
    reads = " ".join(f"rbl{column}" for column in range(COLUMNS))
    states = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = int((row, column) == (WRITTEN, 0))
            node = f"xarray.xcore_row{row}_column{column}"
            states.append(f"v({node}_q)={{vdd * {value}}} v({node}_qb)={{vdd - vdd * {value}}}")
    return "\n".join([
        f"bitline: write_driver writes 0 into row {WRITTEN} of column 0 of the extracted array8x8",
        "* typed out by tests/cases/write_driver/bitline.py",
        f"* DIN is 0 throughout, row {WRITTEN} of column 0 holds Q = 1 and every other cell Q = 0; the read word-line",
        "* pins are high and PRE_N low, which holds every RBL at VDD",
        "",
        f"xarray {words} {held} {lines} {reads} 0 vdd 0 array8x8",
        "xdriver we 0 bl blb vdd 0 write_driver",
        "vvdd vdd 0 {vdd}",
        f"vwe we 0 {pulse(WE_ON, WE_OFF)}",
        f"vwl wl{WRITTEN} 0 {pulse(WL_ON, WL_OFF)}",
        "",
        ".param vdd=1.8",
        ".ic " + " ".join(states),
        "",
        "* KLU solves the extracted array several times faster than the default solver",
        ".options klu",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {END:g}",
        f"wrdata bitline.txt {' '.join(probes(far))}",
        ".endc",
        ".end",
        "",
    ])


def corners():
    with open(ROOT / "signoff" / "sram9t.limits.toml", "rb") as handle:
        return [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
                for corner in tomllib.load(handle)["corner"]]


def run(driver, at_once=2):
    far = far_node(ARRAY)
    names = probes(far)
    figures = {}
    waiting = corners()
    while waiting:
        batch, waiting = waiting[:at_once], waiting[at_once:]
        started = [(name, vdd, Run(OUT / driver / name, bench_deck(DECK, [ARRAY, DRIVERS[driver]], process, vdd,
                                                                     temp)))
                   for name, process, vdd, temp in batch]
        for name, vdd, job in started:
            job.finish()
            figures[name] = write_line(OUT / driver / name / "bitline.txt", vdd, *names)
    print(f"driver's {driver} netlist; line at the pin and at row {WRITTEN}, margin to the {TRIP * 1000:g} mV trip")
    print("corner  high_mv  far_mv  margin_mv  cross_ps  fall_ps  rise_ps")
    for name, found in figures.items():
        print(f"{name:6}  {found.high * 1000:7.1f}  {found.far_high * 1000:6.1f}  {(TRIP - found.high) * 1000:9.1f}  "
              f"{found.cross * 1e12:8.1f}  {found.fall * 1e12:7.1f}  {found.rise * 1e12:7.1f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/cases/write_driver/bitline.py")
    parser.add_argument("--run", action="store_true", help="run the deck at the five corners")
    parser.add_argument("--twin", action="store_true", help="run on the driver's twin, not its extraction")
    args = parser.parse_args(argv)
    if not ARRAY.is_file():
        raise SystemExit(f"{ARRAY} is missing; run signoff extract signoff/sram9t.toml array8x8 write_driver")
    DECK.write_text(deck(far_node(ARRAY)))
    if args.run:
        run("twin" if args.twin else "extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
