"""The latch-type sense amplifier: pass devices and hold gates on both inputs, a StrongARM latch on a delayed
tail, output inverters and a set-reset latch that holds DOUT while SAE is low."""

from ..device import DiffRow, Gate, Node
from ..netlist import Subcircuit
from ..primitives.common_centroid import common_centroid_pair
from ..primitives.interdigitated import interdigitated_pair
from ..primitives.series_stack import device_size

PORTS = ["INP", "INN", "SAE", "OUT", "OUTB", "DOUT", "VDD", "VSS"]
SIZED = ("pass", "hold", "input", "latch_n", "latch_p", "tail", "reset", "delay_n", "delay_p", "output_n",
         "output_p", "nor_n", "nor_p")

# each matched part's ports, as the amplifier's nets
HOLD_NETS = {"GA": "HP", "GB": "HN", "DA": "VSS", "DB": "VSS", "S": "VSS"}
INPUT_NETS = {"GA": "HP", "GB": "HN", "DA": "P", "DB": "Q", "S": "T"}
LATCH_N_NETS = {"GA": "Y", "GB": "X", "DA": "X", "DB": "Y", "SA": "P", "SB": "Q"}
LATCH_P_NETS = {"GA": "Y", "GB": "X", "DA": "X", "DB": "Y", "S": "VDD"}

# the other devices: name, kind, role, drain, gate, source
SINGLES = [
    ("delay_n0", "nfet", "delay_n", "SAEB", "SAE", "VSS"),
    ("delay_p0", "pfet", "delay_p", "SAEB", "SAE", "VDD"),
    ("delay_n1", "nfet", "delay_n", "SAED", "SAEB", "VSS"),
    ("delay_p1", "pfet", "delay_p", "SAED", "SAEB", "VDD"),
    ("tail", "nfet", "tail", "T", "SAED", "VSS"),
    ("reset_x", "pfet", "reset", "X", "SAED", "VDD"),
    ("reset_y", "pfet", "reset", "Y", "SAED", "VDD"),
    ("output_n", "nfet", "output_n", "OUT", "X", "VSS"),
    ("output_p", "pfet", "output_p", "OUT", "X", "VDD"),
    ("outputb_n", "nfet", "output_n", "OUTB", "Y", "VSS"),
    ("outputb_p", "pfet", "output_p", "OUTB", "Y", "VDD"),
    # DOUTB = NOR(OUT, DOUT) and DOUT = NOR(OUTB, DOUTB)
    ("set_n0", "nfet", "nor_n", "DOUTB", "OUT", "VSS"),
    ("set_n1", "nfet", "nor_n", "DOUTB", "DOUT", "VSS"),
    ("set_p0", "pfet", "nor_p", "DOUTB", "OUT", "NS"),
    ("set_p1", "pfet", "nor_p", "NS", "DOUT", "VDD"),
    ("reset_n0", "nfet", "nor_n", "DOUT", "OUTB", "VSS"),
    ("reset_n1", "nfet", "nor_n", "DOUT", "DOUTB", "VSS"),
    ("reset_p0", "pfet", "nor_p", "DOUT", "OUTB", "NR"),
    ("reset_p1", "pfet", "nor_p", "NR", "DOUTB", "VDD"),
]


