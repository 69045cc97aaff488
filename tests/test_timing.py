import tomllib
from pathlib import Path

import numpy as np
import pytest

from lertile import timing
from lertile.measure import MeasureError
from lertile.simulate import SimulationError

VDD = 1.8
END = 2e-9


def names(row, column, node):
    return f"v(r{row}c{column}{node})"


def write_trace(path, time, columns):
    header = ["time", *columns]
    rows = [" ".join(f"{value:.6e}" for value in (moment, *(column[index] for column in columns.values())))
            for index, moment in enumerate(time)]
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


def cells_trace(path, data, final, end=END, stuck=None):
    """Every cell of the array holding its word of data, and moving to its word of final at 1 ns; a cell given
    by stuck ends with Q and QB both at half VDD."""
    time = np.linspace(0, end, 201)
    step = np.clip((time - 1e-9) / 0.1e-9, 0, 1)
    columns = {}
    for row in range(timing.ROWS):
        for column in range(timing.COLUMNS):
            start = timing.bit(data[row], column) * VDD
            finish = timing.bit(final[row], column) * VDD
            if stuck == (row, column):
                finish = VDD / 2
                q = start + (finish - start) * step
                qb = (VDD - start) + (finish - (VDD - start)) * step
            else:
                q = start + (finish - start) * step
                qb = VDD - q
            columns[names(row, column, "q")] = q
            columns[names(row, column, "qb")] = qb
    return write_trace(path / "write.txt", time, columns)


OLD = [0x00] * 8


def test_write_that_takes_is_found(tmp_path):
    final = [0x00] * 7 + [0xFF]
    assert timing.wrote(cells_trace(tmp_path, OLD, final), VDD, names, OLD, 7, 0xFF, END)


def test_write_that_returns_to_the_old_word_is_found(tmp_path):
    assert not timing.wrote(cells_trace(tmp_path, OLD, OLD), VDD, names, OLD, 7, 0xFF, END)


def test_write_of_one_column_short_is_not_taken(tmp_path):
    final = [0x00] * 7 + [0xFE]
    assert not timing.wrote(cells_trace(tmp_path, OLD, final), VDD, names, OLD, 7, 0xFF, END)


def test_cell_left_at_its_metastable_point_fails(tmp_path):
    final = [0x00] * 7 + [0xFF]
    with pytest.raises(timing.Unsettled, match="row 7 and column 3") as found:
        timing.wrote(cells_trace(tmp_path, OLD, final, stuck=(7, 3)), VDD, names, OLD, 7, 0xFF, END)
    assert found.value.rows == [7]


def test_cell_short_of_its_state_at_the_end_is_not_settled(tmp_path):
    path = cells_trace(tmp_path, OLD, [0x00] * 7 + [0xFF])
    text = path.read_text().split("\n")
    # the cell in row 7, column 0 ends 0.8 VDD apart
    header = text[0].split()
    q, qb = header.index(names(7, 0, "q")), header.index(names(7, 0, "qb"))
    for index in range(len(text) - 4, len(text) - 1):
        words = text[index].split()
        words[q], words[qb] = f"{VDD * 0.9:.6e}", f"{VDD * 0.1:.6e}"
        text[index] = " ".join(words)
    path.write_text("\n".join(text))
    with pytest.raises(timing.Unsettled, match="row 7 and column 0"):
        timing.wrote(path, VDD, names, OLD, 7, 0xFF, END)


def test_cell_that_starts_without_its_data_fails(tmp_path):
    path = cells_trace(tmp_path, [0x00] * 7 + [0x01], [0x00] * 7 + [0xFF])
    with pytest.raises(MeasureError, match="row 7 and column 0 starts"):
        timing.wrote(path, VDD, names, OLD, 7, 0xFF, END)


def test_write_that_changes_another_row_fails(tmp_path):
    final = [0x00, 0x10] + [0x00] * 5 + [0xFF]
    with pytest.raises(MeasureError, match="row 1 ends holding 0x10"):
        timing.wrote(cells_trace(tmp_path, OLD, final), VDD, names, OLD, 7, 0xFF, END)


