import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lertile.measure import (DISTURB_LIFT, LINE_LOW, LOBE_FLOOR, SEPARATED_START, MeasureError, butterfly, crossing,
                             disturb, leakage, read_delay, write_delay, write_line, write_margin, write_trip)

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


def run_post(folder, figure="snm"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), figure], cwd=ROOT, env=environment,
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


def test_post_script_refuses_an_unknown_figure(tmp_path):
    done = run_post(tmp_path, "gain")
    assert done.returncode != 0
    assert "usage" in done.stderr


# write margin: the cell is biased to write Q = 0, and the figure is the single lobe around that state

def write_curves(folder, knee_q, stuck_q=None, knee_qb=None):
    """A butterfly whose Q stays at FLOOR whatever QB is forced to, as a strongly written node does,
    or whose Q is a second inverter with its knee at knee_qb."""
    rising = np.unique(np.round(np.concatenate([np.linspace(0, VDD, 1801), [knee_q, knee_q + WIDTH]]), 9))
    falling = rising[::-1]
    write_sweep(folder / "forced_q.txt", rising, rising, inverter(rising, knee_q))
    read_q = np.full_like(falling, FLOOR) if knee_qb is None else inverter(falling, knee_qb)
    write_sweep(folder / "forced_qb.txt", falling, read_q, falling)
    return folder / "forced_q.txt", folder / "forced_qb.txt"


def test_written_lobe_is_the_figure(tmp_path):
    # the square from (FLOOR, 0) grows until its corner meets the inverter onto QB
    knee = 0.8
    side = (VDD + GAIN * knee - (1 + GAIN) * FLOOR) / (1 + GAIN)
    assert write_margin(*write_curves(tmp_path, knee), VDD) == pytest.approx(side, abs=1e-6)


@pytest.mark.parametrize("old_lobe", [LOBE_FLOOR * 1.1, LOBE_FLOOR * 0.9])
def test_old_state_lobe_just_either_side_of_the_floor(tmp_path, old_lobe):
    knee_q = 1.5
    knee_qb = (old_lobe * (1 + GAIN) - (VDD - knee_q - WIDTH)) / GAIN
    q_low, q_high = lobes(knee_q, knee_qb)
    assert q_high == pytest.approx(old_lobe, abs=1e-12)
    figure = write_margin(*write_curves(tmp_path, knee_q, knee_qb=knee_qb), VDD)
    if old_lobe > LOBE_FLOOR:
        assert figure == pytest.approx(-old_lobe, abs=1e-6)
    else:
        assert figure == pytest.approx(q_low, abs=1e-6)


def test_cell_that_keeps_its_state_is_negative(tmp_path):
    q_low, q_high = lobes(0.5, 0.7)
    assert write_margin(*write_butterfly(tmp_path, 0.5, 0.7), VDD) == pytest.approx(-q_high, abs=1e-6)


def test_write_margin_fails_on_a_missing_sweep(tmp_path):
    write_curves(tmp_path, 0.8)
    (tmp_path / "forced_qb.txt").unlink()
    with pytest.raises(MeasureError, match="forced_qb.txt"):
        write_margin(tmp_path / "forced_q.txt", tmp_path / "forced_qb.txt", VDD)


# disturb: the word line lifts each low node to its floor, and each inverter switches where its output meets its input

def switching(knee):
    return (VDD + GAIN * knee) / (1 + GAIN)


def disturb_sweeps(folder, knee_q=0.7, knee_qb=0.7, lift_q=0.3, lift_qb=0.3):
    """Both sweeps rising; knee_q is where QB starts to fall as Q rises, and lift_q the floor of Q as QB rises."""
    # samples at the knees and the switching points make the measure's linear interpolation exact
    rising = np.unique(np.round(np.concatenate([np.linspace(0, VDD, 1801),
                                                [knee_q, knee_qb, switching(knee_q), switching(knee_qb)]]), 9))
    write_sweep(folder / "forced_q.txt", rising, rising, np.clip(VDD - (rising - knee_q) * GAIN, lift_qb, VDD))
    write_sweep(folder / "forced_qb.txt", rising, np.clip(VDD - (rising - knee_qb) * GAIN, lift_q, VDD), rising)
    return folder / "forced_q.txt", folder / "forced_qb.txt"


