"""The macro's timing table: its limits on the extracted sram8x8 at the corners of the specification, each found by a
settled result (DR24), and the recommended timing that adds 20% to the worst corner's.

Run from the project's root after signoff extract signoff/sram9t.toml sram8x8: python -m lertile.timing
"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kick import chosen_corners, corner_parser
from .measure import MeasureError, crossing, read_wrdata
from .simulate import batch, deck

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "cells" / "sram8x8_timing.toml"
ROWS = COLUMNS = 8
INPUTS = ([f"WL{row}" for row in range(ROWS)] + [f"RWL{row}" for row in range(ROWS)] + ["PRE_N", "WE"]
          + [f"DIN{column}" for column in range(COLUMNS)] + ["SAE"])
PORTS = INPUTS + ["VREF"] + [f"DOUT{column}" for column in range(COLUMNS)] + ["VDD", "VSS"]
# the pins' edges, 0 to 100%, with each edge's 50% point at the time the sequence gives
EDGE = 50e-12
# a cell has settled once Q - QB ends past this share of VDD, with one sign over the run's last WINDOW; a cell
# that nearly flipped and fell back may still be short of it 600 ps after WL falls, so it is not asked to stay past
SETTLED = 0.9
WINDOW = 200e-12
# SAE may rise once the held node has swung this far below VDD
SWING = 0.5
# DOUT is valid past this share of VDD, or under its complement
VALID = 0.9
# the held node is back once it stays this close to VDD
BACK = 0.01
# a precharged node starts a read no further than this under VDD
PRECHARGED = 0.05
# the recommended timing adds this share of the worst corner's limit
MARGIN = 0.2
# the row farthest from the write drivers, which stand under the array
WRITTEN = 7
# a written row's word for each value written, over the complement in every cell
WORDS = {0: 0x00, 1: 0xFF}
# the rows at the two ends of the columns, farthest from the amplifiers and nearest them
READ_ROWS = (0, 7)
# the words read after the swing runs, so that each column reads a 0 and a 1
READ_WORDS = (0x55, 0xAA)
# bisection brackets and tolerance, in seconds
PULSE_BRACKET = (EDGE, 400e-12)
SETUP_HIGH = 250e-12
TOLERANCE = 2e-12
# the runs' largest time step; each pin's edge sets breakpoints that step more finely
STEP = 20e-12
# times of the write decks: WL rises at WRITE_AT, and the run goes on for TAIL after WL falls
WE_EARLY = 0.2e-9
WRITE_AT = 0.6e-9
RELEASE = 0.5e-9
TAIL = 0.8e-9
# a cell left near its separatrix may still be on its way 600 ps after WL falls, and is run again this long
LONG_TAIL = 3e-9
# times of the read decks
PRECHARGE_END = 0.5e-9
READ_AT = 0.8e-9
SWING_RUN = 4e-9
# the extracted amplifier took 1.65 ns from SAE to DOUT at tt in a trial read, against 0.9 ns for its twin
SAE_HIGH = 4.5e-9
RWL_BEFORE_SAE_FALLS = 0.3e-9
AFTER_SAE = 3e-9
STABLE = ("din_setup", "we_setup", "din_hold", "we_hold")
LIMITS = ("wl_pulse", "din_setup", "we_setup", "din_hold", "we_hold", "rwl_to_sae", "sae_to_dout", "precharge")
TITLES = {"wl_pulse": "Least WL pulse", "din_setup": "DIN setup before WL rises",
          "we_setup": "WE setup before WL rises", "din_hold": "DIN hold after WL falls",
          "we_hold": "WE hold after WL falls", "rwl_to_sae": "RWL to SAE", "sae_to_dout": "SAE to DOUT",
          "precharge": "Least PRE_N low after SAE falls"}


class Unsettled(MeasureError):
    """Cells that ended a run away from both of their states: their rows, and the words of the settled cells."""

    def __init__(self, message, rows, words=None):
        super().__init__(message)
        self.rows = rows
        self.words = words


@dataclass(frozen=True)
class Netlist:
    """The macro's netlist, the files it needs, and how it names a node inside a part."""

    files: tuple
    separator: str

    def node(self, *parts):
        return "xmacro." + self.separator.join(parts)

    def cell(self, row, column, node):
        return f"v({self.node('xarray', 'xcore', f'row{row}_column{column}_{node}')})"

    def held(self, column):
        return f"v({self.node(f'xcolumn{column}_senseamp', 'hp')})"