def test_run_that_ends_early_fails(tmp_path):
    path = cells_trace(tmp_path, OLD, [0x00] * 7 + [0xFF], end=1.5e-9)
    with pytest.raises(MeasureError, match="before the sequence's"):
        timing.wrote(path, VDD, names, OLD, 7, 0xFF, END)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        timing.wrote(tmp_path / "write.txt", VDD, names, OLD, 7, 0xFF, END)


def test_garbled_trace_fails(tmp_path):
    path = cells_trace(tmp_path, OLD, [0x00] * 7 + [0xFF])
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        timing.wrote(path, VDD, names, OLD, 7, 0xFF, END)


def test_trace_without_a_cell_fails(tmp_path):
    path = cells_trace(tmp_path, OLD, [0x00] * 7 + [0xFF])
    path.write_text(path.read_text().replace(names(4, 4, "qb"), "v(other)", 1))
    with pytest.raises(MeasureError, match="names no"):
        timing.wrote(path, VDD, names, OLD, 7, 0xFF, END)


HELD = [f"v(hp{column})" for column in range(8)]


def swing_trace(tmp_path, slopes, start_level=VDD, pin_falls=True, end=4e-9):
    """The read pin falls at 1 ns and each held node falls by its slope in V/ns from then."""
    time = np.linspace(0, end, 401)
    columns = {"v(rwl7)": np.where(time < 1e-9, VDD, 0.0) if pin_falls else np.full_like(time, VDD)}
    for name, slope in zip(HELD, slopes):
        columns[name] = start_level - np.clip(time - 1e-9, 0, None) * 1e9 * slope
    return write_trace(tmp_path / "swing.txt", time, columns)


def test_swing_time_is_the_swing_over_the_slope(tmp_path):
    slopes = [1.0, 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 0.25]
    found = timing.swing_times(swing_trace(tmp_path, slopes), VDD, "v(rwl7)", HELD, 4e-9)
    # the pin's 50% point lies on the sample at 1 ns, where the step is drawn
    assert found[0] == pytest.approx(0.5e-9, abs=0.02e-9)
    assert found[1] == pytest.approx(1.0e-9, abs=0.02e-9)
    assert found[7] == pytest.approx(2.0e-9, abs=0.02e-9)


def test_swing_that_never_reaches_500_mv_fails(tmp_path):
    with pytest.raises(MeasureError, match="never swings"):
        timing.swing_times(swing_trace(tmp_path, [1.0] * 7 + [0.1]), VDD, "v(rwl7)", HELD, 4e-9)


def test_swing_from_a_line_not_precharged_fails(tmp_path):
    with pytest.raises(MeasureError, match="not precharged"):
        timing.swing_times(swing_trace(tmp_path, [1.0] * 8, start_level=VDD - 0.06), VDD, "v(rwl7)", HELD, 4e-9)


def test_swing_without_a_read_fails(tmp_path):
    with pytest.raises(MeasureError, match="never falls"):
        timing.swing_times(swing_trace(tmp_path, [1.0] * 8, pin_falls=False), VDD, "v(rwl7)", HELD, 4e-9)


DOUTS = [f"v(dout{column})" for column in range(8)]


