import os

import pytest

from lertile.build import load_sizes
from lertile.cells.array8x8 import array8x8
from lertile.cells.bitcell9t import bitcell9t
from lertile.cells.bitcell_tap import bitcell_tap
from lertile.cells.core import core8x8
from lertile.cells.precharge import precharge
from lertile.cells.rwl_driver import rwl_driver

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def built():
    """Path of a built file; a missing one fails the test, since make test follows the build."""
    def path(*parts):
        full = os.path.join(ROOT, "build", *parts)
        if not os.path.isfile(full):
            pytest.fail(f"{full} is not built; run make build first")
        return full
    return path


@pytest.fixture(scope="session")
def cell():
    return bitcell9t(load_sizes(os.path.join(ROOT, "cells", "bitcell9t.toml")))


@pytest.fixture(scope="session")
def array(cell):
    read_column = load_sizes(os.path.join(ROOT, "cells", "array8x8.toml"))
    return array8x8(core8x8(cell, bitcell_tap(cell)), rwl_driver(read_column, cell), precharge(read_column, cell))
