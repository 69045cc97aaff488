import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lertile import rbl
from lertile.measure import MeasureError, read_wrdata
from lertile.simulate import batch, bench_deck, deck

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 3.3e-9, 661)
# the pin falls from 1.2 ns in 50 ps, so the read starts at its 50% point and the figures are read 2 ns later
START = 1.225e-9
END = START + rbl.READ_AT


def step(level, at=1.25e-9, before=VDD):
    return np.where(TIME < at, before, level)


def write(path, columns, time=TIME, cut=False):
    rows = [" ".join(f"{value:.9e}" for value in (moment, *(values[index] for values in columns.values())))
            for index, moment in enumerate(time)]
    text = " ".join(["time", *columns]) + "\n" + "\n".join(rows) + "\n"
    path.write_text(text[:-20] if cut else text)
    return path


def copy_lines(copy, swings=None, sags=None, bit_lines=None, starts=None, read_line_falls=True, pin_falls=True):
    """A copy's vectors: each column's RBL starts at VDD, or at its level in starts, and settles at VDD less its
    swing or at its level in bit_lines; each unselected line dips by its sag."""
    swings = swings or [1.0] * rbl.COLUMNS
    starts = starts or [VDD] * rbl.COLUMNS
    sags = sags or [0.05] * rbl.ROWS
    pin = np.interp(TIME, [0, 1.2e-9, 1.25e-9, TIME[-1]], [VDD, VDD, 0, 0])
    columns = {f"v(pin_{copy})": pin if pin_falls else np.full_like(TIME, VDD)}
    for column in range(rbl.COLUMNS):
        level = VDD - swings[column] if bit_lines is None else bit_lines[column]
        # a fall at 10 V/ns from the start, then the settled level
        columns[f"v(rbl{column}_{copy})"] = np.maximum(level, starts[column]
                                                       - np.clip(TIME - 1.25e-9, 0, None) * 1e10)
    for row in range(rbl.ROWS):
        if row == rbl.READ:
            columns[f"v(x{copy}.rwl_line{row})"] = step(0.02) if read_line_falls else np.full_like(TIME, VDD)
        else:
            columns[f"v(x{copy}.rwl_line{row})"] = VDD - sags[row] * np.exp(-((TIME - 2.2e-9) / 0.4e-9) ** 2)
    columns[f"i(vvdd_{copy})"] = np.full_like(TIME, -0.6e-3)
    columns[f"i(vvss_{copy})"] = np.full_like(TIME, 0.9e-3)
    return columns


def stored(copy, data, flipped=(), separation=VDD):
    columns = {}
    for row in range(rbl.ROWS):
        for column in range(rbl.COLUMNS):
            value = data(row, column) ^ ((row, column) in flipped)
            high, low = (VDD + separation) / 2, (VDD - separation) / 2
            columns[rbl.stored_name(copy, row, column, "q")] = np.full_like(TIME, high if value else low)
            columns[rbl.stored_name(copy, row, column, "qb")] = np.full_like(TIME, low if value else high)
    return columns


def bench_folder(folder, swing=None, sag=None, bare=None, stores=None, time=TIME):
    swing = swing or {}
    sag = {"bit_lines": [VDD - 1.0] * 7 + [VDD - 0.004], **(sag or {})}
    bare = {"bit_lines": [VDD - 1.2] * 7 + [VDD - 0.05], **(bare or {})}
    columns = copy_lines("swing", **swing) | copy_lines("sag", **sag) | copy_lines("bare", **bare)
    write(folder / "lines.txt", {name: values[:time.size] for name, values in columns.items()}, time)
    for copy, (data, _) in rbl.COPIES.items():
        write(folder / f"stored_{copy}.txt", stored(copy, data, **(stores or {}).get(copy, {})))
    return folder


def test_figures_of_a_read(tmp_path):
    found = rbl.figures(bench_folder(tmp_path, swing={"swings": [1.0, 1.0, 0.9, 1.0, 1.0, 1.0, 1.0, 1.0]},
                                     sag={"sags": [0, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.15]}), VDD)
    assert found.swing == pytest.approx(0.9, abs=1e-6) and found.column == 2
    assert found.sag == pytest.approx(0.15, abs=1e-3) and found.sagging_row == 7
    assert found.droop == pytest.approx(0.004, abs=1e-6) and found.droop_bare == pytest.approx(0.05, abs=1e-6)
    assert found.sink == pytest.approx(0.9e-3) and found.source == pytest.approx(0.6e-3)
    assert found.slope_bare == pytest.approx(1e10, rel=1e-3)
    assert VDD - 0.3 < found.steepest_bit_line < VDD and found.steepest_line == pytest.approx(0.02)


