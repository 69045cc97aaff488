import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lertile.build import load_sizes
from lertile.cells.bitcell9t import bitcell9t
from lertile.measure import (MeasureError, disturb, leakage, read_delay, read_printed, read_wrdata, write_delay,
                             write_margin, write_trip)
from lertile.simulate import Run, bench_body, bench_deck, deck
from lertile.tech import DEVICE_MODELS

from test_write_access import recorded

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VDD = 1.8
CORNERS = {"tt": ("tt", 1.8, 27), "fs": ("fs", 1.62, 125)}
# the cell's bias in hold with Q = 0
Q_LOW = {"Q": 0, "QB": VDD, "BL": VDD, "BLB": VDD, "RBL": VDD, "RWL": VDD, "WL": 0, "VDD": VDD, "VSS": 0}
# the paths that are off in that state: each device, or each series stack, from a node at VDD to one at 0 V
OFF_PATHS = {"pd_qb": ["pd_qb"], "access_q": ["access_q"], "pull_up_q": ["pu_q_top", "pu_q_bottom"]}
# the square-law threshold of the bitcell description's hand calculation, and the bounds within which the disturb
# bench's low node must lie against it, which a factor of 2 either way leaves
HAND_THRESHOLD = 0.45
LIFT_BOUNDS = (0.6, 1.4)
# a load far above the cell's own capacitance on RBL, so that the RWL edge and the brief droop of QB as RWL falls
# weigh little and the read delay is C dV / I
HAND_LOAD = 1e-12
DROP = 0.1


def slow_ramp(body):
    """The write bench with BL ramped down over 20 us in a transient and the trip found by ngspice's meas."""
    text = "\n".join(body)
    text, lines = re.subn(r"(?m)^vbl bl 0 \{vdd\}$", "vbl bl 0 pwl(0 {vdd} 20u -0.4)", text)
    text, sweeps = re.subn(r"(?m)^dc vbl .*\n",
                           "tran 1n 20u 0 5n\nmeas tran trip_v find v(bl) when v(q)=v(qb) cross=1\n", text)
    text = re.sub(r"(?m)^wrdata .*\n", "", text)
    assert lines == 1 and sweeps == 1, "the write bench no longer has the lines this test rewrites"
    return text.split("\n")


def fine_delay(body):
    """The delay bench with a tenth of its time step and the delays found by ngspice's meas."""
    text = "\n".join(body)
    meas = ["tran 0.01p 1n 0 0.05p",
            "meas tran read_s trig v(rwl) val=$&half fall=1 targ v(rbl) val=$&dropped fall=1",
            "meas tran wl_s when v(wl)=$&half rise=1",
            "meas tran zero_s when v(q_0)=v(qb_0) cross=1",
            "meas tran one_s when v(q_1)=v(qb_1) cross=1"]
    text, count = re.subn(r"(?m)^tran .*$", "\n".join(meas), text)
    assert count == 1, "the delay bench no longer has one tran line"
    return [".csparam half={vdd/2}", f".csparam dropped={{vdd-{DROP:g}}}", *text.split("\n")]