def read_trace(tmp_path, word, settle, start=None, final=None, glitch=None, end=8e-9, decided=None):
    """SAE high from 2 to 5 ns; each DOUT moves from the other value to its bit of decided, the word unless
    given, in settle[column] seconds from SAE's rise, and each held node of a 0 falls to 1.2 V until SAE falls
    and is back at VDD 1 ns later."""
    decided = word if decided is None else decided
    time = np.linspace(0, end, 1601)
    columns = {"v(sae)": np.where((time >= 2e-9) & (time < 5e-9), VDD, 0.0)}
    for column in range(8):
        value = timing.bit(word, column)
        first = VDD * (1 - value) if start is None else start
        last = VDD * timing.bit(decided, column) if final is None else final
        moving = np.clip((time - 2e-9) / settle[column], 0, 1)
        dout = first + (last - first) * moving
        if glitch == column:
            dout = np.where((time > 3.5e-9) & (time < 3.6e-9), VDD / 2, dout)
        columns[DOUTS[column]] = dout
    for column in range(8):
        if timing.bit(word, column):
            columns[HELD[column]] = np.full_like(time, VDD)
        else:
            back = np.clip((time - 5e-9) / 1e-9, 0, 1)
            columns[HELD[column]] = np.where(time < 5e-9, 1.2, 1.2 + (VDD - 1.2) * back)
    return write_trace(tmp_path / "read.txt", time, columns)


SETTLE = [0.5e-9, 1.0e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9, 0.8e-9]


@pytest.mark.parametrize("word", [0x55, 0xAA])
def test_dout_time_runs_to_the_valid_level(tmp_path, word):
    found = timing.dout_times(read_trace(tmp_path, word, SETTLE), VDD, "v(sae)", DOUTS, word, 8e-9)
    # a linear move reaches 0.9 of its way at 0.9 of its time
    assert found == pytest.approx([0.9 * settle for settle in SETTLE], abs=0.01e-9)


def test_dout_time_counts_from_a_glitch_out_of_the_valid_level(tmp_path):
    found = timing.dout_times(read_trace(tmp_path, 0x55, SETTLE, glitch=2), VDD, "v(sae)", DOUTS, 0x55, 8e-9)
    assert found[2] == pytest.approx(1.6e-9, abs=0.01e-9)


def test_dout_that_decides_wrong_fails(tmp_path):
    with pytest.raises(MeasureError, match="decided wrong"):
        timing.dout_times(read_trace(tmp_path, 0x55, SETTLE, decided=0x54), VDD, "v(sae)", DOUTS, 0x55, 8e-9)


def test_undecided_dout_fails(tmp_path):
    path = read_trace(tmp_path, 0xFF, SETTLE, final=0.95)
    with pytest.raises(MeasureError, match="not above"):
        timing.dout_times(path, VDD, "v(sae)", DOUTS, 0xFF, 8e-9)


def test_dout_that_did_not_start_at_the_other_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="not at the other value"):
        timing.dout_times(read_trace(tmp_path, 0xFF, SETTLE, start=VDD), VDD, "v(sae)", DOUTS, 0xFF, 8e-9)


def test_precharge_time_is_found_for_each_read_of_0(tmp_path):
    found = timing.precharge_times(read_trace(tmp_path, 0x55, SETTLE), VDD, "v(sae)", HELD, 0x55, 8e-9)
    assert found[0] is None and found[2] is None
    # a linear rise from 1.2 V over 1 ns comes within 10 mV of 1.8 V at 0.6 - 0.01 of its 0.6 V
    assert found[1] == pytest.approx((0.6 - 0.01) / 0.6 * 1e-9, abs=0.01e-9)


def test_precharge_that_is_not_back_by_the_end_fails(tmp_path):
    path = read_trace(tmp_path, 0x55, SETTLE, end=5.8e-9)
    with pytest.raises(MeasureError, match="not back"):
        timing.precharge_times(path, VDD, "v(sae)", HELD, 0x55, 5.8e-9)


def test_precharge_after_a_node_not_left_low_fails(tmp_path):
    path = read_trace(tmp_path, 0x55, SETTLE)
    with pytest.raises(MeasureError, match="no read of 0"):
        timing.precharge_times(path, VDD, "v(sae)", HELD, 0x54, 8e-9)


def test_bisection_finds_a_threshold_within_its_tolerance():
    tried = []

    def outcome(value):
        tried.append(value)
        return value >= 123e-12

    found = timing.bisect(outcome, 50e-12, 400e-12, 2e-12)
    assert 123e-12 <= found < 125e-12
    assert 50e-12 not in tried and 400e-12 not in tried