@pytest.mark.parametrize("knee_q, knee_qb", [(0.6, 0.8), (0.8, 0.6)])
def test_disturb_margin_is_the_lesser_state_in_both_orders(tmp_path, knee_q, knee_qb):
    found = disturb(*disturb_sweeps(tmp_path, knee_q, knee_qb), VDD)
    assert found.qb_threshold == pytest.approx(switching(knee_q), abs=1e-6)
    assert found.q_threshold == pytest.approx(switching(knee_qb), abs=1e-6)
    assert found.margin == pytest.approx(switching(0.6) - 0.3, abs=1e-6)


@pytest.mark.parametrize("lift_q, lift_qb", [(0.25, 0.35), (0.35, 0.25)])
def test_disturb_margin_takes_the_higher_low_node_in_both_orders(tmp_path, lift_q, lift_qb):
    found = disturb(*disturb_sweeps(tmp_path, lift_q=lift_q, lift_qb=lift_qb), VDD)
    assert (found.q_low, found.qb_low) == (pytest.approx(lift_q), pytest.approx(lift_qb))
    assert found.margin == pytest.approx(switching(0.7) - 0.35, abs=1e-6)


@pytest.mark.parametrize("side", [1, -1])
def test_disturb_low_node_just_either_side_of_the_lift(tmp_path, side):
    sweeps = disturb_sweeps(tmp_path, lift_q=DISTURB_LIFT * VDD + side * 1e-4)
    if side > 0:
        assert disturb(*sweeps, VDD).q_low == pytest.approx(DISTURB_LIFT * VDD + 1e-4)
    else:
        with pytest.raises(MeasureError, match="forced_qb.txt: v\\(q\\) sits at .* the word line was not high"):
            disturb(*sweeps, VDD)


def test_disturb_fails_on_a_stuck_inverter_and_bad_files(tmp_path):
    forced_q, forced_qb = disturb_sweeps(tmp_path)
    rising = np.linspace(0, VDD, 1801)
    write_sweep(forced_q, rising, rising, np.full_like(rising, VDD))
    with pytest.raises(MeasureError, match="v\\(qb\\) never falls through the forced node"):
        disturb(forced_q, forced_qb, VDD)
    disturb_sweeps(tmp_path)
    forced_qb.write_text(forced_qb.read_text()[:-30])
    with pytest.raises(MeasureError, match="cut short"):
        disturb(forced_q, forced_qb, VDD)
    forced_qb.unlink()
    with pytest.raises(MeasureError, match="forced_qb.txt: cannot be read"):
        disturb(forced_q, forced_qb, VDD)
    disturb_sweeps(tmp_path)
    lines = forced_q.read_text().split("\n")
    lines[900] = lines[900].replace(lines[900].split()[1], "x1.2", 1)
    forced_q.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="forced_q.txt.*not a number"):
        disturb(forced_q, forced_qb, VDD)
    with pytest.raises(MeasureError, match="not 0 to 1.98 V"):
        disturb(*disturb_sweeps(tmp_path), 1.98)
    with pytest.raises(MeasureError, match="VDD of 0 V"):
        disturb(*disturb_sweeps(tmp_path), 0)


def test_post_script_prints_the_disturb_figures(tmp_path):
    disturb_sweeps(tmp_path, lift_q=0.25, lift_qb=0.35)
    done = run_post(tmp_path, "disturb")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().split("\n") == [f"margin_mv = {(switching(0.7) - 0.35) * 1000:.3f}",
                                               "q_low_mv = 250.000", "qb_low_mv = 350.000"]
    (tmp_path / "forced_q.txt").unlink()
    done = run_post(tmp_path, "disturb")
    assert done.returncode != 0 and "forced_q.txt" in done.stderr and "margin_mv" not in done.stdout


