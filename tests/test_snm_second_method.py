import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lertile.measure import butterfly

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "snm"
VDD = 1.8
MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
# the cell at the table's sizes is symmetric, so its lobes are equal and only the skewed copy,
# with a pull-down on QB about three times as wide, shows a swapped lobe
SKEWS = {"table": None, "skewed": "w=1.5 l=0.15"}
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"undefined parameter|unable to open|warning from checkvalid|too (few|many) parameters")
# a guard against a hung simulator, and running out of it fails the test
HANG_MINUTES = 10


def cell(name, skew):
    text = (CASES / name).read_text()
    if skew:
        text, count = re.subn(r"(?m)^(xpd_qb .*) w=0\.55 l=0\.15$", rf"\1 {skew}", text)
        assert count == 1, f"{name}: no pd_qb line at the table's size to skew"
    return text


def hold_deck():
    """benches/hold.sp as signoff runs it: models, temperature and vdd before it, its title and .end dropped."""
    lines = (ROOT / "benches" / "hold.sp").read_text().split("\n")[1:]
    body = [line for line in lines if line.strip().lower() != ".end"]
    return "\n".join(["* hold bench at tt", MODELS, ".temp 27", f".param vdd={VDD}", ".include bitcell9t.spice",
                      *body, f".param vdd={VDD}", ".end"]) + "\n"


def start(folder, deck):
    log = open(folder / f"{deck}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, deck, process, log):
    code = process.wait(HANG_MINUTES * 60)
    log.close()
    text = (folder / f"{deck}.log").read_text(errors="replace")
    errors = [match.group(0) for match in ERRORS.finditer(text)]
    assert code == 0 and not errors, f"ngspice on {folder / deck} exited with {code}: {errors[:3]}"
    return text


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = os.environ.get("PDK_ROOT", "")
    models = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    assert models.is_file(), f"no sky130A models under PDK_ROOT {root!r}"
    started = {}
    for case, skew in SKEWS.items():
        folder = tmp_path_factory.mktemp(case)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "bitcell9t.spice").write_text(cell("bitcell9t.spice", skew))
        (folder / "bitcell9t_open.spice").write_text(cell("bitcell9t_open.spice", skew))
        (folder / "noise.sp").write_text((CASES / "noise.sp").read_text())
        (folder / "hold.sp").write_text(hold_deck())
        started[case] = folder, {deck: start(folder, deck) for deck in ("hold.sp", "noise.sp")}
    found = {}
    for case, (folder, decks) in started.items():
        texts = {deck: finish(folder, deck, *running) for deck, running in decks.items()}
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
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"snm_mv = {result.snm * 1000:.3f}"