def extracted(build):
    return Netlist((str(Path(build, "extracted", "sram8x8.spice").resolve()),), "_")


def twin(build):
    parts = ("bitcell9t", "core8x8", "rwl_driver", "precharge", "array8x8", "wl_driver", "write_driver", "senseamp",
             "sram8x8")
    return Netlist(tuple(str(Path(build, "spice", f"{part}.spice").resolve()) for part in parts), ".")


def pwl(initial, changes):
    """A pin that starts at 0 or 1 and toggles at each time in changes, each edge centred on its time."""
    if not changes:
        return "{vdd}" if initial else "0"
    points, level, last = [(0.0, initial)], initial, EDGE / 2
    for at in sorted(changes):
        if at - EDGE / 2 < last:
            raise ValueError(f"a pin's edge at {at:.4g} s starts before its last one ends or before 0 s")
        points += [(at - EDGE / 2, level), (at + EDGE / 2, 1 - level)]
        level, last = 1 - level, at + EDGE / 2
    return "pwl(" + " ".join(f"{time:.6g} {'{vdd}' if value else 0}" for time, value in points) + ")"


def bit(word, column):
    return (word >> column) & 1


def macro_deck(netlist, title, corner, pins, data, end, probes, dout=None):
    """A deck of the macro whose input pins follow pins, a name and its (initial, changes), each row holding its
    word of data, and whose DOUTs start at the word dout when given."""
    unknown = set(pins) - set(INPUTS)
    if unknown or len(data) != ROWS:
        raise ValueError(f"pins {sorted(unknown)} or {len(data)} rows of data")
    states = []
    for row, word in enumerate(data):
        for column in range(COLUMNS):
            value = bit(word, column)
            states.append(f"{netlist.cell(row, column, 'q')}={{vdd * {value}}} "
                          f"{netlist.cell(row, column, 'qb')}={{vdd - vdd * {value}}}")
    if dout is not None:
        for column in range(COLUMNS):
            value = bit(dout, column)
            states.append(f"v(dout{column})={{vdd * {value}}} "
                          f"v({netlist.node(f'xcolumn{column}_senseamp', 'doutb')})={{vdd - vdd * {value}}}")
    body = [
        "* typed out by python -m lertile.timing",
        f"xmacro {' '.join(port.lower() if port != 'VSS' else '0' for port in PORTS)} sram8x8",
        "vvdd vdd 0 {vdd}",
        "vvref vref 0 {vdd - 0.25}",
        # a pin not given idles at its resting level, every word line low and every read pin high
        *(f"v{pin.lower()} {pin.lower()} 0 {pwl(*pins.get(pin, (int(pin.startswith('RWL')), ())))}"
          for pin in INPUTS),
        ".ic " + " ".join(states),
        "* KLU solves the extracted macro several times faster than the default solver",
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:.6g} {end:.6g}",
        f"wrdata {title}.txt {' '.join(probes)}",
        ".endc",
    ]
    return deck(title, body, netlist.files, corner["process"], corner["vdd"], corner["temp"])


def _ended(path, time, end):
    """A run that stops before the end its deck gives, which holds six digits, was cut short."""
    if time[-1] < float(f"{end:.6g}") * (1 - 1e-9):
        raise MeasureError(f"{path}: ends at {time[-1]:.6g} s, before the sequence's {end:.6g} s")


def _trace(path, names, end):
    vectors = read_wrdata(path, names)
    time = vectors["scale"]
    if time[0] != 0 or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: the time scale does not rise from 0, so this is no transient")
    _ended(path, time, end)
    return time, vectors


def _pin_edge(path, time, vectors, pin, vdd, edge, after=0.0):
    found = crossing(time[time >= after], vectors[pin][time >= after], vdd / 2, edge)
    if found is None:
        raise MeasureError(f"{path}: {pin} never {edge}s through half VDD")
    return found


