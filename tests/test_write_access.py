import re
from pathlib import Path

import pytest

from lertile.build import load_sizes

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "tests" / "cases" / "write_access" / "sweep_fs.txt"
PATCH = ROOT / "tests" / "faults" / "write_access_cut.patch"
LIMIT = 0.25


def recorded():
    text = SWEEP.read_text()
    width = float(re.search(r"access devices (\S+) um wide", text).group(1))
    rows = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("#")]
    return width, [(float(length), float(trip) / 1000) for length, _, trip in rows]


def ratio_at_limit(width, rows):
    """W/L of the access devices where the trip first falls through the limit as the channel lengthens."""
    for (short, fast), (long, slow) in zip(rows, rows[1:]):
        if fast >= LIMIT > slow:
            length = short + (long - short) * (fast - LIMIT) / (fast - slow)
            return width / length
    raise AssertionError(f"{SWEEP}: the trip never falls through {LIMIT * 1000:g} mV")


def patched_access():
    text = PATCH.read_text()
    found = re.findall(r"(?m)^\+l = (\S+)$", text)
    assert len(found) == 1, f"{PATCH}: expected one new access length, found {found}"
    return float(found[0])


def test_sweep_is_of_the_present_access_width():
    sizes = load_sizes(ROOT / "cells" / "bitcell9t.toml")
    width, rows = recorded()
    assert width == sizes["access"]["w"]
    assert rows[0][0] == sizes["access"]["l"]


def test_cut_is_at_most_half_the_ratio_at_the_limit():
    width, rows = recorded()
    limit_ratio = ratio_at_limit(width, rows)
    assert width / patched_access() <= 0.5 * limit_ratio


def test_limit_ratio_interpolates_between_rows():
    rows = [(0.1, 0.4), (0.2, 0.3), (0.3, 0.2), (0.4, 0.1)]
    assert ratio_at_limit(1.0, rows) == pytest.approx(1 / 0.25)
    with pytest.raises(AssertionError, match="never falls"):
        ratio_at_limit(1.0, [(0.1, 0.4), (0.2, 0.3)])


def test_patch_says_it_is_a_test_bug():
    first = PATCH.read_text().split("\n")[0].lower()
    assert "deliberate test bug" in first
