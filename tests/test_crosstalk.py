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
