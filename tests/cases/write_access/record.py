"""Records the write trip of bitcell9t at fs against the channel length of both access devices.

Run from the project's root as .venv/bin/python tests/cases/write_access/record.py; it rewrites sweep_fs.txt
beside it. The fault write_access_cut takes its length from that file.
"""

import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from lertile.build import load_sizes  # noqa: E402
from lertile.cells.bitcell9t import bitcell9t  # noqa: E402
from lertile.measure import MeasureError, write_trip  # noqa: E402
from lertile.netlist import write  # noqa: E402
from lertile.simulate import Run, bench_deck  # noqa: E402

# the sweep starts at the cell's own access length and goes on through these
LENGTHS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0]
# one ngspice run a core, each on one thread
WORKERS = 4


def corner(name):
    with open(ROOT / "signoff" / "sram9t.limits.toml", "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return next(entry for entry in corners if entry["name"] == name)


def main():
    fs = corner("fs")
    sizes = load_sizes(ROOT / "cells" / "bitcell9t.toml")
    width, own = sizes["access"]["w"], sizes["access"]["l"]
    lengths = [own] + [length for length in LENGTHS if length > own + 1e-9]
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        runs = []
        for length in lengths:
            folder = Path(scratch, f"l{length:g}")
            folder.mkdir()
            block = bitcell9t(dict(sizes, access={"w": width, "l": length}))
            write(folder / "bitcell9t.spice", [block.twin], f"bitcell9t with {length:g} um access devices")
            deck = bench_deck(ROOT / "benches" / "write.sp", ["bitcell9t.spice"], fs["process"], fs["vdd"],
                              fs["temp"])
            runs.append((length, folder, deck))
        for first in range(0, len(runs), WORKERS):
            started = [(length, folder, Run(folder, deck)) for length, folder, deck in runs[first:first + WORKERS]]
            for length, folder, run in started:
                run.finish()
                try:
                    trip = f"{write_trip(folder / 'write.txt', fs['vdd']) * 1000:.1f}"
                except MeasureError as error:
                    trip = "none"
                    print(f"l = {length:g} um: {error}", file=sys.stderr)
                rows.append(f"{length:<10g}{width / length:<10.4f}{trip}")
    header = [f"# written by tests/cases/write_access/record.py from cells/bitcell9t.toml and benches/write.sp",
              f"# write trip of the schematic at {fs['name']}, {fs['vdd']:g} V, {fs['temp']:g} C, "
              f"access devices {width:g} um wide",
              "# length_um w_over_l trip_mv"]
    (Path(__file__).parent / "sweep_fs.txt").write_text("\n".join(header + rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    main()
