"""One write of 0xA5 into row 7 of sram8x8 and then one read of it at tt, in one ngspice run at the recommended
timing of cells/sram8x8_timing.toml, drawn as the write's and the read's traces with each limit marked.

Run from the project's root after python -m lertile.timing --write: .venv/bin/python doc/pictures/sram8x8_timing.py
The extracted macro takes several minutes. With --twin it runs the twin for a quick look and draws into its run
folder under build/, so that the document's picture always comes from the extraction.
"""

import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lertile import timing  # noqa: E402
from lertile.kick import corners  # noqa: E402
from lertile.measure import MeasureError, read_wrdata  # noqa: E402
from lertile.simulate import SimulationError, batch  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
RUNS = BUILD / "sram8x8_timing"
OUT = Path(__file__).resolve().parent / "sram8x8_timing.png"
CORNER = "tt"
ROW, COLUMN = 7, 0
WORD = 0xA5
# DOUT starts at the complement so that the read moves it
DOUT_BEFORE = 0x5A
# the first pin moves this long after the run starts
LEAD = 0.3e-9
# between the steps that the table does not time
GAP = 0.3e-9
# after the last precharge, to show the held node back at VDD
TAIL = 0.5e-9
# macro_deck supplies VREF this far under VDD
REFERENCE_UNDER = 0.25
# each lane draws 0 to VDD over this share of its height, leaving room for the marks above
SPAN = 0.6
TRACE = "#4a6fa5"
COMPLEMENT = "#c8553d"
MARK = "#333333"
GUIDE = "#c8c8c8"
NAMES = {"wl_pulse": "WL pulse", "din_setup": "DIN setup", "we_setup": "WE setup", "din_hold": "DIN hold",
         "we_hold": "WE hold", "rwl_to_sae": "RWL to SAE", "sae_to_dout": "SAE to DOUT", "precharge": "precharge"}


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def recommended(path):
    """The recommended timing of the table in seconds, by limit."""
    try:
        found = timing.read_table(path)
    except FileNotFoundError:
        raise SystemExit(f"no timing table at {shown(path)}; run python -m lertile.timing --write") from None
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"{shown(path)}: is not TOML ({error})") from None
    times = found.get("recommended", {})
    missing = [f"{limit}_ps" for limit in timing.LIMITS if not isinstance(times.get(f"{limit}_ps"), (int, float))]
    if missing:
        raise SystemExit(f"{shown(path)}: [recommended] gives no {', '.join(missing)}")
    return {limit: times[f"{limit}_ps"] * 1e-12 for limit in timing.LIMITS}


def sequence(limits):
    """The pins of the write and the read, the times of their steps, and the run's end."""
    # a negative setup or hold is drawn at 0, since the user keeps DIN and WE stable around the pulse
    drawn = {limit: max(0.0, limits[limit]) for limit in ("din_setup", "we_setup", "din_hold", "we_hold")}
    steps = {"rise": LEAD + max(drawn["din_setup"], drawn["we_setup"])}
    steps["din_on"] = steps["rise"] - drawn["din_setup"]
    steps["we_on"] = steps["rise"] - drawn["we_setup"]
    steps["fall"] = steps["rise"] + limits["wl_pulse"]
    steps["din_held"] = steps["fall"] + drawn["din_hold"]
    steps["we_off"] = steps["fall"] + drawn["we_hold"]
    steps["precharge_on"] = steps["we_off"] + GAP
    steps["precharge_off"] = steps["precharge_on"] + limits["precharge"]
    steps["read"] = steps["precharge_off"] + GAP
    steps["sae_on"] = steps["read"] + limits["rwl_to_sae"]
    steps["sae_off"] = steps["sae_on"] + limits["sae_to_dout"]
    # the read pin may return high once SAE has isolated the amplifiers' inputs
    steps["rwl_off"] = (steps["sae_on"] + steps["sae_off"]) / 2
    steps["precharged"] = steps["sae_off"] + limits["precharge"]
    pins = {f"WL{ROW}": (0, [steps["rise"], steps["fall"]]), "WE": (0, [steps["we_on"], steps["we_off"]]),
            "PRE_N": (1, [steps["precharge_on"], steps["precharge_off"], steps["sae_off"], steps["precharged"]]),
            f"RWL{ROW}": (1, [steps["read"], steps["rwl_off"]]), "SAE": (0, [steps["sae_on"], steps["sae_off"]])}
    for column in range(timing.COLUMNS):
        pins[f"DIN{column}"] = (0, [steps["din_on"]] if timing.bit(WORD, column) else [])
    return pins, steps, steps["precharged"] + TAIL