def sizes_of(sizes):
    """Every role's checked (w, l), with the pass fingers, hold units, input patterns and latch pattern."""
    found = {}
    for role in SIZED:
        try:
            found[role] = device_size(f"senseamp {role}", sizes[role]["w"], sizes[role]["l"])
        except (KeyError, TypeError) as error:
            raise ValueError(f"senseamp sizes: {role} needs w and l ({error})") from error
    try:
        found["fingers"] = int(sizes["pass"]["fingers"])
        found["units"] = int(sizes["hold"]["units"])
        found["latch_p_units"] = int(sizes["latch_p"]["units"])
        found["patterns"] = tuple(sizes["input"]["patterns"])
        found["pattern"] = str(sizes["latch_n"]["pattern"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"senseamp sizes: pass fingers, hold and latch_p units, input patterns and latch_n "
                         f"pattern are needed ({error})") from error
    if found["fingers"] < 1:
        raise ValueError(f"senseamp sizes: pass fingers must be at least 1, not {found['fingers']}")
    if set(found["pattern"]) != {"A", "B"}:
        raise ValueError(f"senseamp sizes: the latch_n pattern holds units of A and B, not {found['pattern']!r}")
    return found


def split_items(pattern, w, l, body):
    """A dummy, then units of two fingers about a drain in the pattern's order, each device with its own
    sources, a dummy wherever the device changes, and a dummy at the end."""
    items = [Node(body), Gate("dummy_left", body, w, l)]
    counts = {"A": 0, "B": 0}
    previous = None
    isolating = 0
    for side in pattern:
        if previous is not None and side != previous:
            items += [Node(f"S{previous}"), Gate(f"isolate{isolating}", body, w, l)]
            isolating += 1
        name, first = side.lower(), counts[side]
        counts[side] += 2
        items += [Node(f"S{side}"), Gate(f"{name}{first}", f"G{side}", w, l), Node(f"D{side}"),
                  Gate(f"{name}{first + 1}", f"G{side}", w, l, drain_right=False)]
        previous = side
    items += [Node(f"S{previous}"), Gate("dummy_right", body, w, l, drain_right=False), Node(body)]
    return items


def _renamed(twin, prefix, devices, nets):
    for name, kind, drain, gate, source, body, w, l in devices:
        twin.add(f"{prefix}_{name}", kind, nets.get(drain, drain), nets.get(gate, gate), nets.get(source, source),
                 body, w, l)


def matched_parts(found):
    """The matched parts as drawn by the primitives, each with its map from the part's ports to the nets."""
    hold = interdigitated_pair("nfet", *found["hold"], units=found["units"], name="senseamp_hold")
    pair = common_centroid_pair("nfet", *found["input"], patterns=found["patterns"], name="senseamp_input")
    latch_p = interdigitated_pair("pfet", *found["latch_p"], units=found["latch_p_units"], name="senseamp_latch_p")
    return {"hold": (hold, HOLD_NETS), "input": (pair, INPUT_NETS), "latch_p": (latch_p, LATCH_P_NETS)}


def twin(sizes, name="senseamp"):
    """The flat schematic, built from the same parts and sizes as the layout."""
    found = sizes_of(sizes)
    circuit = Subcircuit(name, list(PORTS))
    w, l = found["pass"]
    for side, net, held in (("p", "INP", "HP"), ("n", "INN", "HN")):
        row = DiffRow("pfet", _pass_items(found["fingers"], w, l, net, held, side), 0, 0)
        row.add_to(circuit)
    for prefix, (part, nets) in matched_parts(found).items():
        _renamed(circuit, prefix, [(d.name, d.kind, d.drain, d.gate, d.source, d.body, d.w, d.l)
                                   for d in part.twin.devices], nets)
    latch = DiffRow("nfet", split_items(found["pattern"], *found["latch_n"], "VSS"), 0, 0)
    _renamed(circuit, "latch_n", latch.devices(), LATCH_N_NETS)
    for device, kind, role, drain, gate, source in SINGLES:
        circuit.add(device, kind, drain, gate, source, "VSS" if kind == "nfet" else "VDD", *found[role])
    return circuit


def _pass_items(fingers, w, l, outer, held, side):
    """fingers gates of one pass device in a strip, their nodes alternating between the outer net and the
    held node."""
    items = [Node(outer)]
    for finger in range(fingers):
        drain_right = finger % 2 == 0
        items += [Gate(f"pass_{side}{finger}", "SAE", w, l, drain_right=drain_right),
                  Node(held if drain_right else outer)]
    return items
