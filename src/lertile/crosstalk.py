"""Crosstalk onto a floating read bit line from the macro's routes, from the extracted sram8x8 and array8x8."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kick import corners
from .measure import MeasureError, crossing, read_wrdata

from .netcap import NetError, couplings_ff, load_ff, ports
from .simulate import batch
from .timing import PRECHARGE_END, READ_AT, ROWS, extracted, macro_deck, read_table

# the read budget's share for crosstalk onto a floating RBL that reads 1
LIMIT_MV = 10.0
# a neighbour that reads 0 with its other cells off falls from VDD nearly to 0 V before SAE, most at ff
SWING_V = 1.98
SUPPLIES = {"VDD", "VSS", "0", "GND"}
COLUMNS = 8
# the array's nets inside the macro carry the array's instance name, and its word-line pins are the lines
ARRAY_PREFIX = "XARRAY_"
RENAMED = {f"WL{row}": f"WL_LINE{row}" for row in range(8)}


def signal(couplings):
    return {net: value for net, value in couplings.items() if net not in SUPPLIES}


def added(macro, array):
    """The couplings the macro adds to those of the array alone, by the macro's names. The extraction in the
    larger context may find a little less coupling to a net of the array than the array alone, and such a
    difference counts as none rather than offsetting another."""
    found = {}
    for net, value in macro.items():
        name = net[len(ARRAY_PREFIX):] if net.startswith(ARRAY_PREFIX) else net
        found[name] = found.get(name, 0.0) + value
    for net, value in array.items():
        name = RENAMED.get(net, net)
        found[name] = found.get(name, 0.0) - value
    return {net: max(value, 0.0) for net, value in found.items()}


def crosstalk_mv(couplings, load, swing=SWING_V):
    if load <= 0:
        raise NetError(f"a load of {load} fF")
    return sum(signal(couplings).values()) * swing / load * 1e3


def column_figure(column, macro, array, load, line):
    """A column's added signal couplings and crosstalk in mV, from its line's couplings in the macro and in the
    array alone, its load with the amplifier's input and its load with the pass device off. A line that carries
    less wiring than the array's column, or whose load does not grow when the pass device joins the amplifier's
    input, is not the macro's read line."""
    if sum(macro.values()) < sum(array.values()):
        raise NetError(f"RBL{column} carries {sum(macro.values()):.2f} fF of wiring in the macro, less than the "
                       f"{sum(array.values()):.2f} fF of the array's column")
    if not load > line:
        raise NetError(f"RBL{column} loads {load:.2f} fF with the amplifier's input and {line:.2f} fF without it")
    extra = added(signal(macro), signal(array))
    # the open pass device joins the line's own held node to it until SAE rises
    extra.pop(f"XCOLUMN{column}_SENSEAMP_HP", None)
    return extra, crosstalk_mv(extra, load)


def worst(figures):
    """The column with the largest figure, and the figure."""
    if not figures:
        raise NetError("no column was measured")
    column = max(figures, key=lambda key: figures[key])
    return column, figures[column]


def judge(figures, limit=LIMIT_MV):
    column, value = worst(figures)
    if value > limit:
        raise NetError(f"column {column} takes {value:.2f} mV of crosstalk, over the budget's {limit:g} mV")
    return column, value


def macro_bias(names, vdd):
    bias = {}
    for port in names:
        if port == "VSS" or port.startswith("WL") or port.startswith("DIN") or port in ("WE", "SAE"):
            bias[port] = 0
        elif port == "VREF":
            bias[port] = vdd - 0.25
        else:
            bias[port] = vdd
    return bias


# the transient reads row READ_ROW, with every other cell holding 1 so that its read device is off
READ_ROW = 0
ALL_ONES = 0xFF


@dataclass(frozen=True)
class Transient:
    """Volts at the sample: the victim's drop beside falling neighbours against that beside still ones, each net's
    fall between the two runs, and the sample's time after the read pin's 50% point in seconds."""

    drop: float
    falls: dict
    sample: float


def transient_decks(netlist, corner, victim, sample):
    """The two reads of the transient, the victim's column reading 1 while the others read 0 and while they read
    1, and the end of both runs."""
    end = READ_AT + sample + 0.2e-9
    pins = {"PRE_N": (0, [PRECHARGE_END]), f"RWL{READ_ROW}": (1, [READ_AT])}
    probes = ([f"v(rwl{READ_ROW})"] + [f"v({netlist.node(f'rbl{column}')})" for column in range(COLUMNS)]
              + [netlist.held(column) for column in range(COLUMNS)])
    decks = {}
    for case, word in (("falling", 1 << victim), ("still", ALL_ONES)):
        data = [word if row == READ_ROW else ALL_ONES for row in range(ROWS)]
        decks[case] = macro_deck(netlist, case, corner, pins, data, end, probes)
    return decks, probes, end


def transient_drop(falling, still, probes, vdd, victim, sample, end):
    """The victim's held node in the falling run under that in the still run, sample after the read pin falls,
    and every probed net's fall between the two runs then."""
    levels = []
    for path in (falling, still):
        vectors = read_wrdata(path, probes)
        time = vectors["scale"]
        if time[-1] < end * (1 - 1e-9):
            raise MeasureError(f"{path}: ends at {time[-1]:.4g} s, before the read's {end:.4g} s")
        start = crossing(time, vectors[probes[0]], vdd / 2, "fall")
        if start is None:
            raise MeasureError(f"{path}: the read pin never falls through half VDD")
        levels.append({name: float(np.interp(start + sample, time, vectors[name])) for name in probes[1:]})
    falls = {name: levels[1][name] - levels[0][name] for name in probes[1:]}
    held = probes[1 + COLUMNS + victim]
    return Transient(falls[held], falls, sample)