# write trip: BL falls from VDD to -0.4 V in 1 mV steps and Q - QB falls linearly through 0 V at the trip

def write_bl_sweep(path, trip, start=1.5, slope=20.0, bottom=-0.4, rows=None):
    bl = np.round(np.linspace(VDD, bottom, int(round((VDD - bottom) * 1000)) + 1), 9)
    difference = np.clip(slope * (bl - trip), -VDD, start)
    q = np.where(difference > 0, 0.2 + difference, 0.2)
    qb = q - difference
    lines = [" v-sweep           v(bl)             v(q)              v(qb)"]
    lines += ["  ".join(f"{value: .10e}" for value in row) for row in zip(bl, bl, q, qb)][:rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("trip", [0.2505, 0.2495])
def test_trip_either_side_of_limit(tmp_path, trip):
    found = write_trip(write_bl_sweep(tmp_path / "write.txt", trip), VDD)
    assert found == pytest.approx(trip, abs=1e-9)
    assert (found * 1000 >= 250) == (trip > 0.25)


def test_trip_below_zero_is_a_figure(tmp_path):
    assert write_trip(write_bl_sweep(tmp_path / "write.txt", -0.3), VDD) == pytest.approx(-0.3, abs=1e-9)


def test_unwritten_cell_fails_naming_the_lowest_bit_line(tmp_path):
    with pytest.raises(MeasureError, match=r"never falls through 0 V while v\(bl\) falls to -0\.4 V"):
        write_trip(write_bl_sweep(tmp_path / "write.txt", -0.45), VDD)


def test_only_the_first_falling_crossing_counts(tmp_path):
    path = write_bl_sweep(tmp_path / "write.txt", 0.6)
    lines = path.read_text().split("\n")
    # Q - QB climbs back above 0 V for a stretch below the first crossing and falls again at 0.3 V
    for number in range(1 + 1300, 1 + 1500):
        words = lines[number].split()
        bl = float(words[0])
        lines[number] = "  ".join(f"{value: .10e}" for value in (bl, bl, 0.2 + 0.01, 0.2))
    path.write_text("\n".join(lines))
    assert write_trip(path, VDD) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("start, says", [(0.85, "under 0.5 VDD"), (-1.5, "wrong sign")])
def test_trip_start_must_hold_q_high(tmp_path, start, says):
    path = write_bl_sweep(tmp_path / "write.txt", 0.5, start=start if start > 0 else 1.5)
    if start < 0:
        # the cell started holding Q = 0: swap the storage nodes
        lines = path.read_text().split("\n")
        swapped = [lines[0]]
        for line in lines[1:]:
            words = line.split()
            swapped.append("  ".join([*words[:2], words[3], words[2]]) if words else line)
        path.write_text("\n".join(swapped))
    with pytest.raises(MeasureError, match=says):
        write_trip(path, VDD)


def test_rising_bit_line_fails(tmp_path):
    path = write_bl_sweep(tmp_path / "write.txt", 0.5)
    lines = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    with pytest.raises(MeasureError, match="starts at -0.4 V"):
        write_trip(path, VDD)


@pytest.mark.parametrize("vdd", [1.98, 1.62])
def test_trip_at_the_wrong_supply_fails(tmp_path, vdd):
    with pytest.raises(MeasureError, match="not at VDD"):
        write_trip(write_bl_sweep(tmp_path / "write.txt", 0.5), vdd)


def test_bad_write_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        write_trip(tmp_path / "write.txt", VDD)
    write_bl_sweep(tmp_path / "write.txt", 0.5)
    text = (tmp_path / "write.txt").read_text()
    (tmp_path / "write.txt").write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError, match="cut short"):
        write_trip(tmp_path / "write.txt", VDD)
    (tmp_path / "write.txt").write_text(text.replace("v(bl)", "v(blx)"))
    with pytest.raises(MeasureError, match=r"names no v\(bl\)"):
        write_trip(tmp_path / "write.txt", VDD)


