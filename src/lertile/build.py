"""Build every layout, twin and LEF from source into build/."""

import argparse
import os
import sys
import tomllib

from .cells.array8x8 import array8x8
from .cells.bitcell9t import bitcell9t
from .cells.bitcell_tap import bitcell_tap
from .cells.core import core2x2, core8x8
from .cells.precharge import precharge
from .cells.rwl_driver import rwl_driver
from .cells.senseamp import senseamp
from .cells.sram8x8 import sram8x8
from .cells.wl_driver import wl_column, wl_driver
from .cells.write_driver import write_driver, write_row
from .netlist import write
from .primitives.samples import samples
from .tech import GRID
from .views.lef import write_lef, write_site

ROW_SITE = "bitcell9t_site"


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SystemExit(f"cannot read {what} {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"{what} {path} is not valid TOML: {error}")


def load_sizes(path):
    return read_toml(path, "the sizes file")


def blocks(root="."):
    cell = bitcell9t(load_sizes(os.path.join(root, "cells", "bitcell9t.toml")))
    tap = bitcell_tap(cell)
    amplifier = senseamp(load_sizes(os.path.join(root, "cells", "senseamp.toml")))
    read_column = load_sizes(os.path.join(root, "cells", "array8x8.toml"))
    core = core8x8(cell, tap)
    driver = rwl_driver(read_column, cell)
    charge = precharge(read_column, cell)
    macro = load_sizes(os.path.join(root, "cells", "sram8x8.toml"))
    line_driver = wl_driver(macro, cell)
    writer = write_driver(macro, cell)
    array = array8x8(core, driver, charge)
    memory = sram8x8(array, write_row(array, writer), wl_column(array, line_driver), amplifier, line_driver, writer)
    return [cell, tap, core2x2(cell, tap), core, driver, line_driver, charge, writer, array, amplifier, memory,
            *samples()]


def build(out, root="."):
    for folder in ("gds", "spice", "lef"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    built = blocks(root)
    row_height = None
    for block in built:
        gds = os.path.join(out, "gds", f"{block.name}.gds")
        block.write_gds(gds)
        write(os.path.join(out, "spice", f"{block.name}.spice"), [block.twin],
              f"{block.name}, written by lertile.build from the generator's parameters")
        site = None
        if block.row:
            site = ROW_SITE
            if row_height is not None and abs(block.height - row_height) > 1e-6:
                raise SystemExit(f"{block.name} is {block.height} um high, the row is {row_height} um")
            row_height = block.height
        write_lef(block, gds, os.path.join(out, "lef", f"{block.name}.lef"), site)
        print(f"built {block.name}: {block.width:.3f} x {block.height:.3f} um")
    if row_height is not None:
        write_site(os.path.join(out, "lef", f"{ROW_SITE}.lef"), ROW_SITE, GRID, row_height)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lertile.build")
    parser.add_argument("target", choices=["build"])
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