def off_paths(twin):
    """The off paths of the cell holding Q = 0, each alone with its terminals on sources at the cell's bias,
    and a lone read device at its bias while it discharges RBL."""
    devices = {device.name: device for device in twin.devices}
    lines, supplies = [], []
    for path, names in OFF_PATHS.items():
        nets = set()
        for name in names:
            device = devices[name]
            terminals = [device.drain, device.gate, device.source, device.body]
            nets.update(net for net in terminals if net in Q_LOW)
            # a net inside the stack stays inside; every other net gets a source of this path's own
            mapped = [f"{net}_{path}" if net in Q_LOW else f"{net}_{path}_inner" for net in terminals]
            lines.append(f"x{path}_{name} {' '.join(mapped)} {DEVICE_MODELS[device.kind]} "
                         f"w={device.w:g} l={device.l:g}")
        for net in sorted(nets):
            lines.append(f"v{net}_{path} {net}_{path} 0 {'{vdd}' if Q_LOW[net] else '0'}")
            if Q_LOW[net]:
                supplies.append(f"i(v{net}_{path})")
    read = devices["read"]
    lines += [f"xread_on rbl_hand gate_hand 0 0 {DEVICE_MODELS[read.kind]} w={read.w:g} l={read.l:g}",
              f"vrbl_hand rbl_hand 0 {{vdd - {DROP / 2:g}}}", "vgate_hand gate_hand 0 {vdd}",
              ".option gmin=1e-15", ".control", "op", f"let off_sum = -({' + '.join(supplies)})",
              "let read_on = -i(vrbl_hand)", "print off_sum read_on > hand.txt", ".endc"]
    return lines


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    cell = ROOT / "build" / "spice" / "bitcell9t.spice"
    if not cell.is_file():
        pytest.fail(f"{cell} is not built; run make build first")
    twin = bitcell9t(load_sizes(ROOT / "cells" / "bitcell9t.toml")).twin
    root = tmp_path_factory.mktemp("benches")
    shutil.copy(cell, root / "bitcell9t.spice")
    cells = ["../bitcell9t.spice"]
    write_body, delay_body = (bench_body(BENCHES / name) for name in ("write.sp", "delay.sp"))
    decks = {}
    for name, (process, vdd, temp) in CORNERS.items():
        decks[f"write_{name}"] = (bench_deck(BENCHES / "write.sp", cells, process, vdd, temp), vdd)
        decks[f"ramp_{name}"] = (deck("write ramp", slow_ramp(write_body), cells, process, vdd, temp), vdd)
    decks["leakage"] = (bench_deck(BENCHES / "leakage.sp", cells), VDD)
    lower = bench_deck(BENCHES / "leakage.sp", cells)
    assert lower.count(".option gmin=1e-15") == 1, "the leakage bench no longer sets gmin to 1e-15"
    decks["leakage_lower_gmin"] = (lower.replace(".option gmin=1e-15", ".option gmin=1e-18"), VDD)
    decks["hand"] = (deck("off paths", off_paths(twin)), VDD)
    decks["delay"] = (bench_deck(BENCHES / "delay.sp", cells), VDD)
    decks["disturb"] = (bench_deck(BENCHES / "disturb.sp", cells), VDD)
    low = bench_deck(BENCHES / "disturb.sp", cells)
    assert low.count("vwl wl 0 {vdd}") == 1, "the disturb bench no longer holds its word line at VDD"
    decks["disturb_word_line_low"] = (low.replace("vwl wl 0 {vdd}", "vwl wl 0 0"), VDD)
    decks["wsnm"] = (bench_deck(BENCHES / "wsnm.sp", cells), VDD)
    decks["delay_fine"] = (deck("delay, fine", fine_delay(delay_body), cells), VDD)
    decks["delay_loaded"] = (bench_deck(BENCHES / "delay.sp", cells, params={"cload": f"{HAND_LOAD:g}"}), VDD)
    metastable = {"write": (".nodeset v(q)={vdd} v(qb)=0", ".nodeset v(q)=0.75 v(qb)=0.75"),
                  "leakage": (".nodeset v(q_0)=0 v(qb_0)={vdd} v(q_1)={vdd} v(qb_1)=0",
                              ".nodeset v(q_0)=0.8 v(qb_0)=0.8 v(q_1)=0.8 v(qb_1)=0.8")}
    for bench, (held, balanced) in metastable.items():
        text = bench_deck(BENCHES / f"{bench}.sp", cells)
        assert text.count(held) == 1, f"the {bench} bench no longer sets its state with {held}"
        decks[f"metastable_{bench}"] = (text.replace(held, balanced), VDD)
    started = {name: (Run(root / name, text), vdd) for name, (text, vdd) in decks.items()}
    return {name: (run.folder, run.finish(), vdd) for name, (run, vdd) in started.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_trip_agrees_with_a_slow_ramp(runs, corner):
    folder, _, vdd = runs[f"write_{corner}"]
    direct = write_trip(folder / "write.txt", vdd)
    _, log, _ = runs[f"ramp_{corner}"]
    ramp = float(re.search(r"(?m)^trip_v\s*=\s*(\S+)", log).group(1))
    assert abs(direct - ramp) < 0.002, f"{corner}: DC sweep {direct:.4f} V, slow ramp {ramp:.4f} V"


def test_recorded_access_sweep_is_current(runs):
    # the fault write_access_cut is cut from this record, which must be taken again when the sizes change
    folder, _, vdd = runs["write_fs"]
    _, rows = recorded()
    assert rows[0][1] == pytest.approx(write_trip(folder / "write.txt", vdd), abs=1e-4)


def test_leakage_supply_matches_sink(runs):
    folder, _, _ = runs["leakage"]
    values = read_printed(folder / "leakage.txt", ["supply_0", "sink_0", "supply_1", "sink_1"])
    for state in "01":
        supply, sink = values[f"supply_{state}"], values[f"sink_{state}"]
        assert supply > 0 and abs(supply - sink) <= 0.01 * supply, f"Q = {state}: {supply} A in, {sink} A out"


def test_leakage_does_not_move_with_a_lower_gmin(runs):
    figures = [leakage(runs[name][0] / "leakage.txt", VDD).cell for name in ("leakage", "leakage_lower_gmin")]
    assert figures[0] == pytest.approx(figures[1], rel=0.02), f"gmin 1e-15 S, 1e-18 S: {figures} A"


def test_leakage_matches_the_off_paths(runs):
    folder, _, _ = runs["leakage"]
    cell = leakage(folder / "leakage.txt", VDD)
    hand, _, _ = runs["hand"]
    off_sum = read_printed(hand / "hand.txt", ["off_sum"])["off_sum"]
    assert abs(cell.q_low - off_sum) <= 0.05 * off_sum, f"cell {cell.q_low} A, off paths {off_sum} A"


def test_read_delay_matches_hand_estimate(runs):
    folder, _, _ = runs["delay_loaded"]
    found = read_delay(folder / "read.txt", VDD)
    hand, _, _ = runs["hand"]
    current = read_printed(hand / "hand.txt", ["read_on"])["read_on"]
    estimate = HAND_LOAD * DROP / current
    assert abs(found - estimate) <= 0.05 * estimate, f"bench {found} s, C dV / I {estimate} s"


def test_delays_agree_with_a_finer_run(runs):
    folder, _, _ = runs["delay"]
    read = read_delay(folder / "read.txt", VDD)
    write = write_delay(folder / "write.txt", VDD)
    _, log, _ = runs["delay_fine"]
    meas = {name: float(value) for name, value in re.findall(r"(?m)^(read_s|wl_s|zero_s|one_s)\s*=\s*(\S+)", log)}
    assert len(meas) == 4, f"the finer run printed {sorted(meas)}"
    assert read == pytest.approx(meas["read_s"], rel=0.03)
    assert write.zero == pytest.approx(meas["zero_s"] - meas["wl_s"], rel=0.03)
    assert write.one == pytest.approx(meas["one_s"] - meas["wl_s"], rel=0.03)


def test_write_margin_matches_the_corner_at_qb_low(runs):
    # the written node sits near 0 V whatever QB is, so the largest square of the lobe stands on the point
    # where QB is forced to 0 V, and its side s solves s = QB(Q + s) on the other sweep
    folder, _, _ = runs["wsnm"]
    forced_q = read_wrdata(folder / "forced_q.txt", ["v(q)", "v(qb)"])
    forced_qb = read_wrdata(folder / "forced_qb.txt", ["v(q)", "v(qb)"])
    corner = forced_qb["v(q)"][np.argmin(forced_qb["v(qb)"])]
    assert corner < 0.1 * VDD, f"Q is {corner} V with QB forced to 0 V, so the write did not hold Q low"
    order = np.argsort(forced_q["v(q)"])
    gap = lambda side: np.interp(corner + side, forced_q["v(q)"][order], forced_q["v(qb)"][order]) - side
    low, high = 0.0, VDD - corner
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if gap(middle) > 0 else (low, middle)
    assert write_margin(folder / "forced_q.txt", folder / "forced_qb.txt", VDD) == pytest.approx(low, abs=0.001)


def test_disturb_with_the_word_line_low_fails(runs):
    # the margin of this run was 772 mV against 556 mV with the word line high, and passed both rows
    folder, _, _ = runs["disturb_word_line_low"]
    with pytest.raises(MeasureError, match="word line was not high"):
        disturb(folder / "forced_q.txt", folder / "forced_qb.txt", VDD)


def test_disturb_low_node_matches_the_hand_calculation(runs):
    """The access device in saturation feeds the pull-down in its linear region, as the bitcell's description
    works it: CR [(VDD - Vt) V - V^2 / 2] = (VDD - V - Vt)^2 / 2, whose root under the overdrive is the low node."""
    sizes = load_sizes(ROOT / "cells" / "bitcell9t.toml")
    ratio = lambda role: sizes[role]["w"] / sizes[role]["l"]
    cell_ratio = ratio("pull_down") / ratio("access")
    overdrive = VDD - HAND_THRESHOLD
    hand = overdrive * (1 - np.sqrt(1 - 1 / (1 + cell_ratio)))
    folder, _, _ = runs["disturb"]
    found = disturb(folder / "forced_q.txt", folder / "forced_qb.txt", VDD)
    for low in (found.q_low, found.qb_low):
        assert LIFT_BOUNDS[0] < low / hand < LIFT_BOUNDS[1], f"bench {low:.3f} V, hand calculation {hand:.3f} V"


@pytest.mark.parametrize("bench, measure, says", [
    ("write", lambda folder: write_trip(folder / "write.txt", VDD), "under 0.5 VDD"),
    ("leakage", lambda folder: leakage(folder / "leakage.txt", VDD), "metastable"),
])
def test_metastable_start_fails(runs, bench, measure, says):
    folder, _, _ = runs[f"metastable_{bench}"]
    with pytest.raises(MeasureError, match=says):
        measure(folder)