# leakage: the operating point of two copies, one a state, as the bench prints it

def write_leakage(path, q_low=15e-12, q_high=16e-12, sink_low=None, sink_high=None, states=((0, VDD), (VDD, 0))):
    lines = []
    for index, (supply, sink, (q, qb)) in enumerate(zip((q_low, q_high), (sink_low, sink_high), states)):
        lines += [f"v(q_{index}) = {q:.10e}", f"v(qb_{index}) = {qb:.10e}",
                  f"supply_{index} = {supply:.10e}", f"sink_{index} = {supply if sink is None else sink:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("q_low, q_high", [(15e-12, 21e-12), (21e-12, 15e-12)])
def test_leakage_is_the_greater_state(tmp_path, q_low, q_high):
    result = leakage(write_leakage(tmp_path / "leakage.txt", q_low, q_high), VDD)
    assert (result.q_low, result.q_high) == (q_low, q_high)
    assert result.cell == 21e-12


@pytest.mark.parametrize("sink, fails", [(101.1e-12, True), (100.9e-12, False), (98.9e-12, True)])
def test_supply_and_sink_within_one_percent(tmp_path, sink, fails):
    path = write_leakage(tmp_path / "leakage.txt", 100e-12, 20e-12, sink_low=sink)
    if fails:
        with pytest.raises(MeasureError, match="more than 1% apart"):
            leakage(path, VDD)
    else:
        assert leakage(path, VDD).cell == 100e-12


@pytest.mark.parametrize("states, says", [
    (((0.8, 0.9), (VDD, 0)), "metastable"),
    (((0, VDD), (0.05, 1.75)), "metastable point or flipped"),
    (((0, 0.9 * VDD - 0.001), (VDD, 0)), "not beyond -0.9 VDD"),
])
def test_leakage_states_must_be_held(tmp_path, states, says):
    with pytest.raises(MeasureError, match=says):
        leakage(write_leakage(tmp_path / "leakage.txt", states=states), VDD)


def test_leakage_state_just_held(tmp_path):
    path = write_leakage(tmp_path / "leakage.txt", states=((0, 0.9 * VDD + 0.001), (VDD, 0)))
    assert leakage(path, VDD).cell == 16e-12


def test_negative_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="positive"):
        leakage(write_leakage(tmp_path / "leakage.txt", q_high=-16e-12), VDD)


def test_bad_leakage_files_fail(tmp_path):
    path = tmp_path / "leakage.txt"
    with pytest.raises(MeasureError, match="cannot be read"):
        leakage(path, VDD)
    write_leakage(path)
    text = path.read_text()
    path.write_text(text.replace("sink_1 = ", "sink_1 = x"))
    with pytest.raises(MeasureError, match="not 'name = number'"):
        leakage(path, VDD)
    path.write_text(text.replace("sink_1", "sink_2"))
    with pytest.raises(MeasureError, match="sink_1 0 times"):
        leakage(path, VDD)
    path.write_text(text + text.split("\n")[0] + "\n")
    with pytest.raises(MeasureError, match=r"v\(q_0\) 2 times"):
        leakage(path, VDD)


# delays: synthetic transients on a 0.1 ps step, piecewise linear so that interpolation is exact

STEP = 1e-13


def ramp(time, start, end, begin, finish):
    return np.interp(time, [start, end], [begin, finish])


