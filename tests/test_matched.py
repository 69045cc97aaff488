import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lertile.block import new_block
from lertile.build import load_sizes
from lertile.cells.senseamp import senseamp
from lertile.checks.gds import read_cell
from lertile.checks.matched import GRID, MAX_GAP, MatchedError, _nets, centroid_faults, check, main
from lertile.primitives.guard_ring import guard_ring
from lertile.primitives.samples import (sample_common_centroid_pair, sample_current_mirror, sample_guard_ring,
                                       sample_interdigitated_pair)
from lertile.tech import DBU, LAYERS

ROOT = Path(__file__).resolve().parent.parent
# each planted case, the sample it breaks and what the check must say of it
FAULTS = {
    "guard_ring_gap": ("sample_guard_ring", ["the p+ ring's tap is not closed", "the n+ ring's tap is not closed"]),
    "guard_ring_side_uncontacted": ("sample_guard_ring", ["the p+ ring runs", "the n+ ring runs"]),
    "dummy_left_removed": ("sample_interdigitated_pair", ["no dummy finger at its left end"]),
    "dummy_right_removed": ("sample_interdigitated_pair", ["no dummy finger at its right end"]),
    "centroid_column_swapped": ("sample_common_centroid_pair", ["the centroids of A at"]),
}


def ring_gds(tmp_path, edit=None):
    """A lone p+ ring written to GDS, after edit has changed its drawing."""
    block = new_block("ring", ["VSS"])
    facts = {"rings": [guard_ring(block.canvas, "p", 0, 0, 3.0, 2.0)]}
    if edit:
        edit(block)
    path = tmp_path / "ring.gds"
    layout = db.Layout()
    layout.dbu = DBU
    layout.create_cell("ring").copy_tree(block.cell)
    layout.write(str(path))
    return str(path), facts


def bottom_contacts(block):
    shapes = block.cell.shapes(block.canvas.layer("licon"))
    found = [shape for shape in shapes.each() if shape.box.center().y < 0]
    return sorted(found, key=lambda shape: shape.box.center().x)


def gap_of(moved):
    """Drop the third contact of the bottom side and move the fourth by moved um."""
    def edit(block):
        contacts = bottom_contacts(block)
        contacts[2].delete()
        contacts[3].transform(db.Trans(round(moved / DBU), 0))
    return edit


def test_built_matched_blocks_pass(built):
    for block in (sample_guard_ring(), sample_interdigitated_pair(), sample_common_centroid_pair(),
                  sample_current_mirror()):
        assert check(built("gds", f"{block.name}.gds"), block.name, block.facts) == []
    assert main(["--root", str(ROOT), "--build", str(ROOT / "build")]) == 0


def test_whole_ring_passes(tmp_path):
    gds, facts = ring_gds(tmp_path)
    assert check(gds, "ring", facts) == []


def test_gap_at_and_just_past_the_limit(tmp_path):
    gds, facts = ring_gds(tmp_path, gap_of(0.0))
    assert check(gds, "ring", facts) == [], f"one missing contact leaves {MAX_GAP:.3f} um, the limit"
    gds, facts = ring_gds(tmp_path, gap_of(0.005))
    faults = check(gds, "ring", facts)
    assert len(faults) == 1 and f"runs {MAX_GAP + 0.005:.3f} um without a contact" in faults[0]


def test_larger_gap_is_named_in_both_orders(tmp_path):
    def two_gaps(first, second):
        def edit(block):
            contacts = bottom_contacts(block)
            for index in first:
                contacts[index].delete()
            for index in second:
                contacts[index].delete()
        return edit
    # two contacts out near the left end and one near the right, then the other way round
    for removed, start in (([1, 2], [6]), ([6, 7], [1])):
        gds, facts = ring_gds(tmp_path, two_gaps(removed, start))
        faults = check(gds, "ring", facts)
        assert len(faults) == 1 and f"runs {3 * 0.34:.3f} um" in faults[0]


def test_open_ring_fails(tmp_path):
    def cut(block):
        tap = block.canvas.region("tap") - db.Region(db.Box(round(2.9 / DBU), round(0.8 / DBU), round(3.6 / DBU),
                                                            round(1.1 / DBU)))
        block.cell.shapes(block.canvas.layer("tap")).clear()
        block.cell.shapes(block.canvas.layer("tap")).insert(tap)
    gds, facts = ring_gds(tmp_path, cut)
    assert any("is not closed" in fault for fault in check(gds, "ring", facts))


def test_contact_without_li_fails(tmp_path):
    def bare(block):
        block.cell.shapes(block.canvas.layer("li")).clear()
    gds, facts = ring_gds(tmp_path, bare)
    faults = check(gds, "ring", facts)
    assert any("contacts without li" in fault for fault in faults)
    assert any("has no contact" in fault for fault in faults)


def test_missing_garbled_or_ringless_input_fails(tmp_path):
    gds, facts = ring_gds(tmp_path)
    with pytest.raises(MatchedError, match="no such GDS"):
        check(str(tmp_path / "absent.gds"), "ring", facts)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file at all")
    with pytest.raises(MatchedError, match="unreadable GDS"):
        check(str(garbled), "ring", facts)
    with pytest.raises(MatchedError, match="no cell other"):
        check(gds, "other", facts)
    with pytest.raises(MatchedError, match="name no guard ring"):
        check(gds, "ring", {})