def probes(netlist):
    return {"WE": "v(we)", f"DIN{COLUMN}": f"v(din{COLUMN})", f"WL{ROW}": f"v(wl{ROW})",
            f"WL_LINE{ROW}": f"v({netlist.node(f'wl_line{ROW}')})", "Q": netlist.cell(ROW, COLUMN, "q"),
            "QB": netlist.cell(ROW, COLUMN, "qb"), "PRE_N": "v(pre_n)", f"RWL{ROW}": f"v(rwl{ROW})",
            f"RBL{COLUMN}": f"v({netlist.node(f'rbl{COLUMN}')})", "HP": netlist.held(COLUMN), "SAE": "v(sae)",
            f"DOUT{COLUMN}": f"v(dout{COLUMN})"}


def simulate(netlist, corner, folder, pins, end):
    """The run's time and traces by name, checked that the write took and that DOUT ends high."""
    names = probes(netlist)
    text = timing.macro_deck(netlist, "sram8x8_timing", corner, pins, [0] * timing.ROWS, end, list(names.values()),
                             dout=DOUT_BEFORE)
    try:
        batch(folder, text)
        vectors = read_wrdata(Path(folder) / "sram8x8_timing.txt", list(names.values()))
    except (SimulationError, MeasureError) as error:
        raise SystemExit(str(error)) from None
    time = vectors["scale"]
    # the deck gives the end to six digits
    if time[-1] < float(f"{end:.6g}") * (1 - 1e-9):
        raise SystemExit(f"{shown(folder)}: the run ends at {time[-1]:.4g} s, before the sequence's {end:.4g} s")
    traces = {name: vectors[vector] for name, vector in names.items()}
    vdd, last = corner["vdd"], time >= end - timing.WINDOW
    difference = traces["Q"][last] - traces["QB"][last]
    if not np.all(difference > timing.SETTLED * vdd):
        raise SystemExit(f"{shown(folder)}: the cell in row {ROW} and column {COLUMN} ends with Q - QB between "
                         f"{difference.min():.3f} and {difference.max():.3f} V, so the write of 1 did not take")
    dout = traces[f"DOUT{COLUMN}"]
    if not np.all(dout[last] > timing.VALID * vdd):
        raise SystemExit(f"{shown(folder)}: DOUT{COLUMN} ends between {dout[last].min():.3f} and "
                         f"{dout[last].max():.3f} V, so the read of 1 did not give a valid 1")
    return time, traces


def label(limit, value):
    text = f"{NAMES[limit]} {value * 1e12:.0f} ps"
    return text + ", drawn at 0" if value < 0 else text


def lanes(axes, time, traces, rows, vdd, window):
    """Each row a lane of its traces, the first at the top, over the window in seconds."""
    inside = (time >= window[0]) & (time <= window[1])
    place = {}
    for index, (name, curves) in enumerate(rows):
        base = len(rows) - 1 - index
        place[name] = base
        for trace, colour in curves:
            level = base + SPAN * traces[trace][inside] / vdd
            axes.plot(time[inside] * 1e9, level, color=colour, linewidth=1.1)
            if len(curves) > 1:
                axes.text(window[1] * 1e9, level[-1], f" {trace}", fontsize=7, color=colour, va="center")
    axes.set_yticks([place[name] + SPAN / 2 for name, _ in rows], [name for name, _ in rows], fontsize=8)
    axes.set_ylim(-0.15, len(rows))
    axes.set_xlim(window[0] * 1e9, window[1] * 1e9)
    axes.tick_params(axis="x", labelsize=8)
    axes.spines[["top", "right", "left"]].set_visible(False)
    axes.tick_params(axis="y", length=0)
    return place