def stored(path, vdd, names, data, end):
    """The word each row holds at the run's end, from Q and QB at the end and over the last WINDOW, where names gives the vector
    of a row, column and node. A cell that does not start with its data, or ends away from both states, fails."""
    vectors = read_wrdata(path, [names(row, column, node) for row in range(ROWS) for column in range(COLUMNS)
                                 for node in ("q", "qb")])
    time = vectors["scale"]
    _ended(path, time, end)
    last = time >= time[-1] - WINDOW
    words, unsettled, rows = [], [], []
    for row in range(ROWS):
        word = 0
        for column in range(COLUMNS):
            difference = vectors[names(row, column, "q")] - vectors[names(row, column, "qb")]
            start = difference[0] if bit(data[row], column) else -difference[0]
            if start < SETTLED * vdd:
                raise MeasureError(f"{path}: the cell in row {row} and column {column} starts with Q - QB "
                                   f"{difference[0]:.3f} V, not its data {bit(data[row], column)}")
            ending = difference[-1]
            if ending > SETTLED * vdd and np.all(difference[last] > 0):
                word |= 1 << column
            elif not (ending < -SETTLED * vdd and np.all(difference[last] < 0)):
                unsettled.append(f"{path}: the cell in row {row} and column {column} ends with Q - QB between "
                                 f"{difference[last].min():.3f} and {difference[last].max():.3f} V, so it has "
                                 "not settled")
                if row not in rows:
                    rows.append(row)
        words.append(word)
    if unsettled:
        raise Unsettled("; ".join(unsettled), rows, words)
    return words


def wrote(path, vdd, names, data, row, word, end):
    """Whether the write of word into row took, the cell settled to it; every other row must keep its data, which
    is checked on the settled rows before an unsettled cell is reported."""
    try:
        found, unsettled = stored(path, vdd, names, data, end), None
    except Unsettled as error:
        found, unsettled = error.words, error
    for other in range(ROWS):
        if other != row and (unsettled is None or other not in unsettled.rows) and found[other] != data[other]:
            raise MeasureError(f"{path}: row {other} ends holding {found[other]:#04x}, not its {data[other]:#04x}, "
                               f"in a write of row {row}")
    if unsettled is not None:
        raise unsettled
    return found[row] == word


def swing_times(path, vdd, pin, held, end):
    """Seconds from the read pin's falling 50% point until each column's held node has swung SWING."""
    time, vectors = _trace(path, [pin, *held], end)
    start = _pin_edge(path, time, vectors, pin, vdd, "fall")
    times = []
    for column, name in enumerate(held):
        values = vectors[name]
        level = float(np.interp(start, time, values))
        if level < vdd - PRECHARGED:
            raise MeasureError(f"{path}: {name} stands at {level:.3f} V when the read starts, so it was not "
                               "precharged")
        reach = crossing(time[time >= start], values[time >= start], vdd - SWING, "fall")
        if reach is None:
            raise MeasureError(f"{path}: {name} never swings {SWING * 1000:g} mV in a read of 0, only to "
                               f"{values[time >= start].min():.3f} V")
        times.append(reach - start)
    return times


def _stays(path, time, values, level, sense, start, name):
    """The time after start from which values stay beyond level, above it for sense 1 and below it for 0."""
    beyond = values > level if sense else values < level
    after = np.flatnonzero(time >= start)
    if not beyond[-1]:
        raise MeasureError(f"{path}: {name} ends at {values[-1]:.3f} V, not {'above' if sense else 'below'} "
                           f"{level:.3f} V")
    away = after[~beyond[after]]
    if away.size == 0:
        raise MeasureError(f"{path}: {name} is already {'above' if sense else 'below'} {level:.3f} V at "
                           f"{start:.4g} s")
    index = away[-1]
    below, above = values[index] - level, values[index + 1] - level
    return float(time[index] + (time[index + 1] - time[index]) * below / (below - above))


def dout_times(path, vdd, sae, douts, word, end):
    """Seconds from SAE's rising 50% point until each DOUT is valid for the bit of word it reads, and stays so to
    the run's end. A DOUT that did not start at the other value, ends wrong or undecided, or is valid only after
    SAE falls, fails."""
    time, vectors = _trace(path, [sae, *douts], end)
    rise = _pin_edge(path, time, vectors, sae, vdd, "rise")
    fall = crossing(time[time > rise], vectors[sae][time > rise], vdd / 2, "fall")
    times = []
    for column, name in enumerate(douts):
        value = bit(word, column)
        values = vectors[name]
        before = float(np.interp(rise, time, values))
        if abs(before - vdd * (1 - value)) > (1 - VALID) * vdd:
            raise MeasureError(f"{path}: {name} stands at {before:.3f} V when SAE rises, not at the other value "
                               f"from the {value} it reads")
        if (values[-1] > vdd / 2) != bool(value):
            raise MeasureError(f"{path}: {name} ends at {values[-1]:.3f} V in a read of {value}, so the read "
                               "decided wrong")
        level = VALID * vdd if value else (1 - VALID) * vdd
        valid = _stays(path, time, values, level, value, rise, name)
        # the output latch may finish a late decision as the amplifier resets, which is no read
        if fall is not None and valid > fall:
            raise MeasureError(f"{path}: {name} is valid only at {valid:.4g} s, after SAE falls at {fall:.4g} s")
        times.append(valid - rise)
    return times