@pytest.mark.parametrize("least", [2, 5])
def test_least_swing_in_both_orders(tmp_path, least):
    swings = [1.0] * rbl.COLUMNS
    swings[2], swings[5] = (0.7, 0.8) if least == 2 else (0.8, 0.7)
    found = rbl.figures(bench_folder(tmp_path, swing={"swings": swings}), VDD)
    assert found.column == least and found.swing == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("largest", [3, 6])
def test_largest_sag_in_both_orders(tmp_path, largest):
    sags = [0.0, 0.02, 0.02, 0.1, 0.02, 0.02, 0.1, 0.02]
    sags[largest] = 0.12
    found = rbl.figures(bench_folder(tmp_path, sag={"sags": sags}), VDD)
    assert found.sagging_row == largest and found.sag == pytest.approx(0.12, abs=1e-3)


def test_the_read_line_is_not_counted_as_a_sag(tmp_path):
    found = rbl.figures(bench_folder(tmp_path, sag={"sags": [0.0] + [0.03] * 7}), VDD)
    assert found.sag == pytest.approx(0.03, abs=1e-3) and found.sagging_row != rbl.READ


def test_a_pin_or_a_read_line_that_never_falls_fails(tmp_path):
    (tmp_path / "pin").mkdir()
    (tmp_path / "line").mkdir()
    with pytest.raises(MeasureError, match="read pin never falls"):
        rbl.figures(bench_folder(tmp_path / "pin", swing={"pin_falls": False}), VDD)
    with pytest.raises(MeasureError, match="read line 0 never falls"):
        rbl.figures(bench_folder(tmp_path / "line", sag={"read_line_falls": False}), VDD)


def test_a_run_ending_just_before_the_read_time_fails(tmp_path):
    (tmp_path / "short").mkdir()
    (tmp_path / "long").mkdir()
    short = TIME[TIME < END - 5e-12]
    with pytest.raises(MeasureError, match="before 2e-09 s into the read"):
        rbl.figures(bench_folder(tmp_path / "short", time=short), VDD)
    rbl.figures(bench_folder(tmp_path / "long", time=TIME[TIME < END + 10e-12]), VDD)


@pytest.mark.parametrize("copy", list(rbl.COPIES))
def test_a_cell_that_holds_the_wrong_data_fails(tmp_path, copy):
    with pytest.raises(MeasureError, match=f"row 3 and column 6 of the {copy} copy"):
        rbl.figures(bench_folder(tmp_path, stores={copy: {"flipped": [(3, 6)]}}), VDD)


def test_a_cell_just_inside_and_just_past_the_separation(tmp_path):
    (tmp_path / "inside").mkdir()
    (tmp_path / "past").mkdir()
    rbl.figures(bench_folder(tmp_path / "inside", stores={"sag": {"separation": 0.901 * VDD}}), VDD)
    with pytest.raises(MeasureError, match="holds Q"):
        rbl.figures(bench_folder(tmp_path / "past", stores={"sag": {"separation": 0.899 * VDD}}), VDD)


def test_a_cell_that_flips_during_the_read_fails(tmp_path):
    folder = bench_folder(tmp_path)
    columns = stored("swing", rbl.swing_data)
    columns[rbl.stored_name("swing", 0, 4, "q")] = np.where(TIME < 2.5e-9, 0.0, VDD)
    columns[rbl.stored_name("swing", 0, 4, "qb")] = np.where(TIME < 2.5e-9, VDD, 0.0)
    write(folder / "stored_swing.txt", columns)
    with pytest.raises(MeasureError, match="row 0 and column 4"):
        rbl.figures(folder, VDD)


