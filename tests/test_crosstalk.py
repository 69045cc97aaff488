import os

import pytest

from lertile import crosstalk
from lertile.crosstalk import added, crosstalk_mv, judge, signal, worst
from lertile.netcap import NetError, couplings_ff, load_ff

CASES = os.path.join(os.path.dirname(__file__), "cases", "crosstalk")


def _case(name):
    return os.path.join(CASES, name)


def test_an_inner_line_sums_its_couplings_by_net():
    found = couplings_ff(_case("macro.spice"), "macro", "RBL0")
    assert found == pytest.approx({"VSS": 4.0, "RBL1": 2.0, "XARRAY_RWL_LINE0": 0.3, "VDD": 2.0})


def test_the_macro_adds_to_the_array_by_the_array_names():
    macro = signal(couplings_ff(_case("macro.spice"), "macro", "RBL0"))
    array = signal(couplings_ff(_case("array.spice"), "array", "RBL0"))
    extra = added(macro, array)
    assert extra == pytest.approx({"RBL1": 1.0, "RWL_LINE0": 0.0})
    # 1.0 fF times 1.98 V over 70 fF
    assert crosstalk_mv(extra, 70.0) == pytest.approx(28.29, abs=0.01)


def test_the_array_word_line_pins_are_the_macro_lines_and_a_loss_counts_as_none():
    extra = added({"WL_LINE3": 0.4, "WL3": 0.2, "RBL1": 0.9}, {"WL3": 0.3, "RBL1": 1.0})
    assert extra == pytest.approx({"WL_LINE3": 0.1, "WL3": 0.2, "RBL1": 0.0})


def test_supplies_do_not_count():
    assert crosstalk_mv({"VDD": 5.0, "VSS": 5.0, "0": 1.0, "RBL1": 0.35}, 69.3) == pytest.approx(10.0)


@pytest.mark.parametrize("coupling, fails", [(0.3535, False), (0.3536, True)])
def test_a_column_just_past_the_budget_fails(coupling, fails):
    figures = {0: 1.0, 1: crosstalk_mv({"RBL0": coupling}, 70.0)}
    if fails:
        with pytest.raises(NetError, match="column 1 takes 10.00 mV"):
            judge(figures)
    else:
        assert judge(figures)[0] == 1


@pytest.mark.parametrize("figures, column", [({3: 2.0, 4: 7.5}, 4), ({3: 7.5, 4: 2.0}, 3)])
def test_the_worst_column_in_both_orders(figures, column):
    assert worst(figures) == (column, 7.5)


def test_no_column_fails():
    with pytest.raises(NetError, match="no column"):
        worst({})


@pytest.mark.parametrize("name, net, message", [
    ("absent.spice", "RBL0", "No such file"),
    ("garbled.spice", "RBL0", "unreadable element line: C0"),
    ("macro.spice", "RBL5", "no node of RBL5"),
])
def test_bad_netlists_fail(name, net, message):
    with pytest.raises(NetError, match=message):
        couplings_ff(_case(name), "macro", net)


def test_a_load_that_is_not_positive_fails():
    with pytest.raises(NetError, match="load of 0"):
        crosstalk_mv({"RBL1": 1.0}, 0)


def test_an_inner_net_load_by_ac_equals_the_hand_sum(tmp_path):
    load = load_ff(_case("inner.spice"), "inner", "MID", {"A": 1.8, "VSS": 0}, folder=tmp_path, inner_bias=1.8)
    assert load == pytest.approx(2.0, rel=0.01)


def test_the_program_fails_on_a_missing_macro(tmp_path, capsys):
    with pytest.raises(NetError, match="No such file"):
        crosstalk.main(["--macro", str(tmp_path / "none.spice"), "--array", _case("array.spice")])


def test_a_column_leaves_out_its_own_held_node():
    macro = {"VSS": 6.0, "RBL1": 1.5, "XCOLUMN2_SENSEAMP_HP": 0.2, "XCOLUMN3_SENSEAMP_HP": 0.1}
    extra, figure = crosstalk.column_figure(2, macro, {"VSS": 5.0, "RBL1": 1.0}, 70.0, 15.0)
    assert extra == pytest.approx({"RBL1": 0.5, "XCOLUMN3_SENSEAMP_HP": 0.1})
    assert figure == pytest.approx(0.6 * 1.98 / 70.0 * 1e3)


@pytest.mark.parametrize("wiring, fails", [(4.99, True), (5.0, False)])
def test_a_line_with_less_wiring_than_the_array_column_fails(wiring, fails):
    macro, array = {"VSS": wiring}, {"VSS": 4.0, "RBL1": 1.0}
    if fails:
        with pytest.raises(NetError, match="RBL0 carries 4.99 fF of wiring in the macro, less than"):
            crosstalk.column_figure(0, macro, array, 70.0, 15.0)
    else:
        assert crosstalk.column_figure(0, macro, array, 70.0, 15.0)[1] == pytest.approx(0.0)