def precharge_times(path, vdd, sae, held, word, end):
    """Seconds from SAE's falling 50% point until the held node of each column that read 0 stays within BACK of
    VDD, with PRE_N low from that point; None for a column that read 1."""
    time, vectors = _trace(path, [sae, *held], end)
    rise = _pin_edge(path, time, vectors, sae, vdd, "rise")
    fall = _pin_edge(path, time, vectors, sae, vdd, "fall", rise)
    times = []
    for column, name in enumerate(held):
        if bit(word, column):
            times.append(None)
            continue
        values = vectors[name]
        low = float(np.interp(fall, time, values))
        if vdd - low < 10 * BACK:
            raise MeasureError(f"{path}: {name} stands at {low:.3f} V when SAE falls, so no read of 0 left it low")
        distance = np.abs(values - vdd)
        after = np.flatnonzero(time >= fall)
        away = after[distance[after] > BACK]
        if distance[-1] > BACK:
            raise MeasureError(f"{path}: {name} ends {(vdd - values[-1]) * 1000:.1f} mV under VDD, not back")
        index = away[-1]
        over, under = distance[index] - BACK, distance[index + 1] - BACK
        times.append(float(time[index] + (time[index + 1] - time[index]) * over / (over - under)) - fall)
    return times


def bisect(outcome, low, high, tolerance=TOLERANCE):
    """The least value within tolerance at which outcome holds, for an outcome false at low and true at high. An
    end of the bracket is tried only when no step has shown the outcome that the end must give."""
    if not low < high:
        raise MeasureError(f"the bracket {low:.4g} to {high:.4g} is empty")
    below, above = low, high
    failed = held = False
    while above - below > tolerance:
        middle = (below + above) / 2
        if outcome(middle):
            above, held = middle, True
        else:
            below, failed = middle, True
    if not held and not outcome(high):
        raise MeasureError(f"the outcome fails at the bracket's high end, {high:.4g}")
    if not failed and outcome(low):
        raise MeasureError(f"the outcome holds already at the bracket's low end, {low:.4g}")
    return above


def worst(values):
    """The corner of the greatest value, and the value."""
    if not values:
        raise MeasureError("no corner to choose from")
    name = max(values, key=values.get)
    return name, values[name]


def recommended(limit, value):
    """The worst corner's value of a limit with MARGIN of its size added. A setup or hold under zero is
    recommended as zero, since a write keeps DIN and WE stable while WL is high."""
    later = value + MARGIN * abs(value)
    return max(later, 0.0) if limit in STABLE else later


def write_pins(kind, data, pulse, value, tail=TAIL):
    """The pins of a write of data into WRITTEN: the WL pulse, and DIN and WE placed by the kind of limit
    measured, the others at ample times."""
    rise, fall = WRITE_AT, WRITE_AT + pulse
    word = WORDS[data]
    din_changes = {"din_setup": [rise - value], "din_hold": [fall + value]}.get(kind, [])
    we_on = rise - value if kind == "we_setup" else WE_EARLY
    we_off = fall + value if kind == "we_hold" else fall + RELEASE
    pins = {f"WL{WRITTEN}": (0, [rise, fall]), "WE": (0, [we_on, we_off]), "PRE_N": (0, [])}
    for column in range(COLUMNS):
        written = bit(word, column)
        pins[f"DIN{column}"] = (1 - written if kind == "din_setup" else written, din_changes)
    return pins, fall + tail