def test_missing_cut_and_garbled_files_fail(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "stored_bare.txt").unlink()
    with pytest.raises(MeasureError):
        rbl.figures(folder, VDD)
    folder = bench_folder(tmp_path)
    write(folder / "stored_bare.txt", stored("bare", rbl.sag_data), cut=True)
    with pytest.raises(MeasureError, match="cut short"):
        rbl.figures(folder, VDD)
    folder = bench_folder(tmp_path)
    text = (folder / "lines.txt").read_text().split("\n")
    text[40] = text[40].replace(text[40].split()[3], "1.0e-0x", 1)
    (folder / "lines.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="not a number"):
        rbl.figures(folder, VDD)
    folder = bench_folder(tmp_path)
    text = (folder / "lines.txt").read_text()
    (folder / "lines.txt").write_text(text.replace("v(xsag.rwl_line7)", "v(xsag.rwl_line9)", 1))
    with pytest.raises(MeasureError, match="names no"):
        rbl.figures(folder, VDD)


def test_post_prints_the_figures_and_fails_without_its_files(tmp_path):
    folder = bench_folder(tmp_path)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "rbl"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(printed["swing_mv"]) == pytest.approx(1000, abs=1e-3)
    assert float(printed["source_ma"]) == pytest.approx(0.6) and float(printed["sink_ma"]) == pytest.approx(0.9)
    (folder / "lines.txt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "rbl"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "lines.txt" in done.stderr and not done.stdout


def test_the_deck_is_as_its_script_types_it():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import write_rbl
    finally:
        sys.path.pop(0)
    assert (ROOT / "benches" / "rbl.sp").read_text() == write_rbl.deck()


def lone_sweep(path, vdd=VDD, selected_scale=1.0, start=0.0, unselected=None, steep=None):
    level = np.linspace(start, vdd, 181)
    # a selected device linear in its drain voltage up to 50 mV, an unselected one square in its gate drive
    selected = selected_scale * 200e-6 * np.minimum(level / 0.05, 1.0)
    others = unselected if unselected is not None else 20e-6 * np.clip(vdd - level - 0.5, 0, None) ** 2
    steep = steep if steep is not None else np.full_like(level, 180e-6)
    rows = [f"{a:.9e} {-b:.9e} {c:.9e} {-d:.9e}" for a, b, c, d in zip(level, selected, others, steep)]
    path.write_text("v-sweep i(vselected) i(vunselected) i(vsteep)\n" + "\n".join(rows) + "\n")
    return path


def test_the_balance_meets_where_the_currents_do(tmp_path):
    found = rbl.balance(lone_sweep(tmp_path / "lone.txt"), VDD)
    # 200e-6 = 7 * 20e-6 * (swing - 0.5) ** 2 with RBL above 0.5 V
    assert found.swing == pytest.approx(0.5 + np.sqrt(200 / 140), abs=2e-3)
    assert found.steep == pytest.approx(180e-6)
    assert rbl.balance(lone_sweep(tmp_path / "half.txt", selected_scale=0.5), VDD).swing < found.swing


def test_a_balance_that_never_meets_or_a_short_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="never balances"):
        rbl.balance(lone_sweep(tmp_path / "a.txt", unselected=np.full(181, 1e-4)), VDD)
    with pytest.raises(MeasureError, match="not up from 0"):
        rbl.balance(lone_sweep(tmp_path / "b.txt", start=0.1), VDD)
    with pytest.raises(MeasureError, match="must conduct"):
        rbl.balance(lone_sweep(tmp_path / "c.txt", selected_scale=-1.0), VDD)
    with pytest.raises(MeasureError, match="steady current"):
        rbl.balance(lone_sweep(tmp_path / "d.txt", steep=np.linspace(100e-6, 200e-6, 181)), VDD)
    with pytest.raises(MeasureError):
        rbl.balance(tmp_path / "missing.txt", VDD)


@pytest.mark.parametrize("bounds", [rbl.SLOPE_BOUNDS, rbl.SWING_BOUNDS])
def test_the_ratio_just_inside_and_just_past_each_bound(bounds):
    low, high = bounds
    assert rbl.ratio(low * 1.001, 1.0, bounds)[1] and rbl.ratio(high * 0.999, 1.0, bounds)[1]
    assert not rbl.ratio(low * 0.999, 1.0, bounds)[1] and not rbl.ratio(high * 1.001, 1.0, bounds)[1]
    with pytest.raises(MeasureError, match="must be positive"):
        rbl.ratio(1.0, 0.0, bounds)


def test_a_factor_of_two_in_the_load_is_outside_the_slope_bounds():
    assert not rbl.ratio(1.0, 2.0, rbl.SLOPE_BOUNDS)[1] and not rbl.ratio(2.0, 1.0, rbl.SLOPE_BOUNDS)[1]


def twin_run(folder, built, flip=None):
    """The bench's deck on the array's twin at tt, whose storage nodes sit one level down, in xcore; flip names a
    cell of the sag copy whose initial state is set wrong. The written headers take the extracted names again."""
    text = (ROOT / "benches" / "rbl.sp").read_text().replace("xcore_row", "xcore.row")
    if flip:
        row, column = flip
        node = f"v(xsag.xcore.row{row}_column{column}"
        right = f"{node}_q)={{vdd * 0}} {node}_qb)={{vdd - vdd * 0}}"
        wrong = f"{node}_q)={{vdd * 1}} {node}_qb)={{vdd - vdd * 1}}"
        assert right in text and rbl.sag_data(row, column) == 0
        text = text.replace(right, wrong)
    deck = folder / "twin.sp"
    deck.write_text(text)
    cells = [built("spice", f"{cell}.spice") for cell in ("array8x8", "core8x8", "bitcell9t", "rwl_driver",
                                                          "precharge")]
    batch(folder, bench_deck(deck, cells, "tt", VDD, 27))
    for copy in rbl.COPIES:
        path = folder / f"stored_{copy}.txt"
        path.write_text(path.read_text().replace("xcore.row", "xcore_row"))
    return folder


def test_the_bench_refuses_a_deck_that_sets_the_wrong_state(tmp_path, built):
    folder = twin_run(tmp_path, built, flip=(7, 3))
    with pytest.raises(MeasureError, match="row 7 and column 3 of the sag copy"):
        rbl.figures(folder, VDD)


def test_the_lone_devices_agree_where_their_biases_meet(tmp_path):
    """At RBL = VDD and the line at 0 V the steep device has the selected one's bias, so both give one current,
    and seven unselected devices balance it with RBL between 0 and VDD."""
    body = rbl.lone_body(*rbl.read_device(), VDD, VDD, 0.0)
    batch(tmp_path, deck("lone read devices", body, (), "tt", VDD, 27), name="lone.sp")
    found = rbl.balance(tmp_path / "lone.txt", VDD)
    selected = -read_wrdata(tmp_path / "lone.txt", ["i(vselected)"])["i(vselected)"][-1]
    assert found.steep == pytest.approx(selected, rel=1e-3) and 50e-6 < found.steep < 500e-6
    assert 0.3 < found.swing < VDD - 0.3


@pytest.mark.parametrize("copy", ["sag", "bare"])
def test_a_column_that_reads_0_and_stays_high_fails(tmp_path, copy):
    levels = [VDD - 1.0] * 7 + [VDD - 0.004]
    levels[3] = VDD / 2 + 0.01
    with pytest.raises(MeasureError, match=f"column 3 of the {copy} copy reads 0"):
        rbl.figures(bench_folder(tmp_path, **{copy: {"bit_lines": levels}}), VDD)
    levels[3] = VDD / 2 - 0.01
    rbl.figures(bench_folder(tmp_path, **{copy: {"bit_lines": levels}}), VDD)


@pytest.mark.parametrize("meter", ["i(vvdd_sag)", "i(vvss_swing)"])
def test_a_supply_current_of_the_wrong_sense_fails(tmp_path, meter):
    folder = bench_folder(tmp_path)
    text = (folder / "lines.txt").read_text().split("\n")
    index = text[0].split().index(meter)
    rows = [" ".join(f"{-float(word):.9e}" if number == index else word for number, word in enumerate(line.split()))
            for line in text[1:] if line]
    (folder / "lines.txt").write_text("\n".join([text[0], *rows]) + "\n")
    with pytest.raises(MeasureError, match="drivers source and sink"):
        rbl.figures(folder, VDD)


def test_a_stored_state_file_that_ends_before_the_figures_fails(tmp_path):
    folder = bench_folder(tmp_path)
    early = TIME < END - 5e-12
    columns = {name: values[early] for name, values in stored("sag", rbl.sag_data).items()}
    write(folder / "stored_sag.txt", columns, TIME[early])
    with pytest.raises(MeasureError, match="stored_sag.txt: holds"):
        rbl.figures(folder, VDD)


@pytest.mark.parametrize("copy", ["swing", "sag"])
def test_bit_lines_that_sit_low_from_the_start_fail(tmp_path, copy):
    # a broken precharge: every line at 0.3 V before the read and never moving, which gave a swing of 1500 mV
    levels = [0.3] * rbl.COLUMNS
    with pytest.raises(MeasureError, match=f"column 0 of the {copy} copy stands at 0.300 V when the read starts"):
        rbl.figures(bench_folder(tmp_path, **{copy: {"bit_lines": levels, "starts": levels}}), VDD)


@pytest.mark.parametrize("copy", list(rbl.COPIES))
def test_a_line_just_inside_and_just_past_the_precharged_level(tmp_path, copy):
    (tmp_path / "inside").mkdir()
    (tmp_path / "past").mkdir()
    starts = [VDD] * rbl.COLUMNS
    starts[4] = VDD - rbl.PRECHARGED + 0.001
    rbl.figures(bench_folder(tmp_path / "inside", **{copy: {"starts": starts}}), VDD)
    starts[4] = VDD - rbl.PRECHARGED - 0.001
    with pytest.raises(MeasureError, match=f"column 4 of the {copy} copy .* so it was not precharged"):
        rbl.figures(bench_folder(tmp_path / "past", **{copy: {"starts": starts}}), VDD)


def test_a_line_lifted_over_vdd_by_the_precharge_edge_is_precharged(tmp_path):
    lifted = [VDD + 0.18] * rbl.COLUMNS
    found = rbl.figures(bench_folder(tmp_path, swing={"starts": lifted}, sag={"starts": lifted},
                                     bare={"starts": lifted}), VDD)
    assert found.swing == pytest.approx(1.0, abs=1e-6)
