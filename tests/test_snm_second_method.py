import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lertile.measure import butterfly
from lertile.simulate import Run, bench_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"
VDD = 1.8
# the cell at the table's sizes is symmetric, so its lobes are equal and only the skewed copy,
# with a pull-down on QB about three times as wide, shows a swapped lobe
SKEWS = {"table": None, "skewed": "w=1.5 l=0.15"}


def cell(name, skew):
    text = (CASES / name).read_text()
    if skew:
        text, count = re.subn(r"(?m)^(xpd_qb .*) w=0\.55 l=0\.15$", rf"\1 {skew}", text)
        assert count == 1, f"{name}: no pd_qb line at the table's size to skew"
    return text


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    started = {}
    for case, skew in SKEWS.items():
        folder = tmp_path_factory.mktemp(case)
        for name in ("bitcell9t.spice", "bitcell9t_open.spice"):
            (folder / name).write_text(cell(name, skew))
        hold = bench_deck(ROOT / "benches" / "hold.sp", ["bitcell9t.spice"])
        noise = (CASES / "noise.sp").read_text()
        started[case] = folder, {"hold.sp": Run(folder, hold, "hold.sp"), "noise.sp": Run(folder, noise, "noise.sp")}
    found = {}
    for case, (folder, decks) in started.items():
        texts = {deck: run.finish() for deck, run in decks.items()}
        bounds = {f"{word}_{lobe}": float(value) for word, lobe, value in
                  re.findall(r"(?m)^(kept|lost)_(low|high) = (\S+)$", texts["noise.sp"])}
        assert len(bounds) == 4, f"{folder}/noise.sp.log: the search printed {sorted(bounds)}"
        noise = {}
        for lobe in ("low", "high"):
            kept, lost = bounds[f"kept_{lobe}"], bounds[f"lost_{lobe}"]
            assert 0 < kept < lost < kept + 1e-5, f"{case}: the {lobe} lobe's search ended at {kept} to {lost} V"
            noise[lobe] = (kept + lost) / 2
        found[case] = folder, noise, butterfly(folder / "forced_q.txt", folder / "forced_qb.txt", VDD)
    return found


def agree(first, second):
    return abs(first - second) <= max(0.05 * second, 0.015)


def test_open_cell_has_the_same_devices():
    closed = cell("bitcell9t.spice", None).split("\n")
    opened = cell("bitcell9t_open.spice", None).replace(" GQB ", " Q ").replace(" GQ ", " QB ").split("\n")
    devices = [line for line in closed if line.startswith("x")]
    assert len(devices) == 9
    assert devices == [line for line in opened if line.startswith("x")]


@pytest.mark.parametrize("case", SKEWS)
def test_butterfly_agrees_with_noise_sources(runs, case):
    _, noise, result = runs[case]
    assert agree(result.q_low, noise["low"]), f"{case}: butterfly {result.q_low} V, noise sources {noise['low']} V"
    assert agree(result.q_high, noise["high"]), f"{case}: butterfly {result.q_high} V, noise sources {noise['high']} V"
    assert result.snm == min(result.q_low, result.q_high)


def test_skewed_lobes_tell_a_swap(runs):
    _, noise, result = runs["skewed"]
    assert not agree(noise["low"], noise["high"])
    assert not agree(result.q_low, noise["high"])


def test_post_script_reads_bench_output(runs):
    folder, _, result = runs["table"]
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"snm_mv = {result.snm * 1000:.3f}"