def write_transient(path, names, columns):
    lines = [" time " + " ".join(names)]
    lines += ["  ".join(f"{value: .12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_transient(path, rbl_start, rbl_end, rwl_start=50e-12, rwl_end=60e-12, rbl_from=VDD, rwl_from=VDD):
    time = np.arange(0, 2001) * STEP
    rwl = ramp(time, rwl_start, rwl_end, rwl_from, 0)
    rbl = ramp(time, rbl_start, rbl_end, rbl_from, rbl_from - 1.0)
    return write_transient(path, ["v(rwl)", "v(rbl)"], [time, rwl, rbl])


def test_read_delay_from_the_falling_half_point(tmp_path):
    # RWL is at half VDD at 55 ps, and RBL falls 1 V from 52 ps to 152 ps, so 100 mV at 62 ps
    path = read_transient(tmp_path / "read.txt", 52e-12, 152e-12)
    assert read_delay(path, VDD) == pytest.approx(7e-12, abs=1e-16)


def test_read_delay_takes_the_falling_edge_of_rwl(tmp_path):
    # RWL pulses low from 50 ps to 60 ps, back up from 100 ps to 110 ps: only the fall counts
    time = np.arange(0, 2001) * STEP
    rwl = np.interp(time, [0, 50e-12, 60e-12, 100e-12, 110e-12], [VDD, VDD, 0, 0, VDD])
    rbl = ramp(time, 80e-12, 180e-12, VDD, VDD - 1.0)
    path = write_transient(tmp_path / "read.txt", ["v(rwl)", "v(rbl)"], [time, rwl, rbl])
    assert read_delay(path, VDD) == pytest.approx(35e-12, abs=1e-16)


def test_read_before_the_word_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="too slow"):
        read_delay(read_transient(tmp_path / "read.txt", 40e-12, 140e-12), VDD)


def test_bit_line_that_stays_high_fails(tmp_path):
    time = np.arange(0, 2001) * STEP
    rwl = ramp(time, 50e-12, 60e-12, VDD, 0)
    rbl = ramp(time, 50e-12, 150e-12, VDD, VDD - 0.099)
    path = write_transient(tmp_path / "read.txt", ["v(rwl)", "v(rbl)"], [time, rwl, rbl])
    with pytest.raises(MeasureError, match="never falls 100 mV below VDD, to 1.701 V"):
        read_delay(path, VDD)


@pytest.mark.parametrize("start, says", [({"rbl_from": 1.6}, r"v\(rbl\) starts at 1.6 V"),
                                         ({"rwl_from": 0.0}, r"v\(rwl\) starts at 0 V")])
def test_read_must_start_precharged_and_unselected(tmp_path, start, says):
    with pytest.raises(MeasureError, match=says):
        read_delay(read_transient(tmp_path / "read.txt", 52e-12, 152e-12, **start), VDD)


def write_transient_pair(path, cross_zero, cross_one, wl_from=0.0, hold=(VDD, 0)):
    """Q and QB of each copy move linearly over 20 ps, crossing at the given times."""
    time = np.arange(0, 3001) * STEP
    wl = ramp(time, 50e-12, 60e-12, wl_from, VDD)
    high, low = hold
    q_0 = ramp(time, cross_zero - 10e-12, cross_zero + 10e-12, high, low)
    qb_0 = ramp(time, cross_zero - 10e-12, cross_zero + 10e-12, low, high)
    q_1, qb_1 = (ramp(time, cross_one - 10e-12, cross_one + 10e-12, low, high),
                 ramp(time, cross_one - 10e-12, cross_one + 10e-12, high, low))
    names = ["v(wl)", "v(q_0)", "v(qb_0)", "v(q_1)", "v(qb_1)"]
    return write_transient(path, names, [time, wl, q_0, qb_0, q_1, qb_1])


@pytest.mark.parametrize("zero, one", [(80e-12, 120e-12), (120e-12, 80e-12)])
def test_write_delay_is_the_slower_value(tmp_path, zero, one):
    result = write_delay(write_transient_pair(tmp_path / "write.txt", zero, one), VDD)
    assert result.zero == pytest.approx(zero - 55e-12, abs=1e-16)
    assert result.one == pytest.approx(one - 55e-12, abs=1e-16)
    assert result.worst == pytest.approx(65e-12, abs=1e-16)


def test_write_before_the_word_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="before v\\(wl\\) rises"):
        write_delay(write_transient_pair(tmp_path / "write.txt", 40e-12, 120e-12), VDD)


