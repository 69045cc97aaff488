"""The capacitance of a net in an extracted netlist, as Magic wrote its wiring and as an AC run sees its load,
and the resistance of its wiring between two nodes."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from .simulate import Run, deck

FREQUENCY = 1e6
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetError(Exception):
    pass


def _lines(path, subckt):
    """The element lines of one subcircuit, continuation lines joined, and its ports."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetError(f"{path}: {error.strerror}") from error
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, body = None, []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            ports, body = words[2:], []
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(words)
    raise NetError(f"{path}: no whole subcircuit {subckt}")


def ports(path, subckt):
    """The ports of one subcircuit of a netlist, in order."""
    return _lines(path, subckt)[0]


def _value(words, path):
    if len(words) != 4 or not NUMBER.match(words[3]):
        raise NetError(f"{path}: unreadable element line: {' '.join(words)}")
    return float(words[3])


def nodes(path, subckt, net):
    """The nodes that wire resistors join to the net's port node."""
    return _members(*_lines(path, subckt), net, path, subckt)


def _members(ports, body, net, path, subckt):
    if net not in ports:
        raise NetError(f"{path}: {net} is not a port of {subckt}")
    return _joined(body, {net}, path)


def _joined(body, seeds, path):
    """The seeds and every node that wire resistors join to them."""
    joins = {}
    for words in body:
        if words[0][0] in "Rr":
            _value(words, path)
            joins.setdefault(words[1], set()).add(words[2])
            joins.setdefault(words[2], set()).add(words[1])
    found, waiting = set(seeds), list(seeds)
    while waiting:
        for other in joins.get(waiting.pop(), ()):
            if other not in found:
                found.add(other)
                waiting.append(other)
    return found


def _name(node):
    """The net a node of Magic's belongs to, from the label its name begins with."""
    return node.split("__")[0].upper()


def _nodes_of(body, net):
    """Every node of the wiring that Magic named after the net, by name alone."""
    return {node for words in body if words[0][0] in "CcRr" for node in words[1:3] if _name(node) == net.upper()}


def couplings_ff(path, subckt, net):
    """Every wiring capacitor between the net and another net, summed by that net's name, in fF; a capacitor to
    ground counts under 0. The net need not be a port."""
    _, body = _lines(path, subckt)
    named = {}
    for words in body:
        if words[0][0] in "CcRr":
            for node in words[1:3]:
                named.setdefault(node, _name(node))
    seeds = _nodes_of(body, net)
    if not seeds:
        raise NetError(f"{path}: no node of {net} in {subckt}")
    members = _joined(body, seeds, path)
    found = {}
    for words in body:
        if words[0][0] in "Cc":
            value = _value(words, path)
            inside = [node in members for node in words[1:3]]
            if inside[0] != inside[1]:
                other = words[2] if inside[0] else words[1]
                name = named[other]
                found[name] = found.get(name, 0.0) + value * 1e15
    if not found:
        raise NetError(f"{path}: no wiring capacitor touches {net}")
    return found


def wiring_ff(path, subckt, net):
    """Every wiring capacitor with one side on the net, to ground or to another net, in fF."""
    ports, body = _lines(path, subckt)
    members = _members(ports, body, net, path, subckt)
    total, count = 0.0, 0
    for words in body:
        if words[0][0] in "Cc":
            value = _value(words, path)
            if (words[1] in members) != (words[2] in members):
                total += value
                count += 1
    if count == 0:
        raise NetError(f"{path}: no wiring capacitor touches {net}")
    return total * 1e15


def resistance_ohm(path, subckt, first, second):
    """The effective resistance in ohms between two nodes that wire resistors join, from the conductance matrix
    of the resistors of their net with the first node grounded. Node names match in any case, as SPICE reads
    them."""
    _, body = _lines(path, subckt)
    wires = []
    for words in body:
        if words[0][0] in "Rr":
            if _value(words, path) <= 0:
                raise NetError(f"{path}: resistor of no positive value: {' '.join(words)}")
            wires.append([words[0], words[1].lower(), words[2].lower(), words[3]])
    touched = {node for words in wires for node in words[1:3]}
    for node in (first, second):
        if node.lower() not in touched:
            raise NetError(f"{path}: no resistor of {subckt} reaches {node}")
    ground, probe = first.lower(), second.lower()
    members = _joined(wires, {ground}, path)
    if probe not in members:
        raise NetError(f"{path}: no resistors join {first} and {second}")
    if probe == ground:
        return 0.0
    # conductance matrix without the ground row
    index = {node: number for number, node in enumerate(sorted(members - {ground}))}
    matrix = np.zeros((len(index), len(index)))
    for words in wires:
        if words[1] in members:
            siemens = 1 / float(words[3])
            ends = [index.get(node) for node in words[1:3]]
            for one, other in (ends, ends[::-1]):
                if one is not None:
                    matrix[one, one] += siemens
                    if other is not None:
                        matrix[one, other] -= siemens
    # one ampere into the probe
    current = np.zeros(len(index))
    current[index[probe]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[probe]])