def write_run(netlist, corner, folder, kind, data, pulse, value=0.0, tail=TAIL):
    """One write of data into row WRITTEN over its complement; whether it took. A cell that has not settled by
    the run's end is run again with LONG_TAIL. A written cell that has not settled then either is a write that did
    not take, and a cell of another row fails the run."""
    pins, end = write_pins(kind, data, pulse, value, tail)
    initial = [WORDS[1 - data]] * ROWS
    probes = [f"v(wl{WRITTEN})", "v(we)", "v(din0)"] + [netlist.cell(row, column, node) for row in range(ROWS)
                                                         for column in range(COLUMNS) for node in ("q", "qb")]
    batch(folder, reuse=True, text=macro_deck(netlist, "write", corner, pins, initial, end, probes))
    try:
        return wrote(Path(folder) / "write.txt", corner["vdd"], netlist.cell, initial, WRITTEN, WORDS[data], end)
    except Unsettled as error:
        if tail == LONG_TAIL:
            # a written cell still between its states has not settled to the data, so the write did not take;
            # a cell of another row left so was disturbed, which no limit may hide
            if error.rows == [WRITTEN]:
                return False
            raise
    return write_run(netlist, corner, Path(folder, "long"), kind, data, pulse, value, LONG_TAIL)


def step_folder(folder, value):
    return Path(folder, f"{value * 1e12:.3f}ps")


def least_pulse(netlist, corner, folder, data, tolerance=TOLERANCE):
    return bisect(lambda pulse: write_run(netlist, corner, step_folder(folder, pulse), "wl_pulse", data, pulse),
                  *PULSE_BRACKET, tolerance)


def least_margin(netlist, corner, folder, kind, data, pulse, tolerance=2 * TOLERANCE):
    """The least setup or hold of kind at the given pulse, which may be negative."""
    return bisect(lambda value: write_run(netlist, corner, step_folder(folder, value), kind, data, pulse, value),
                  -pulse, SETUP_HIGH, tolerance)


def swing_run(netlist, corner, folder, row):
    """A read of 0 from row, every cell holding 0 so that the other seven cells of each column are on, with SAE
    low; seconds to the swing at each column."""
    end = READ_AT + SWING_RUN
    pins = {"PRE_N": (0, [PRECHARGE_END]), f"RWL{row}": (1, [READ_AT])}
    probes = [f"v(rwl{row})"] + [netlist.held(column) for column in range(COLUMNS)]
    batch(folder, reuse=True, text=macro_deck(netlist, "swing", corner, pins, [0] * ROWS, end, probes))
    return swing_times(Path(folder) / "swing.txt", corner["vdd"], f"v(rwl{row})", probes[1:], end)


def read_pins(row, sae_at):
    sae_rise = READ_AT + sae_at
    sae_fall = sae_rise + SAE_HIGH
    # PRE_N falls with SAE, after the read line is back up, which leaves the precharge the most to do
    return ({"PRE_N": (0, [PRECHARGE_END, sae_fall]), f"RWL{row}": (1, [READ_AT, sae_fall - RWL_BEFORE_SAE_FALLS]),
             "SAE": (0, [sae_rise, sae_fall])}, sae_fall + AFTER_SAE)


def read_run(netlist, corner, folder, row, word, sae_at):
    """A read of word from row, the other rows holding 0, SAE rising sae_at after the pin falls; seconds from SAE
    to each DOUT and from SAE's fall to each held node back at VDD."""
    pins, end = read_pins(row, sae_at)
    data = [word if other == row else 0 for other in range(ROWS)]
    douts = [f"v(dout{column})" for column in range(COLUMNS)]
    held = [netlist.held(column) for column in range(COLUMNS)]
    probes = [f"v(rwl{row})", "v(sae)", "v(pre_n)", *held, *douts]
    batch(folder, reuse=True, text=macro_deck(netlist, "read", corner, pins, data, end, probes, dout=~word & 0xFF))
    path = Path(folder) / "read.txt"
    return (dout_times(path, corner["vdd"], "v(sae)", douts, word, end),
            precharge_times(path, corner["vdd"], "v(sae)", held, word, end))


def table(limits, names):
    """Markdown rows of each limit at each corner in ps, with the worst corner and the recommended timing."""
    lines = [f"| Limit | {' | '.join(names)} | Worst | Recommended |", f"|---|{'---|' * (len(names) + 2)}"]
    for limit in LIMITS:
        corner, value = worst({name: limits[name][limit] for name in names})
        lines.append(f"| {TITLES[limit]} | {' | '.join(f'{limits[name][limit] * 1e12:.0f}' for name in names)} | "
                     f"{value * 1e12:.0f} ({corner}) | {recommended(limit, value) * 1e12:.0f} |")
    return "\n".join(lines)