def test_unwritten_copy_fails(tmp_path):
    path = write_transient_pair(tmp_path / "write.txt", 80e-12, 120e-12)
    lines = path.read_text().rstrip("\n").split("\n")
    stuck = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        stuck.append("  ".join([*words[:2], f"{VDD: .12e}", f"{0.0: .12e}", *words[4:]]))
    path.write_text("\n".join(stuck) + "\n")
    with pytest.raises(MeasureError, match=r"v\(q_0\) and v\(qb_0\) never cross"):
        write_delay(path, VDD)


def test_write_copies_must_start_in_their_old_state(tmp_path):
    with pytest.raises(MeasureError, match="did not hold its old value"):
        write_delay(write_transient_pair(tmp_path / "write.txt", 80e-12, 120e-12, hold=(1.0, 0.8)), VDD)
    with pytest.raises(MeasureError, match=r"v\(wl\) starts at 1.8 V"):
        write_delay(write_transient_pair(tmp_path / "write.txt", 80e-12, 120e-12, wl_from=VDD), VDD)


def test_transient_needs_a_time_scale(tmp_path):
    path = write_transient_pair(tmp_path / "write.txt", 80e-12, 120e-12)
    lines = path.read_text().rstrip("\n").split("\n")
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    with pytest.raises(MeasureError, match="no transient"):
        write_delay(path, VDD)


LINE_NAMES = ["v(we)", "v(wl)", "v(bl)", "v(far)", "v(q)", "v(qb)"]


def write_line_trace(path, floor=0.0, peak=0.25, held=VDD, written=True, wl=(0.8e-9, 1.8e-9), back=VDD):
    """WE high from 0.2 to 2.3 ns, WL within it, the line low from 0.35 ns with a triangle of peak volts at 0.9 ns
    and back at VDD 0.25 ns after WE falls; the far end stands 20 mV over the pin during the triangle."""
    time = np.arange(0, 3001) * 1e-12
    we = np.interp(time, [0.2e-9, 0.25e-9, 2.3e-9, 2.35e-9], [0, VDD, VDD, 0])
    word = np.interp(time, [wl[0], wl[0] + 50e-12, wl[1], wl[1] + 50e-12], [0, VDD, VDD, 0])
    line = np.interp(time, [0.25e-9, 0.35e-9, 2.35e-9, 2.55e-9], [VDD, floor, floor, back])
    bump = np.interp(time, [0.85e-9, 0.9e-9, 0.95e-9], [0, peak, 0])
    q = np.interp(time, [0.86e-9, 0.96e-9], [(VDD + held) / 2, 0 if written else (VDD + held) / 2])
    qb = np.interp(time, [0.86e-9, 0.96e-9], [(VDD - held) / 2, VDD if written else (VDD - held) / 2])
    return write_transient(path, LINE_NAMES, [time, we, word, line + bump, line + bump * 1.08, q, qb])


def test_write_line_figures(tmp_path):
    found = write_line(write_line_trace(tmp_path / "bitline.txt"), VDD, *LINE_NAMES)
    assert found.high == pytest.approx(0.25, abs=1e-9)
    assert found.far_high == pytest.approx(0.27, abs=1e-9)
    # WL is at half VDD at 825 ps and Q and QB cross at 910 ps; WE at half VDD at 225 ps and 2325 ps
    assert found.cross == pytest.approx(85e-12, abs=1e-16)
    assert found.fall == pytest.approx(0.34e-9 - 0.225e-9, abs=1e-16)
    assert found.rise == pytest.approx(2.53e-9 - 2.325e-9, abs=1e-16)