def formula_mv(couplings, falls, load):
    """The crosstalk that the couplings give for the falls of the nets they join, in mV over load in fF."""
    if load <= 0:
        raise NetError(f"a load of {load} fF")
    return sum(couplings.get(net, 0.0) * fall for net, fall in falls.items()) / load * 1e3


def net_name(probe):
    """The extracted netlist's name of the net a probe of the macro's instance reads."""
    return probe[len("v(xmacro."):-1].upper()


def transient(column, build, corner_name="ff", workers=2):
    """The second method: the two reads at a corner on the extracted macro, sampled at the recommended time from
    the read pin to SAE, and the formula on the couplings of the column's floating node to the nets probed."""
    netlist = extracted(build)
    macro = netlist.files[0]
    corner = corners()[corner_name]
    sample = read_table()["recommended"]["rwl_to_sae_ps"] * 1e-12
    decks, probes, end = transient_decks(netlist, corner, column, sample)
    folder = Path(build, "crosstalk", f"transient_{corner_name}_column{column}")
    with ThreadPoolExecutor(workers) as pool:
        for job in [pool.submit(batch, folder / case, text, reuse=True) for case, text in decks.items()]:
            job.result()
    found = transient_drop(folder / "falling" / "falling.txt", folder / "still" / "still.txt", probes,
                           corner["vdd"], column, sample, end)
    floating = {}
    for net in (f"RBL{column}", f"XCOLUMN{column}_SENSEAMP_HP"):
        for other, value in couplings_ff(macro, "sram8x8", net).items():
            floating[other] = floating.get(other, 0.0) + value
    falls = {net_name(probe): fall for probe, fall in found.falls.items()}
    for net in (f"RBL{column}", f"XCOLUMN{column}_SENSEAMP_HP"):
        falls.pop(net, None)
    bias = macro_bias(ports(macro, "sram8x8"), corner["vdd"])
    load = load_ff(macro, "sram8x8", f"RBL{column}", bias, corner=(corner["process"], corner["vdd"],
                   corner["temp"]), inner_bias=corner["vdd"], klu=True)
    return found, falls, floating, load


def print_transient(column, found, falls, floating, load):
    print(f"column {column} reads 1 beside columns that read 0, {found.sample * 1e12:.0f} ps after the read pin")
    print(f"{'net':28} {'fall mV':>8} {'coupling fF':>12} {'share mV':>9}")
    for net, fall in falls.items():
        print(f"{net:28} {fall * 1000:8.1f} {floating.get(net, 0.0):12.4f} "
              f"{floating.get(net, 0.0) * fall / load * 1e3:9.2f}")
    print(f"load with the amplifier's input {load:.2f} fF")
    print(f"formula on the probed nets {formula_mv(floating, falls, load):.2f} mV, transient "
          f"{found.drop * 1000:.2f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lertile.crosstalk")
    parser.add_argument("--macro", default="build/extracted/sram8x8.spice")
    parser.add_argument("--array", default="build/extracted/array8x8.spice")
    parser.add_argument("--transient", type=int, metavar="COLUMN",
                        help="read the column at ff on the extracted macro beside falling neighbours instead")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.transient is not None:
        print_transient(args.transient, *transient(args.transient, args.build))
        return 0
    names = ports(args.macro, "sram8x8")
    bias = macro_bias(names, SWING_V)
    figures, listed = {}, {}
    # with SAE high the pass device is off, and the line's own load compares with the array's column
    isolated = dict(bias, SAE=SWING_V)
    print(f"{'line':6} {'wiring fF':>9} {'line fF':>8} {'load fF':>8} {'array fF':>8} {'added fF':>8} "
          f"{'largest':>24} {'mV':>6}")
    for column in range(COLUMNS):
        net = f"RBL{column}"
        macro = couplings_ff(args.macro, "sram8x8", net)
        array = couplings_ff(args.array, "array8x8", net)
        load = load_ff(args.macro, "sram8x8", net, bias, corner=("ff", SWING_V, -40), inner_bias=SWING_V,
                       klu=True)
        line = load_ff(args.macro, "sram8x8", net, isolated, corner=("ff", SWING_V, -40), inner_bias=SWING_V,
                       klu=True)
        extra, figures[column] = column_figure(column, macro, array, load, line)
        listed[net] = extra
        largest = max(extra, key=lambda key: extra[key])
        print(f"{net:6} {sum(macro.values()):9.2f} {line:8.2f} {load:8.2f} {sum(signal(array).values()):8.2f} "
              f"{sum(extra.values()):8.2f} {largest:>18} {extra[largest]:.3f} {figures[column]:6.2f}")
    print("signal couplings the macro adds, in fF, over 0.005 fF")
    for net, extra in listed.items():
        shown = sorted(((name, value) for name, value in extra.items() if value > 0.005), key=lambda item: -item[1])
        print(f"{net}: " + ", ".join(f"{name} {value:.3f}" for name, value in shown))
    try:
        column, value = judge(figures)
    except NetError as error:
        print(f"crosstalk: {error}")
        return 1
    print(f"worst column {column}: {value:.2f} mV, within the budget's {LIMIT_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