# a node set by .nodeset counts as held once it is this close to the level set, in volts
HELD = 0.1


def load_deck(path, subckt, net, bias, nodeset=None, corner=("tt", 1.8, 27), klu=False):
    """An AC run at the corner (process, VDD, temperature) that drives the net alone and holds every other port
    at its bias; an operating point first prints each node that the nodeset sets."""
    ports, _ = _lines(path, subckt)
    missing = [port for port in ports if port not in bias]
    if missing:
        raise NetError(f"no bias for the ports {' '.join(missing)} of {subckt}")
    body = [f"xblock {' '.join(ports)} {subckt}"]
    for port in ports:
        drive = " ac 1" if port == net else ""
        body.append(f"vport_{port} {port} 0 dc {bias[port]}{drive}")
    if klu:
        body.append(".options klu")
    body.append(".control")
    if nodeset:
        body.insert(-1, ".nodeset " + " ".join(f"v(xblock.{node})={value}" for node, value in nodeset.items()))
        # into a file of its own, since the model's warnings on stderr can split a line of the log
        body += ["op", f"print {' '.join(f'v(xblock.{node})' for node in nodeset)} > held.txt"]
    body += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             f"let load = -imag(i(vport_{net})) / (2 * pi * {FREQUENCY:g})",
             "print load", ".endc"]
    return deck(f"load of {net}", body, [str(Path(path).resolve())], *corner)


def _held(text, nodeset):
    """Refuses an operating point where a node that the nodeset sets is not near its level, from what print
    wrote of the nodes."""
    found = {name.lower(): value for name, value in re.findall(r"^v\(xblock\.(\S+)\)\s*=\s*(\S+)\s*$", text, re.M)}
    for node, value in nodeset.items():
        level = found.get(node.lower())
        if level is None or not NUMBER.match(level):
            raise NetError(f"the operating point printed no level for {node}")
        if abs(float(level) - value) > HELD:
            raise NetError(f"the operating point holds {node} at {float(level):.3f} V, where the nodeset "
                           f"set {value:g} V")


def exposed(path, subckt, net, folder):
    """A copy of the netlist in folder whose subcircuit has an inner net as one more port, named as the net."""
    text = Path(path).read_text()
    _, body = _lines(path, subckt)
    nodes = sorted(_nodes_of(body, net))
    if not nodes:
        raise NetError(f"{path}: no node of {net} in {subckt}")
    node = nodes[0]
    lines = text.split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subckt:
            lines[index] = line + f" {node}"
            break
    copy = Path(folder, Path(path).name)
    copy.write_text("\n".join(lines))
    return str(copy), node


def load_ff(path, subckt, net, bias, nodeset=None, folder=None, corner=("tt", 1.8, 27), inner_bias=None,
            klu=False):
    """The whole capacitance that the net presents, wiring, junctions and gates, in fF. A net that is not a
    port is driven at inner_bias through a copy of the netlist that makes it one."""
    with tempfile.TemporaryDirectory() as scratch:
        if inner_bias is not None:
            path, node = exposed(path, subckt, net, scratch)
            bias = dict(bias, **{node: inner_bias})
            net = node
        text = load_deck(path, subckt, net, bias, nodeset, corner, klu)
        log = Run(folder or scratch, text).finish()
        if nodeset:
            held = Path(folder or scratch, "held.txt")
            if not held.is_file():
                raise NetError(f"the operating point wrote no {held}")
            _held(held.read_text(), nodeset)
    found = re.findall(r"^load\s*=\s*(\S+)", log, re.M)
    if len(found) != 1 or not NUMBER.match(found[0]):
        raise NetError(f"the AC run printed no single load for {net}")
    value = float(found[0]) * 1e15
    if not math.isfinite(value) or value <= 0:
        raise NetError(f"the AC run gave {value} fF for {net}")
    return value


def core_bias(ports, vdd=1.8):
    """Hold: word lines low, read word lines and every bit line at VDD."""
    bias = {}
    for port in ports:
        low = port == "VSS" or re.fullmatch(r"WL\d+", port)
        bias[port] = 0 if low else vdd
    return bias


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lertile.netcap")
    parser.add_argument("netlist")
    parser.add_argument("subckt")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--rows", type=int, default=8)
    parser.add_argument("--columns", type=int, default=8)
    parser.add_argument("--prefix", default="", help="the core's instance path in the netlist's node names, xcore_ "
                        "for array8x8")
    args = parser.parse_args(argv)
    bias = core_bias(ports(args.netlist, args.subckt))
    # every cell holds Q = 0, which turns each read device's gate on
    nodeset = {}
    for row in range(args.rows):
        for column in range(args.columns):
            nodeset[f"{args.prefix}row{row}_column{column}_q"] = 0
            nodeset[f"{args.prefix}row{row}_column{column}_qb"] = 1.8
    print(f"{'net':8} {'wiring fF':>10} {'load fF':>10}")
    for net in args.nets:
        print(f"{net:8} {wiring_ff(args.netlist, args.subckt, net):10.2f} "
              f"{load_ff(args.netlist, args.subckt, net, bias, nodeset):10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