@pytest.mark.parametrize("floor, fails", [(LINE_LOW * VDD - 0.002, False), (LINE_LOW * VDD + 0.002, True)])
def test_write_line_low_just_either_side(tmp_path, floor, fails):
    path = write_line_trace(tmp_path / "bitline.txt", floor=floor)
    if fails:
        with pytest.raises(MeasureError, match="does not fall to 0.1 VDD"):
            write_line(path, VDD, *LINE_NAMES)
    else:
        assert write_line(path, VDD, *LINE_NAMES).high == pytest.approx(floor + 0.25, abs=1e-9)


@pytest.mark.parametrize("held, fails", [(SEPARATED_START * VDD + 0.002, False),
                                         (SEPARATED_START * VDD - 0.002, True)])
def test_write_line_cell_must_hold_one(tmp_path, held, fails):
    path = write_line_trace(tmp_path / "bitline.txt", held=held)
    if fails:
        with pytest.raises(MeasureError, match="did not hold Q = 1"):
            write_line(path, VDD, *LINE_NAMES)
    else:
        write_line(path, VDD, *LINE_NAMES)


def test_write_line_refuses_bad_runs(tmp_path):
    cases = [
        (write_line_trace(tmp_path / "stuck.txt", written=False), "was not written"),
        (write_line_trace(tmp_path / "late.txt", wl=(0.8e-9, 2.4e-9)), r"not within v\(we\)"),
        (write_line_trace(tmp_path / "early.txt", wl=(0.3e-9, 1.8e-9)), r"between v\(we\) rising and v\(wl\)"),
        (write_line_trace(tmp_path / "open.txt", back=VDD * (1 - LINE_LOW) - 0.01), "does not return"),
    ]
    for path, says in cases:
        with pytest.raises(MeasureError, match=says):
            write_line(path, VDD, *LINE_NAMES)
    with pytest.raises(MeasureError, match="VDD of 0"):
        write_line(tmp_path / "stuck.txt", 0, *LINE_NAMES)


def test_write_line_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        write_line(tmp_path / "none.txt", VDD, *LINE_NAMES)
    path = write_line_trace(tmp_path / "bitline.txt")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-10", "e+10", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="garbled|no transient"):
        write_line(path, VDD, *LINE_NAMES)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasureError, match="cut short"):
        write_line(path, VDD, *LINE_NAMES)


def test_crossing_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(time, values, 0.5, "rise") == 0.5
    assert crossing(time, values, 0.5, "fall") == 1.5
    assert crossing(time, values, 2.0, "rise") is None
    with pytest.raises(ValueError):
        crossing(time, values, 0.5, "up")


def test_post_script_prints_each_figure_in_its_unit(tmp_path):
    write_bl_sweep(tmp_path / "write.txt", 0.3)
    write_leakage(tmp_path / "leakage.txt", 15e-12, 21e-12)
    read_transient(tmp_path / "read.txt", 52e-12, 152e-12)
    margin = write_margin(*write_curves(tmp_path, 0.8), VDD)
    expected = {"trip": "trip_mv = 300.000",
                "leakage": "q_low_pa = 15.000\nq_high_pa = 21.000\ncell_pa = 21.000",
                "wsnm": f"snm_mv = {margin * 1000:.3f}"}
    for figure, printed in expected.items():
        done = run_post(tmp_path, figure)
        assert done.returncode == 0, done.stderr
        assert done.stdout.strip() == printed
    # the write delays need their own file name, which the trip's sweep holds here
    write_transient_pair(tmp_path / "write.txt", 80e-12, 120e-12)
    done = run_post(tmp_path, "delay")
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:4] == ["read_ps = 7.000", "write0_ps = 25.000", "write1_ps = 65.000",
                                           "write_ps = 65.000"]


def test_post_script_fails_on_a_bad_file(tmp_path):
    (tmp_path / "write.txt").write_text("garbage\n")
    done = run_post(tmp_path, "trip")
    assert done.returncode != 0
    assert "write.txt" in done.stderr and "trip_mv" not in done.stdout
