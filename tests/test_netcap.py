import os

import pytest

from lertile import netcap
from lertile.netcap import NetError, core_bias, load_ff, nodes, resistance_ohm, wiring_ff

CASES = os.path.join(os.path.dirname(__file__), "cases", "netcap")


def _case(name):
    return os.path.join(CASES, name)


def test_nodes_follow_the_wire_resistors():
    assert nodes(_case("block.spice"), "block", "A") == {"A", "A__n1", "A__t0"}
    assert nodes(_case("block.spice"), "block", "B") == {"B"}


def test_wiring_counts_capacitors_leaving_the_net_only():
    # C0, C1 and the continued C4 leave A; C2 joins two of A's own nodes
    assert wiring_ff(_case("block.spice"), "block", "A") == pytest.approx(3.5)
    assert wiring_ff(_case("block.spice"), "block", "B") == pytest.approx(5.0)


def _wires(folder, *lines):
    path = folder / "wires.spice"
    path.write_text("\n".join([".subckt wires A B VSS", *lines, ".ends wires", ""]))
    return str(path)


def test_resistance_of_a_chain_adds(tmp_path):
    chain = _wires(tmp_path, "Rw0 A A__n1 100", "Rw1 A__n1 A__t0 250", "C0 A__t0 VSS 1e-15")
    assert resistance_ohm(chain, "wires", "A", "A__t0") == pytest.approx(350)
    assert resistance_ohm(chain, "wires", "a__t0", "a") == pytest.approx(350)


def test_resistance_of_two_in_parallel(tmp_path):
    parallel = _wires(tmp_path, "Rw0 A A__t0 100", "Rw1 A__t0 A 300")
    assert resistance_ohm(parallel, "wires", "A", "A__t0") == pytest.approx(75)


@pytest.mark.parametrize("lines, first, second, message", [
    (["Rw0 A A__t0 100"], "A", "A__t9", "no resistor of wires reaches A__t9"),
    (["Rw0 A A__t0 100", "Rw1 B B__t0 100"], "A", "B__t0", "no resistors join A and B__t0"),
    (["Rw0 A A__n1 100", "Rw1 A__n1 A__t0 1x0"], "A", "A__t0", "unreadable element line: Rw1 A__n1 A__t0 1x0"),
    (["Rw0 A A__t0 0"], "A", "A__t0", "no positive value: Rw0 A A__t0 0"),
])
def test_resistance_of_bad_nodes_or_values_fails(tmp_path, lines, first, second, message):
    with pytest.raises(NetError, match=message):
        resistance_ohm(_wires(tmp_path, *lines), "wires", first, second)


@pytest.mark.parametrize("name, subckt, net, message", [
    ("absent.spice", "block", "A", "No such file"),
    ("block.spice", "other", "A", "no whole subcircuit other"),
    ("unended.spice", "block", "A", "no whole subcircuit block"),
    ("block.spice", "block", "C", "C is not a port"),
    ("garbled.spice", "block", "A", "unreadable element line: C0 A VSS"),
    ("bare.spice", "block", "A", "no wiring capacitor touches A"),
])
def test_bad_input_fails(name, subckt, net, message):
    with pytest.raises(NetError, match=message):
        wiring_ff(_case(name), subckt, net)


def test_ac_load_equals_the_hand_sum(tmp_path):
    bias = {"A": 1.8, "B": 1.8, "VSS": 0}
    assert load_ff(_case("block.spice"), "block", "A", bias, folder=tmp_path) == pytest.approx(3.5, rel=0.01)


@pytest.mark.parametrize("log", ["", "load = nan\n", "load = -1e-15\n", "load = 1e-15\nload = 2e-15\n"])
def test_ac_run_without_one_positive_load_fails(monkeypatch, log):
    class Printed:
        def __init__(self, folder, text):
            pass

        def finish(self):
            return log

    monkeypatch.setattr(netcap, "Run", Printed)
    with pytest.raises(NetError, match="for A"):
        load_ff(_case("block.spice"), "block", "A", {"A": 1.8, "B": 1.8, "VSS": 0})


def test_ac_load_needs_every_port_biased():
    with pytest.raises(NetError, match="no bias for the ports B"):
        load_ff(_case("block.spice"), "block", "A", {"A": 1.8, "VSS": 0})


def test_core_bias_holds_the_cells():
    bias = core_bias(["WL0", "RWL0", "WL12", "BL0", "BLB0", "RBL0", "VDD", "VSS"], 1.62)
    assert bias == {"WL0": 0, "RWL0": 1.62, "WL12": 0, "BL0": 1.62, "BLB0": 1.62, "RBL0": 1.62,
                    "VDD": 1.62, "VSS": 0}


def test_an_operating_point_that_misses_its_nodeset_fails():
    from lertile.netcap import _held
    nodeset = {"row0_column0_q": 0.0, "row0_column0_qb": 1.8}
    _held("v(xblock.row0_column0_q) = 2.0E-03\nv(xblock.row0_column0_qb) = 1.79\n", nodeset)
    with pytest.raises(NetError, match="holds row0_column0_q at 0.900"):
        _held("v(xblock.row0_column0_q) = 0.9\nv(xblock.row0_column0_qb) = 0.9\n", nodeset)
    with pytest.raises(NetError, match="no level for row0_column0_qb"):
        _held("v(xblock.row0_column0_q) = 0.0\n", nodeset)
    with pytest.raises(NetError, match="no level"):
        _held("v(xblock.row0_column0_q) = 0.0\nv(xblock.row0_column0_qb) = x\n", nodeset)


def test_the_load_run_checks_its_nodeset(tmp_path):
    bias = {"A": 1.8, "B": 1.8, "VSS": 0}
    assert load_ff(_case("block.spice"), "block", "A", bias, {"A__n1": 1.8}, tmp_path / "held") == \
        pytest.approx(3.5, rel=0.01)
    with pytest.raises(NetError, match="holds A__n1 at 1.800"):
        load_ff(_case("block.spice"), "block", "A", bias, {"A__n1": 0.0}, tmp_path / "missed")