def toml_text(limits, names, commit, pulse):
    lines = ["# written by python -m lertile.timing from the extracted sram8x8; do not edit",
             f"# run at commit {commit}; times in ps, each limit the worst over data, columns and rows measured",
             f"# the setups and holds are measured with the recommended WL pulse of {pulse * 1e12:.0f} ps", ""]
    for name in names:
        lines.append(f"[corner.{name}]")
        lines += [f"{limit}_ps = {limits[name][limit] * 1e12:.1f}" for limit in LIMITS]
        lines.append("")
    lines.append("[recommended]")
    for limit in LIMITS:
        corner, value = worst({name: limits[name][limit] for name in names})
        lines.append(f"{limit}_ps = {recommended(limit, value) * 1e12:.1f}")
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def measure(netlist, known, names, build, workers, tolerance=TOLERANCE, rows=READ_ROWS):
    """Every limit at each corner, and the recommended WL pulse at which the setups and holds were measured."""
    out = Path(build, "timing")
    limits = {name: {} for name in names}
    with ThreadPoolExecutor(workers) as pool:
        pulses = {(name, data): pool.submit(least_pulse, netlist, known[name], out / name / f"wl_pulse_{data}", data,
                                            tolerance)
                  for name in names for data in (0, 1)}
        swings = {(name, row): pool.submit(swing_run, netlist, known[name], out / name / f"swing_row{row}", row)
                  for name in names for row in rows}
        for name in names:
            limits[name]["wl_pulse"] = max(pulses[(name, data)].result() for data in (0, 1))
            found = {row: max(swings[(name, row)].result()) for row in rows}
            limits[name]["rwl_to_sae"] = max(found.values())
            limits[name]["read_row"] = max(found, key=found.get)
        pulse = recommended("wl_pulse", worst({name: limits[name]["wl_pulse"] for name in names})[1])
        # the setups and holds span a wider bracket, and twice the tolerance keeps them to seven runs
        margins = {(name, kind, data): pool.submit(least_margin, netlist, known[name], out / name / f"{kind}_{data}",
                                                   kind, data, pulse, 2 * tolerance)
                   for name in names for kind in STABLE for data in (0, 1)}
        reads = {(name, word): pool.submit(read_run, netlist, known[name], out / name / f"read_{word:02x}",
                                           limits[name]["read_row"], word, limits[name]["rwl_to_sae"])
                 for name in names for word in READ_WORDS}
        for name in names:
            for kind in STABLE:
                limits[name][kind] = max(margins[(name, kind, data)].result() for data in (0, 1))
            douts = [reads[(name, word)].result()[0] for word in READ_WORDS]
            backs = [reads[(name, word)].result()[1] for word in READ_WORDS]
            limits[name]["sae_to_dout"] = max(max(times) for times in douts)
            limits[name]["precharge"] = max(time for times in backs for time in times if time is not None)
    return limits, pulse


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def main(argv=None):
    parser = corner_parser("python -m lertile.timing")
    parser.add_argument("--twin", action="store_true", help="the macro's twin in place of its extraction")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE * 1e12, help="the bisections' tolerance, ps")
    parser.add_argument("--write", action="store_true", help=f"rewrite {TABLE.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    known, names = chosen_corners(parser, args.corner)
    netlist = twin(args.build) if args.twin else extracted(args.build)
    missing = [path for path in netlist.files if not Path(path).is_file()]
    if missing:
        parser.error(f"{' '.join(missing)} missing; run signoff extract signoff/sram9t.toml sram8x8")
    # the commit the run starts from names it in the table
    start = commit()
    limits, pulse = measure(netlist, known, names, args.build, args.workers, args.tolerance * 1e-12)
    print(table(limits, names))
    print(f"setups and holds at the recommended WL pulse of {pulse * 1e12:.0f} ps; reads of row "
          + ", ".join(f"{limits[name]['read_row']} at {name}" for name in names))
    if args.write:
        if args.twin or names != list(known):
            parser.error("the table is written from the extraction at every corner only")
        TABLE.write_text(toml_text(limits, names, start, pulse))
    return 0


if __name__ == "__main__":
    sys.exit(main())