def mark(axes, base, start, end, text, side="after"):
    """A limit from start to end in seconds over the lane at base, labelled after its end, before its start or above
    its middle, with guides down the panel."""
    height = base + SPAN + 0.12
    for at in (start, end):
        axes.axvline(at * 1e9, color=GUIDE, linewidth=0.6, linestyle=":", zorder=0)
    if end > start:
        axes.annotate("", (end * 1e9, height), (start * 1e9, height),
                      arrowprops={"arrowstyle": "<->", "color": MARK, "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0})
    if side == "before":
        axes.text(start * 1e9, height, text + " ", fontsize=7, color=MARK, va="center", ha="right")
    elif side == "above":
        axes.text((start + end) / 2 * 1e9, height + 0.04, text, fontsize=7, color=MARK, va="bottom", ha="center")
    else:
        axes.text(end * 1e9, height, " " + text, fontsize=7, color=MARK, va="center", ha="left")


def draw(time, traces, steps, limits, vdd, title, out):
    figure, (write, read) = plt.subplots(2, 1, figsize=(7, 7.5), dpi=120, height_ratios=(5, 6))
    place = lanes(write, time, traces, [("WE", [("WE", TRACE)]), (f"DIN{COLUMN}", [(f"DIN{COLUMN}", TRACE)]),
                                        (f"WL{ROW}", [(f"WL{ROW}", TRACE)]),
                                        (f"WL_LINE{ROW}", [(f"WL_LINE{ROW}", TRACE)]),
                                        ("Q, QB", [("Q", TRACE), ("QB", COMPLEMENT)])],
                  vdd, (0.0, steps["precharge_on"]))
    mark(write, place["WE"], steps["we_on"], steps["rise"], label("we_setup", limits["we_setup"]), "before")
    mark(write, place[f"DIN{COLUMN}"], steps["din_on"], steps["rise"], label("din_setup", limits["din_setup"]),
         "before")
    mark(write, place[f"WL{ROW}"], steps["rise"], steps["fall"], label("wl_pulse", limits["wl_pulse"]))
    mark(write, place["WE"], steps["fall"], steps["we_off"], label("we_hold", limits["we_hold"]))
    mark(write, place[f"DIN{COLUMN}"], steps["fall"], steps["din_held"], label("din_hold", limits["din_hold"]))
    write.set_title(f"write of 0x{WORD:02X} into row {ROW}, Q and QB of column {COLUMN}", fontsize=10)
    place = lanes(read, time, traces, [("PRE_N", [("PRE_N", TRACE)]), (f"RWL{ROW}", [(f"RWL{ROW}", TRACE)]),
                                       (f"RBL{COLUMN}", [(f"RBL{COLUMN}", TRACE)]), (f"HP{COLUMN}", [("HP", TRACE)]),
                                       ("SAE", [("SAE", TRACE)]), (f"DOUT{COLUMN}", [(f"DOUT{COLUMN}", TRACE)])],
                  vdd, (steps["precharge_on"] - GAP / 2, time[-1]))
    reference = place[f"HP{COLUMN}"] + SPAN * (vdd - REFERENCE_UNDER) / vdd
    read.axhline(reference, color=GUIDE, linewidth=0.8, linestyle="--", zorder=0)
    read.text(time[-1] * 1e9, reference, "VREF ", fontsize=7, color=MARK, va="top", ha="right")
    mark(read, place["SAE"], steps["read"], steps["sae_on"], label("rwl_to_sae", limits["rwl_to_sae"]), "above")
    mark(read, place[f"DOUT{COLUMN}"], steps["sae_on"], steps["sae_off"], label("sae_to_dout", limits["sae_to_dout"]),
         "above")
    mark(read, place["PRE_N"], steps["sae_off"], steps["precharged"], label("precharge", limits["precharge"]), "above")
    read.set_title(f"read of row {ROW}, DOUT{COLUMN} starting at {timing.bit(DOUT_BEFORE, COLUMN)}", fontsize=10)
    read.set_xlabel("time (ns)", fontsize=9)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/pictures/sram8x8_timing.py")
    parser.add_argument("--twin", action="store_true", help="the macro's twin in place of its extraction")
    parser.add_argument("--table", default=str(timing.TABLE), help="the timing table to draw")
    args = parser.parse_args(argv)
    limits = recommended(args.table)
    netlist = timing.twin(BUILD) if args.twin else timing.extracted(BUILD)
    missing = [path for path in netlist.files if not Path(path).is_file()]
    if missing:
        raise SystemExit(f"{' '.join(str(shown(path)) for path in missing)} missing; run make build and signoff "
                         "extract signoff/sram9t.toml sram8x8")
    kind = "twin" if args.twin else "extracted"
    folder = RUNS / kind
    corner = corners()[CORNER]
    pins, steps, end = sequence(limits)
    time, traces = simulate(netlist, corner, folder, pins, end)
    out = folder / OUT.name if args.twin else OUT
    draw(time, traces, steps, limits, corner["vdd"],
         f"sram8x8 {kind} at {CORNER}, {corner['vdd']:g} V, {corner['temp']:g} C, the recommended timing of "
         f"{shown(args.table)}", out)
    print(f"row {ROW} column {COLUMN} ends with Q - QB {traces['Q'][-1] - traces['QB'][-1]:.3f} V and DOUT{COLUMN} at "
          f"{traces[f'DOUT{COLUMN}'][-1]:.3f} V; wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
