"""Crosstalk onto a floating read bit line from the macro's routes, from the extracted sram8x8 and array8x8."""

import argparse
import sys

from .netcap import NetError, couplings_ff, load_ff, ports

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lertile.crosstalk")
    parser.add_argument("--macro", default="build/extracted/sram8x8.spice")
    parser.add_argument("--array", default="build/extracted/array8x8.spice")
    args = parser.parse_args(argv)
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