def test_bisection_tries_an_end_only_when_no_step_showed_its_outcome():
    tried = []

    def outcome(value):
        tried.append(value)
        return value >= 399.5e-12

    timing.bisect(outcome, 50e-12, 400e-12, 2e-12)
    assert 50e-12 not in tried and 400e-12 in tried


def test_bisection_that_holds_at_its_low_end_fails():
    with pytest.raises(MeasureError, match="low end"):
        timing.bisect(lambda value: True, 50e-12, 400e-12, 2e-12)


def test_bisection_that_fails_at_its_high_end_fails():
    with pytest.raises(MeasureError, match="high end"):
        timing.bisect(lambda value: False, 50e-12, 400e-12, 2e-12)


def test_worst_corner_is_picked_in_both_orders():
    assert timing.worst({"tt": 100e-12, "ss": 180e-12}) == ("ss", 180e-12)
    assert timing.worst({"ss": 180e-12, "tt": 100e-12}) == ("ss", 180e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        timing.worst({})


def test_recommended_adds_a_fifth_later():
    assert timing.recommended("wl_pulse", 100e-12) == pytest.approx(120e-12)
    assert timing.recommended("din_hold", 100e-12) == pytest.approx(120e-12)


@pytest.mark.parametrize("limit", timing.STABLE)
def test_a_setup_or_hold_under_zero_is_recommended_as_zero(limit):
    assert timing.recommended(limit, -100e-12) == 0.0
    assert timing.recommended(limit, -1e-15) == 0.0


def test_pin_edges_are_centred_on_their_times():
    assert timing.pwl(0, [1e-9]) == "pwl(0 0 9.75e-10 0 1.025e-09 {vdd})"
    assert timing.pwl(1, []) == "{vdd}"


def test_pin_edges_that_overlap_fail():
    with pytest.raises(ValueError):
        timing.pwl(0, [1e-9, 1.03e-9])


LIMITS = {"tt": dict(zip(timing.LIMITS, [100e-12, 20e-12, 30e-12, 40e-12, -50e-12, 600e-12, 900e-12, 1e-9])),
          "ss": dict(zip(timing.LIMITS, [150e-12, 10e-12, 35e-12, 60e-12, -70e-12, 900e-12, 1.3e-9, 1.4e-9]))}


def test_table_file_gives_each_corner_and_the_recommended_timing():
    text = timing.toml_text(LIMITS, ["tt", "ss"], "abc1234", 180e-12)
    assert text.startswith("# written by python -m lertile.timing")
    table = tomllib.loads(text)
    assert table["corner"]["ss"]["wl_pulse_ps"] == pytest.approx(150)
    assert table["recommended"]["wl_pulse_ps"] == pytest.approx(180)
    assert table["corner"]["tt"]["we_hold_ps"] == pytest.approx(-50)
    assert table["recommended"]["we_hold_ps"] == pytest.approx(0)
    assert table["recommended"]["precharge_ps"] == pytest.approx(1680)


def test_write_pins_place_din_and_we_by_the_limit():
    pins, end = timing.write_pins("din_setup", 1, 200e-12, 30e-12)
    assert pins["DIN0"] == (0, [timing.WRITE_AT - 30e-12])
    pins, end = timing.write_pins("we_hold", 0, 200e-12, -20e-12)
    assert pins["WE"] == (0, [timing.WE_EARLY, timing.WRITE_AT + 200e-12 - 20e-12])
    assert pins["DIN5"] == (0, [])
    assert end == pytest.approx(timing.WRITE_AT + 200e-12 + timing.TAIL)


@pytest.fixture(scope="module")
def tt():
    from lertile.kick import corners

    return corners()["tt"]


def test_short_form_writes_and_reads_the_twin(tmp_path, tt):
    netlist = timing.twin("build")
    assert timing.write_run(netlist, tt, tmp_path / "write", "wl_pulse", 1, 300e-12)
    douts, backs = timing.read_run(netlist, tt, tmp_path / "read", 7, 0x55, 1e-9)
    assert all(0 < time < timing.SAE_HIGH for time in douts)
    assert all((time is None) == bool(timing.bit(0x55, column)) for column, time in enumerate(backs))


def test_short_form_refuses_a_missing_netlist(tmp_path, tt):
    netlist = timing.Netlist((str(tmp_path / "sram8x8.spice"),), "_")
    with pytest.raises(SimulationError, match="ngspice exited with 1"):
        timing.write_run(netlist, tt, tmp_path / "write", "wl_pulse", 1, 300e-12)


def test_dout_valid_only_after_sae_falls_fails(tmp_path):
    late = SETTLE[:5] + [3.5e-9] + SETTLE[6:]
    with pytest.raises(MeasureError, match="v\\(dout5\\) is valid only at"):
        timing.dout_times(read_trace(tmp_path, 0x55, late), VDD, "v(sae)", DOUTS, 0x55, 8e-9)


CASES = Path(__file__).resolve().parent / "cases" / "timing"


def recorded():
    with open(CASES / "pulses.toml", "rb") as handle:
        return tomllib.load(handle)


def recorded_write(name, rows=None):
    """The recorded write's arguments, with the trace cut to its first rows when given."""
    pulses = recorded()
    data = pulses["data"]
    _, end = timing.write_pins("wl_pulse", data, pulses[f"{name}_ps"] * 1e-12, 0.0)
    initial = [timing.WORDS[1 - data]] * timing.ROWS
    return end, initial, timing.WORDS[data]


@pytest.mark.parametrize("name, took", [("under", False), ("over", True)])
def test_recorded_pulses_either_side_of_the_limit(name, took):
    end, initial, word = recorded_write(name)
    netlist = timing.extracted("build")
    assert timing.wrote(CASES / f"{name}.txt", 1.8, netlist.cell, initial, timing.WRITTEN, word, end) is took


def test_recorded_pulses_lie_within_the_bisection_tolerance():
    pulses = recorded()
    assert 0 < pulses["over_ps"] - pulses["under_ps"] <= timing.TOLERANCE * 1e12 + 1e-6


def test_recorded_write_cut_short_fails(tmp_path):
    end, initial, word = recorded_write("over")
    lines = (CASES / "over.txt").read_text().split("\n")
    cut = tmp_path / "over.txt"
    cut.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(MeasureError, match="before the sequence's"):
        timing.wrote(cut, 1.8, timing.extracted("build").cell, initial, timing.WRITTEN, word, end)


def test_run_that_ends_where_its_deck_rounds_the_end_is_whole(tmp_path):
    end = 1.4636719e-9
    path = cells_trace(tmp_path, OLD, [0x00] * 7 + [0xFF], end=float(f"{end:.6g}"))
    assert timing.wrote(path, VDD, names, OLD, 7, 0xFF, end)


def edited_cell(path, row, column, levels):
    """The trace with the cell's Q - QB set to each of levels over the last samples, the lower node at 0 V."""
    text = path.read_text().split("\n")
    header = text[0].split()
    q, qb = header.index(names(row, column, "q")), header.index(names(row, column, "qb"))
    last = len(text) - 1 - len(levels)
    for index, level in zip(range(last, len(text) - 1), levels):
        words = text[index].split()
        words[q], words[qb] = f"{max(level, 0.0):.6e}", f"{max(-level, 0.0):.6e}"
        text[index] = " ".join(words)
    path.write_text("\n".join(text))
    return path


def test_cell_that_falls_back_slowly_has_settled(tmp_path):
    path = cells_trace(tmp_path, OLD, OLD)
    # row 3, column 3 holds 0 and returns from -1.55 V to -1.70 V over the last window
    path = edited_cell(path, 3, 3, [-1.55, -1.58, -1.62, -1.66, -1.70])
    assert timing.stored(path, VDD, names, OLD, END)[3] == 0


def test_cell_that_crosses_over_within_the_window_is_not_settled(tmp_path):
    path = cells_trace(tmp_path, OLD, OLD)
    path = edited_cell(path, 3, 3, [-0.3, 0.4, 1.0, 1.65, 1.70])
    with pytest.raises(timing.Unsettled, match="row 3 and column 3") as found:
        timing.stored(path, VDD, names, OLD, END)
    assert found.value.rows == [3]


def test_unsettled_write_runs_again_with_the_long_tail(monkeypatch, tmp_path, tt):
    ends = []

    def measured(path, vdd, names, data, row, word, end):
        ends.append((Path(path).parent.name, end))
        if len(ends) == 1:
            raise timing.Unsettled("short tail", [timing.WRITTEN])
        return True

    monkeypatch.setattr(timing, "batch", lambda folder, **keywords: None)
    monkeypatch.setattr(timing, "wrote", measured)
    assert timing.write_run(timing.twin("build"), tt, tmp_path / "step", "wl_pulse", 1, 100e-12)
    assert [folder for folder, _ in ends] == ["step", "long"]
    assert ends[1][1] - ends[0][1] == pytest.approx(timing.LONG_TAIL - timing.TAIL)


def test_other_row_unsettled_after_the_long_tail_fails(monkeypatch, tmp_path, tt):
    def measured(path, vdd, names, data, row, word, end):
        raise timing.Unsettled("still moving", [3])

    monkeypatch.setattr(timing, "batch", lambda folder, **keywords: None)
    monkeypatch.setattr(timing, "wrote", measured)
    with pytest.raises(timing.Unsettled, match="still moving"):
        timing.write_run(timing.twin("build"), tt, tmp_path / "step", "wl_pulse", 1, 100e-12)


def test_written_cell_unsettled_after_the_long_tail_did_not_take(monkeypatch, tmp_path, tt):
    tails = []

    def measured(path, vdd, names, data, row, word, end):
        tails.append(Path(path).parent.name)
        raise timing.Unsettled("still moving", [timing.WRITTEN])

    monkeypatch.setattr(timing, "batch", lambda folder, **keywords: None)
    monkeypatch.setattr(timing, "wrote", measured)
    assert timing.write_run(timing.twin("build"), tt, tmp_path / "step", "wl_pulse", 1, 100e-12) is False
    assert tails == ["step", "long"]


def test_written_and_other_row_unsettled_after_the_long_tail_fails(monkeypatch, tmp_path, tt):
    def measured(path, vdd, names, data, row, word, end):
        raise timing.Unsettled("still moving", [3, timing.WRITTEN])

    monkeypatch.setattr(timing, "batch", lambda folder, **keywords: None)
    monkeypatch.setattr(timing, "wrote", measured)
    with pytest.raises(timing.Unsettled, match="still moving"):
        timing.write_run(timing.twin("build"), tt, tmp_path / "step", "wl_pulse", 1, 100e-12)


def test_disturbed_row_fails_beside_an_unsettled_written_cell(tmp_path):
    # row 2 flips to 0x01 while the written row's cell in column 3 stays between its states
    final = [0x00, 0x00, 0x01] + [0x00] * 4 + [0xFF]
    with pytest.raises(MeasureError, match="row 2 ends holding 0x01"):
        timing.wrote(cells_trace(tmp_path, OLD, final, stuck=(7, 3)), VDD, names, OLD, 7, 0xFF, END)


def test_unsettled_cells_of_two_rows_are_both_named(tmp_path):
    path = cells_trace(tmp_path, OLD, [0x00] * 7 + [0xFF], stuck=(7, 3))
    path = edited_cell(path, 3, 3, [-0.3, 0.4, 1.0, 1.65, 1.70])
    with pytest.raises(timing.Unsettled, match="row 3 and column 3.*row 7 and column 3") as found:
        timing.wrote(path, VDD, names, OLD, 7, 0xFF, END)
    assert found.value.rows == [3, 7]