@pytest.mark.parametrize("load, fails", [(15.0, True), (15.01, False)])
def test_a_load_that_does_not_grow_with_the_amplifier_s_input_fails(load, fails):
    if fails:
        with pytest.raises(NetError, match="RBL4 loads 15.00 fF with the amplifier's input and 15.00 fF"):
            crosstalk.column_figure(4, {"VSS": 6.0}, {"VSS": 5.0}, load, 15.0)
    else:
        crosstalk.column_figure(4, {"VSS": 6.0}, {"VSS": 5.0}, load, 15.0)


def _read_trace(path, victim_level, neighbour_level, end=2e-9, pin_falls=True):
    """The read pin falls at 0.5 ns, the victim's line and held node move to victim_level and every other
    column's to neighbour_level by 1.5 ns."""
    import numpy as np

    time = np.linspace(0, end, 201)
    ramp = np.clip((time - 0.5e-9) / 1e-9, 0, 1)
    columns = {"v(rwl0)": np.where(time < 0.5e-9, 1.98, 0.0) if pin_falls else np.full_like(time, 1.98)}
    for kind in ("rbl", "hp"):
        for column in range(8):
            level = victim_level if column == 0 else neighbour_level
            columns[f"v({kind}{column})"] = 1.98 + (level - 1.98) * ramp
    rows = [" ".join(f"{value:.6e}" for value in (moment, *(values[index] for values in columns.values())))
            for index, moment in enumerate(time)]
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(rows) + "\n")
    return path


PROBES = ["v(rwl0)"] + [f"v(rbl{column})" for column in range(8)] + [f"v(hp{column})" for column in range(8)]


def test_the_transient_drop_is_the_victim_beside_falling_lines_under_it_beside_still_ones(tmp_path):
    falling = _read_trace(tmp_path / "falling.txt", 1.97, 0.1)
    still = _read_trace(tmp_path / "still.txt", 1.975, 1.98)
    found = crosstalk.transient_drop(falling, still, PROBES, 1.98, 0, 1.5e-9, 2e-9)
    assert found.drop == pytest.approx(0.005, abs=1e-6)
    assert found.falls["v(rbl1)"] == pytest.approx(1.88, abs=1e-6)


def test_a_transient_that_ends_before_its_sample_fails(tmp_path):
    falling = _read_trace(tmp_path / "falling.txt", 1.97, 0.1, end=1.2e-9)
    still = _read_trace(tmp_path / "still.txt", 1.975, 1.98)
    with pytest.raises(crosstalk.MeasureError, match="ends at"):
        crosstalk.transient_drop(falling, still, PROBES, 1.98, 0, 1.5e-9, 2e-9)


def test_a_transient_without_a_read_fails(tmp_path):
    falling = _read_trace(tmp_path / "falling.txt", 1.97, 0.1, pin_falls=False)
    still = _read_trace(tmp_path / "still.txt", 1.975, 1.98)
    with pytest.raises(crosstalk.MeasureError, match="never falls"):
        crosstalk.transient_drop(falling, still, PROBES, 1.98, 0, 1.5e-9, 2e-9)


def test_the_formula_weighs_each_coupling_by_its_net_fall():
    # 1 fF falling 1.9 V and 0.5 fF falling 1 V over 80 fF
    found = crosstalk.formula_mv({"RBL1": 1.0, "RBL2": 0.5, "SAE": 3.0}, {"RBL1": 1.9, "RBL2": 1.0}, 80.0)
    assert found == pytest.approx(2.4 / 80 * 1e3)


def test_the_transient_decks_read_the_victim_as_1_and_the_others_as_0_or_1(tmp_path):
    from lertile.timing import Netlist

    netlist = Netlist(("macro.spice",), "_")
    corner = {"process": "ff", "vdd": 1.98, "temp": -40}
    decks, probes, end = crosstalk.transient_decks(netlist, corner, 7, 1e-9)
    assert probes[0] == "v(rwl0)" and probes[8] == "v(xmacro.rbl7)"
    falling = decks["falling"]
    assert "v(xmacro.xarray_xcore_row0_column7_q)={vdd * 1}" in falling
    assert "v(xmacro.xarray_xcore_row0_column6_q)={vdd * 0}" in falling
    assert "v(xmacro.xarray_xcore_row3_column6_q)={vdd * 1}" in falling
    assert "v(xmacro.xarray_xcore_row0_column6_q)={vdd * 1}" in decks["still"]
