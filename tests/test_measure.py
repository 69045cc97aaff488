import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lertile.measure import MeasureError, butterfly

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
VDD = 1.8
# the synthetic inverters fall from VDD to their floor over this input width
WIDTH = 0.002
GAIN = VDD / WIDTH
# a leaking pull-down leaves its output a little above 0, as the kit's models do at ss
FLOOR = 1e-7


def inverter(x, knee):
    return np.clip(VDD - (x - knee) * GAIN, FLOOR, VDD)


def lobes(knee_q, knee_qb):
    """Exact lobes of two such inverters; knee_q is where QB starts to fall as Q rises, knee_qb the converse."""
    assert knee_q + knee_qb + WIDTH <= VDD
    q_low = (VDD - knee_qb - WIDTH + GAIN * knee_q) / (1 + GAIN)
    q_high = (VDD - knee_q - WIDTH + GAIN * knee_qb) / (1 + GAIN)
    return q_low, q_high


def write_sweep(path, scale, q, qb):
    rows = [" v-sweep           v(q)              v(qb)"]
    rows += ["  ".join(f"{value: .10e}" for value in row) for row in zip(scale, q, qb)]
    path.write_text("\n".join(rows) + "\n")


def write_butterfly(folder, knee_q, knee_qb):
    # samples at both knees make the measure's linear interpolation exact
    # rounding to the nanovolt keeps a knee and a near neighbour from printing as one value
    corners = [knee_q, knee_q + WIDTH, knee_qb, knee_qb + WIDTH]
    rising = np.unique(np.round(np.concatenate([np.linspace(0, VDD, 1801), corners]), 9))
    falling = rising[::-1]
    write_sweep(folder / "forced_q.txt", rising, rising, inverter(rising, knee_q))
    write_sweep(folder / "forced_qb.txt", falling, inverter(falling, knee_qb), falling)
    return folder / "forced_q.txt", folder / "forced_qb.txt"


@pytest.mark.parametrize("target", [0.401, 0.399])
def test_margin_either_side_of_limit(tmp_path, target):
    knee_qb = 0.8
    knee_q = (target * (1 + GAIN) - (VDD - knee_qb - WIDTH)) / GAIN
    assert lobes(knee_q, knee_qb)[0] == pytest.approx(target, abs=1e-12)
    result = butterfly(*write_butterfly(tmp_path, knee_q, knee_qb), VDD)
    assert result.snm == pytest.approx(target, abs=1e-6)
    assert (result.snm * 1000 >= 400) == (target > 0.4)


@pytest.mark.parametrize("knee_q, knee_qb", [(0.5, 0.7), (0.7, 0.5)])
def test_unequal_lobes(tmp_path, knee_q, knee_qb):
    q_low, q_high = lobes(knee_q, knee_qb)
    result = butterfly(*write_butterfly(tmp_path, knee_q, knee_qb), VDD)
    assert result.q_low == pytest.approx(q_low, abs=1e-6)
    assert result.q_high == pytest.approx(q_high, abs=1e-6)
    assert abs(q_low - q_high) > 0.15
    assert result.snm == min(result.q_low, result.q_high)


def test_written_pair():
    # knees at 0.6 V and 0.7 V, 0.1 V wide, sampled every 50 mV
    gain = VDD / 0.1
    result = butterfly(CASES / "forced_q.txt", CASES / "forced_qb.txt", VDD)
    assert result.q_low == pytest.approx((VDD - 0.7 - 0.1 + gain * 0.6) / (1 + gain), abs=1e-9)
    assert result.q_high == pytest.approx((VDD - 0.6 - 0.1 + gain * 0.7) / (1 + gain), abs=1e-9)


@pytest.mark.parametrize("name, says", [
    ("absent_forced_q.txt", "cannot be read"),
    ("empty.txt", "is empty"),
    ("truncated_forced_q.txt", "cut short"),
    ("half_forced_q.txt", "not 0 to 1.8 V"),
    ("garbled_forced_q.txt", "not a number"),
    ("renamed_forced_q.txt", "names no v(q)"),
    ("metastable_forced_q.txt", "metastable point"),
    ("forced_qb.txt", "does not force v(q)"),
])
def test_bad_sweep_fails_naming_file(name, says):
    with pytest.raises(MeasureError) as caught:
        butterfly(CASES / name, CASES / "forced_qb.txt", VDD)
    assert name in str(caught.value)
    assert says in str(caught.value)


def test_bad_second_sweep_fails_naming_file():
    for name in ("absent_forced_qb.txt", "garbled_forced_q.txt"):
        with pytest.raises(MeasureError, match=name):
            butterfly(CASES / "forced_q.txt", CASES / name, VDD)


@pytest.mark.parametrize("vdd", [1.98, 1.62])
def test_wrong_supply_fails(vdd):
    with pytest.raises(MeasureError, match=f"not 0 to {vdd:g} V"):
        butterfly(CASES / "forced_q.txt", CASES / "forced_qb.txt", vdd)


def test_stuck_inverter_has_no_margin(tmp_path):
    rising = np.linspace(0, VDD, 1801)
    falling = rising[::-1]
    write_sweep(tmp_path / "forced_q.txt", rising, rising, np.full_like(rising, VDD))
    write_sweep(tmp_path / "forced_qb.txt", falling, inverter(falling, 0.7), falling)
    result = butterfly(tmp_path / "forced_q.txt", tmp_path / "forced_qb.txt", VDD)
    assert result.q_high == 0
    assert result.snm == 0


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_script_prints_margin(tmp_path):
    write_butterfly(tmp_path, 0.5, 0.7)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == f"snm_mv = {lobes(0.5, 0.7)[0] * 1000:.3f}"


def test_post_script_fails_without_sweeps(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "forced_q.txt" in done.stderr
    assert "snm_mv" not in done.stdout