def test_row_without_fingers_fails(built):
    block = sample_interdigitated_pair()
    left, bottom, _, top = block.facts["rows"][0]["box"]
    facts = dict(block.facts, rows=[{"box": (left - 0.3, bottom, left - 0.1, top)}])
    faults = check(built("gds", f"{block.name}.gds"), block.name, facts)
    assert len(faults) == 1 and "holds 0 gates, fewer than two dummies and a finger" in faults[0]


def test_row_outside_its_ring_fails(built):
    block = sample_interdigitated_pair()
    left, bottom, right, top = block.facts["rows"][0]["box"]
    inner = block.facts["rings"][0]["inner"]
    for box in ((left, bottom, inner[2] + 0.005, top), (inner[0] - 0.005, bottom, right, top)):
        faults = check(built("gds", f"{block.name}.gds"), block.name, dict(block.facts, rows=[{"box": box}]))
        assert len(faults) == 1 and "lies outside its ring's inner box" in faults[0]


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_case_fails_the_check(tmp_path, fault):
    sample, said = FAULTS[fault]
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert "deliberate test bug" in patch.read_text().split("\n")[0]
    shutil.copytree(ROOT / "src", tmp_path / "src")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    script = ("import sys\n"
              "from lertile.checks.matched import check\n"
              f"from lertile.primitives.samples import {sample}\n"
              f"block = {sample}()\n"
              "block.write_gds('block.gds')\n"
              "faults = check('block.gds', block.name, block.facts)\n"
              "print('\\n'.join(faults))\n"
              "sys.exit(1 if faults else 0)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                          env={"PYTHONPATH": str(tmp_path / "src"), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 1, done.stdout + done.stderr
    for words in said:
        assert f"{sample}: " in done.stdout and words in done.stdout, done.stdout


def centroid_gds(tmp_path, moved):
    """A strip with A gates at 1 and 7 um and B gates at 3 and 5 um, the second B gate moved by moved nm,
    each device's gates joined by a labelled poly bar."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("pair")

    def put(name, *box):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(*box))

    put("diff", 0, 0, 10000, 1000)
    for device, xs, bar in (("GA", [1000, 7000], (1200, 1400)), ("GB", [3000, 5000 + moved], (-400, -200))):
        for x in xs:
            put("poly", x, min(bar[0], -100), x + 150, max(bar[1], 1100))
        put("poly", xs[0], bar[0], xs[-1] + 150, bar[1])
        put("licon", xs[0], bar[0] + 15, xs[0] + 170, bar[0] + 185)
        put("li", xs[0] - 80, bar[0] + 15, xs[0] + 250, bar[0] + 185)
        cell.shapes(layout.layer(*LAYERS["li_label"])).insert(db.Text(device, db.Trans(xs[0] + 85, bar[0] + 100)))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    return read_cell(str(path), "pair", MatchedError)


@pytest.mark.parametrize("moved, apart", [(0, False), (2 * GRID, False), (2 * GRID + 2, True), (-2 * GRID - 2, True)])
def test_centroids_within_the_grid_and_just_past_it(tmp_path, moved, apart):
    layout, cell = centroid_gds(tmp_path, moved)
    faults = centroid_faults(layout, cell, [{"box": (0, 0, 10.0, 1.0)}], {"A": "GA", "B": "GB"}, _nets(layout, cell))
    assert bool(faults) == apart, faults


def test_centroid_without_a_device_fails(tmp_path):
    layout, cell = centroid_gds(tmp_path, 0)
    faults = centroid_faults(layout, cell, [{"box": (0, 0, 10.0, 1.0)}], {"A": "GA", "B": "GC"}, _nets(layout, cell))
    assert faults == ["no gate of B is on the net GC"]


def test_each_row_is_judged_against_the_ring_it_names(built):
    block = sample_guard_ring()
    gds = built("gds", f"{block.name}.gds")
    nfet_ring, pfet_ring = block.facts["rings"]
    row = {"box": nfet_ring["inner"]}
    faults = check(gds, block.name, dict(block.facts, rows=[dict(row, ring=0)]))
    assert len(faults) == 1 and "holds 1 gates" in faults[0]
    faults = check(gds, block.name, dict(block.facts, rows=[dict(row, ring=1)]))
    assert faults == [f"{block.name}: the row at {nfet_ring['inner']} lies outside its ring's inner box "
                      f"{pfet_ring['inner']}"]


@pytest.mark.parametrize("index", [2, -1, "1", True])
def test_a_row_must_name_a_ring_of_the_facts(built, index):
    block = sample_guard_ring()
    facts = dict(block.facts, rows=[{"box": block.facts["rings"][0]["inner"], "ring": index}])
    with pytest.raises(MatchedError, match="names ring"):
        check(built("gds", f"{block.name}.gds"), block.name, facts)


def test_a_centroid_spans_only_the_rows_of_its_part(built):
    block = senseamp(load_sizes(ROOT / "cells" / "senseamp.toml"))
    gds = built("gds", f"{block.name}.gds")
    assert check(gds, block.name, block.facts) == []
    # over every row the hold gates on HP and HN join in, and they are interdigitated, not on one centroid
    whole = dict(block.facts, centroid={"A": "HP", "B": "HN"}, parts={})
    assert any("the centroids of A at" in fault for fault in check(gds, block.name, whole))
    wrong = dict(block.facts, parts={"input": {"centroid": {"A": "HP", "B": "X"}}})
    assert check(gds, block.name, wrong) == [f"{block.name}: the input part: no gate of B is on the net X"]
    with pytest.raises(MatchedError, match="the absent part names a centroid and has no row"):
        check(gds, block.name, dict(block.facts, parts={"absent": {"centroid": {"A": "HP", "B": "HN"}}}))
