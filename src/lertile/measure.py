"""Figures computed from ngspice output."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# both storage nodes apart by this share of VDD at a sweep's start, or it began at the metastable point
SEPARATED_START = 0.9
# the sweeps step by 1 mV, so where the two curves meet at the written state a square this small is left
LOBE_FLOOR = 0.001
# a word line held high lifts the low node to about 0.15 VDD, so a start with it high is judged on half VDD
WORD_LINE_HIGH_START = 0.5
# a sweep's forced node reaches 0 and VDD within this share of VDD, and follows the sweep as closely
SPAN_TOLERANCE = 0.01
# with the word line low the low node sits within 20 uV of 0 V; the access device lifts it by 250 mV or more at
# the chosen sizes, and by 48 mV with the write fault's 2 um channel, so a node under this share of VDD was not lifted
DISTURB_LIFT = 0.01


class MeasureError(Exception):
    """Output from which a figure cannot be computed."""


@dataclass(frozen=True)
class Butterfly:
    """Static noise margin and its two lobes, in volts.

    q_low is the side of the largest square in the lobe around the state Q = 0, QB = VDD,
    and q_high the one around Q = VDD, QB = 0.
    """

    snm: float
    q_low: float
    q_high: float


def _read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror or error})") from None


def read_wrdata(path, names):
    """The scale and the named vectors of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    text = _read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: is empty")
    header = [word.lower() for word in lines[0][1]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: the header names no {', '.join(missing)} (it has {' '.join(lines[0][1])})")
    if text[-1] != "\n":
        raise MeasureError(f"{path}: ends in the middle of line {lines[-1][0]}, so it was cut short")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} holds {len(words)} values where the header names {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds something that is not a number: "
                               f"{' '.join(words)}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite: {' '.join(words)}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: holds {len(rows)} rows of data, too few for a sweep")
    table = np.array(rows)
    return {"scale": table[:, 0]} | {name: table[:, header.index(name.lower())] for name in names}


def _forced_sweep(path, forced, read, vdd):
    """The forced and the read node of one sweep, checked and in rising order of the forced node."""
    vectors = read_wrdata(path, [forced, read])
    scale, driven, other = vectors["scale"], vectors[forced], vectors[read]
    tolerance = SPAN_TOLERANCE * vdd
    gap = abs(driven[0] - other[0])
    if gap < SEPARATED_START * vdd:
        raise MeasureError(f"{path}: starts with {forced} = {driven[0]:.4g} V and {read} = {other[0]:.4g} V, "
                           f"{gap:.4g} V apart, under {SEPARATED_START:g} VDD, so it began at the metastable point")
    if np.max(np.abs(driven - scale)) > tolerance:
        raise MeasureError(f"{path}: {forced} strays from the sweep by up to {np.max(np.abs(driven - scale)):.4g} V, "
                           f"so this sweep does not force {forced}")
    steps = np.diff(driven)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: {forced} does not move one way along the sweep")
    if driven.min() > tolerance or abs(driven.max() - vdd) > tolerance:
        raise MeasureError(f"{path}: {forced} runs from {driven.min():.4g} V to {driven.max():.4g} V, "
                           f"not 0 to {vdd:g} V")
    _within_reason(path, read, other, vdd)
    order = np.argsort(driven)
    return driven[order], other[order]


def _within_reason(path, name, values, vdd):
    low, high = -vdd, 2 * vdd
    if np.any((values < low) | (values > high)):
        raise MeasureError(f"{path}: {name} leaves {low:g} V to {high:g} V, so the file is garbled")


def _lobe(across, up, corner_x, corner_y):
    """Side of the largest square under the falling curve up(across) whose lower left corner is a corner point.

    Each square grows along the diagonal until its upper right corner meets the curve, which is linear
    between samples, or the end of the sweep.
    """
    largest = 0.0
    lift = up - across
    for x, y in zip(corner_x, corner_y):
        gap = np.interp(x, across, up) - y
        if gap <= 0:
            continue
        start = int(np.searchsorted(across, x, side="right"))
        reach = lift[start:] - (y - x)
        met = np.flatnonzero(reach <= 0)
        if met.size == 0:
            # a corner near the stable point at the end of the sweep, where the curves meet
            largest = max(largest, float(across[-1] - x))
            continue
        index = start + met[0]
        if met[0] == 0:
            left_x, left_gap = x, gap
        else:
            left_x, left_gap = across[index - 1], reach[met[0] - 1]
        right_gap = reach[met[0]]
        side = left_x + (across[index] - left_x) * left_gap / (left_gap - right_gap) - x
        largest = max(largest, float(side))
    return largest


def _both_sweeps(forced_q, forced_qb, vdd, q, qb):
    """Q as forced and QB as read from forced_q, then QB as forced and Q as read from forced_qb."""
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {forced_q} and {forced_qb}")
    return (*_forced_sweep(forced_q, q, qb, vdd), *_forced_sweep(forced_qb, qb, q, vdd))


def butterfly(forced_q, forced_qb, vdd, q="v(q)", qb="v(qb)"):
    """Hold or read static noise margin from the two forced-node sweeps of a bitcell.

    forced_q is the wrdata file of the sweep that forces Q and reads QB, forced_qb the one that forces QB
    and reads Q; q and qb name their vectors. Both nodes are written in each file.
    The margin is the lesser of the two lobes' largest squares, with sides parallel to the axes.
    """
    q_sweep, qb_read, qb_sweep, q_read = _both_sweeps(forced_q, forced_qb, vdd, q, qb)
    q_low = _lobe(q_sweep, qb_read, q_read, qb_sweep)
    # the other lobe is the same construction with the axes exchanged
    q_high = _lobe(qb_sweep, q_read, qb_read, q_sweep)
    return Butterfly(min(q_low, q_high), q_low, q_high)


def write_margin(forced_q, forced_qb, vdd, q="v(q)", qb="v(qb)"):
    """Write static noise margin from the two forced-node sweeps of a bitcell biased to write Q = 0.

    Under that bias the curves meet only at the written state, and the figure is the largest square of the
    single lobe around it. A cell that keeps its old state still has a lobe around Q = VDD, and the figure
    is then minus the side of that lobe's largest square. A lobe under LOBE_FLOOR is none.
    """
    result = butterfly(forced_q, forced_qb, vdd, q, qb)
    if result.q_high > LOBE_FLOOR:
        return -result.q_high
    return result.q_low


def write_trip(path, vdd, bl="v(bl)", q="v(q)", qb="v(qb)"):
    """Bit-line voltage at the first falling crossing of Q - QB, from a sweep that lowers BL from VDD.

    The cell starts holding Q = 1 with its word line high. A sweep that never crosses fails and names the
    lowest bit-line voltage it reached, so a cell that cannot be written never reads as a figure.
    """
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {path}")
    vectors = read_wrdata(path, [bl, q, qb])
    line, difference = vectors[bl], vectors[q] - vectors[qb]
    for name in (q, qb):
        _within_reason(path, name, vectors[name], vdd)
    if abs(line[0] - vdd) > SPAN_TOLERANCE * vdd:
        raise MeasureError(f"{path}: {bl} starts at {line[0]:.4g} V, not at VDD {vdd:g} V")
    if not np.all(np.diff(line) < 0):
        raise MeasureError(f"{path}: {bl} does not fall along the sweep")
    if difference[0] < WORD_LINE_HIGH_START * vdd:
        raise MeasureError(f"{path}: starts with {q} - {qb} = {difference[0]:.4g} V, under "
                           f"{WORD_LINE_HIGH_START:g} VDD or of the wrong sign, so the cell did not hold Q = 1")
    crossed = np.flatnonzero(difference <= 0)
    if crossed.size == 0:
        raise MeasureError(f"{path}: {q} - {qb} never falls through 0 V while {bl} falls to "
                           f"{line.min():.4g} V, so the cell was not written")
    after = crossed[0]
    high, low = difference[after - 1], difference[after]
    return float(line[after - 1] + (line[after] - line[after - 1]) * high / (high - low))


@dataclass(frozen=True)
class Disturb:
    """Volts of the disturb bench: the lesser margin of the two states, each state's low node as the word line
    lifts it, and the threshold of each inverter.

    q_low is Q in the state Q = 0, where QB is forced to VDD, and q_threshold the input QB at which the inverter
    onto Q gives Q = QB; qb_low and qb_threshold are the converse.
    """

    margin: float
    q_low: float
    qb_low: float
    q_threshold: float
    qb_threshold: float


def _threshold(path, forced, read, name):
    """The forced node's level where the read node falls through it, from a sweep in rising order."""
    level = crossing(forced, read - forced, 0.0, "fall")
    if level is None:
        raise MeasureError(f"{path}: {name} never falls through the forced node, so the inverter onto it never "
                           "switches")
    return level


def disturb(forced_q, forced_qb, vdd, q="v(q)", qb="v(qb)"):
    """Margins of a bitcell with its word line and both bit lines at VDD, from the two forced-node sweeps.

    Each state survives while its low node, lifted by the access device, stays under the threshold of the
    inverter it drives. A low node under DISTURB_LIFT VDD was not lifted, so the word line was not high.
    """
    q_sweep, qb_read, qb_sweep, q_read = _both_sweeps(forced_q, forced_qb, vdd, q, qb)
    qb_threshold = _threshold(forced_q, q_sweep, qb_read, qb)
    q_threshold = _threshold(forced_qb, qb_sweep, q_read, q)
    # each state's low node where the other node is forced to VDD, the sweep's last point
    q_low, qb_low = float(q_read[-1]), float(qb_read[-1])
    for path, name, low in ((forced_qb, q, q_low), (forced_q, qb, qb_low)):
        if low < DISTURB_LIFT * vdd:
            raise MeasureError(f"{path}: {name} sits at {low * 1000:.4g} mV with the other node at VDD, under "
                               f"{DISTURB_LIFT:g} VDD, so no access device lifted it and the word line was not high")
    return Disturb(min(qb_threshold - q_low, q_threshold - qb_low), q_low, qb_low, q_threshold, qb_threshold)


def read_printed(path, names):
    """The named values of a file of 'name = number' lines, as ngspice's print writes them."""
    text = _read_text(path)
    values = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not equals or not math.isfinite(figure):
            raise MeasureError(f"{path}: line {number} is not 'name = number': {line.strip()}")
        values.setdefault(name.strip().lower(), []).append(figure)
    found = {}
    for name in names:
        given = values.get(name.lower(), [])
        if len(given) != 1:
            raise MeasureError(f"{path}: names {name} {len(given)} times, not once")
        found[name] = given[0]
    return found


@dataclass(frozen=True)
class Leakage:
    """Current in amperes delivered by the sources held at VDD, in each state, and the greater of the two."""

    q_low: float
    q_high: float

    @property
    def cell(self):
        return max(self.q_low, self.q_high)


# the sources at VDD and the sinks at 0 V carry the same current unless some leaves by another path
SUPPLY_SINK_TOLERANCE = 0.01


def leakage(path, vdd):
    """Hold leakage of a cell from the operating point of its two states, written by the leakage bench.

    For each state S (0 for Q = 0, 1 for Q = VDD) the file holds v(q_S), v(qb_S), supply_S, the current
    delivered by the sources at VDD, and sink_S, the current into the sources at 0 V.
    """
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {path}")
    names = [name for state in "01" for name in (f"v(q_{state})", f"v(qb_{state})", f"supply_{state}",
                                                  f"sink_{state}")]
    values = read_printed(path, names)
    currents = []
    for state, sign in (("0", -1), ("1", 1)):
        gap = values[f"v(q_{state})"] - values[f"v(qb_{state})"]
        if sign * gap < SEPARATED_START * vdd:
            raise MeasureError(f"{path}: the copy set to Q = {state} holds Q - QB = {gap:.4g} V, not beyond "
                               f"{sign * SEPARATED_START:g} VDD, so it sits at the metastable point or flipped")
        supply, sink = values[f"supply_{state}"], values[f"sink_{state}"]
        if not supply > 0:
            raise MeasureError(f"{path}: the sources at VDD deliver {supply:.4g} A to the copy set to Q = {state}, "
                               "where a leaking cell draws a positive current")
        if abs(supply - sink) > SUPPLY_SINK_TOLERANCE * supply:
            raise MeasureError(f"{path}: the copy set to Q = {state} draws {supply:.4g} A from VDD but returns "
                               f"{sink:.4g} A to VSS and WL, more than {SUPPLY_SINK_TOLERANCE:.0%} apart")
        currents.append(supply)
    return Leakage(*currents)


def crossing(time, values, level, edge):
    """Time of the first crossing of level on the given edge, 'rise' or 'fall', or None."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is not rise or fall")
    above = values > level if edge == "rise" else values < level
    for index in np.flatnonzero(above):
        if index > 0 and not above[index - 1]:
            before, at = values[index - 1] - level, values[index] - level
            return float(time[index - 1] + (time[index] - time[index - 1]) * before / (before - at))
    return None


def _transient(path, names, vdd):
    vectors = read_wrdata(path, names)
    time = vectors["scale"]
    if time[0] != 0 or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: the time scale does not rise from 0, so this is no transient")
    for name in names:
        _within_reason(path, name, vectors[name], vdd)
    return time, vectors


def read_delay(path, vdd, rwl="v(rwl)", rbl="v(rbl)", drop=0.1):
    """Seconds from the falling 50% point of RWL to RBL's fall by drop volts below VDD."""
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {path}")
    time, vectors = _transient(path, [rwl, rbl], vdd)
    for name in (rwl, rbl):
        if abs(vectors[name][0] - vdd) > SPAN_TOLERANCE * vdd:
            raise MeasureError(f"{path}: {name} starts at {vectors[name][0]:.4g} V, not at VDD {vdd:g} V")
    start = crossing(time, vectors[rwl], vdd / 2, "fall")
    if start is None:
        raise MeasureError(f"{path}: {rwl} never falls through {vdd / 2:.4g} V")
    end = crossing(time, vectors[rbl], vdd - drop, "fall")
    if end is None:
        raise MeasureError(f"{path}: {rbl} never falls {drop * 1000:g} mV below VDD, "
                           f"to {vectors[rbl].min():.4g} V at the least")
    if end < start:
        raise MeasureError(f"{path}: {rbl} falls {drop * 1000:g} mV at {end:.4g} s, before {rwl} falls through "
                           f"half VDD at {start:.4g} s, so the read word line's edge is too slow for this delay")
    return end - start


@dataclass(frozen=True)
class WriteDelay:
    """Seconds from the rising 50% point of WL to the crossing of Q and QB, for each value written."""

    zero: float
    one: float

    @property
    def worst(self):
        return max(self.zero, self.one)


def write_delay(path, vdd, wl="v(wl)", cells=(("v(q_0)", "v(qb_0)"), ("v(q_1)", "v(qb_1)"))):
    """Write delays of two copies: the first holds Q = 1 and is written 0, the second the converse."""
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {path}")
    names = [wl, *(name for cell in cells for name in cell)]
    time, vectors = _transient(path, names, vdd)
    if abs(vectors[wl][0]) > SPAN_TOLERANCE * vdd:
        raise MeasureError(f"{path}: {wl} starts at {vectors[wl][0]:.4g} V, not at 0 V")
    start = crossing(time, vectors[wl], vdd / 2, "rise")
    if start is None:
        raise MeasureError(f"{path}: {wl} never rises through {vdd / 2:.4g} V")
    delays = []
    for (q, qb), sign in zip(cells, (1, -1)):
        difference = vectors[q] - vectors[qb]
        if sign * difference[0] < SEPARATED_START * vdd:
            raise MeasureError(f"{path}: starts with {q} - {qb} = {difference[0]:.4g} V, not beyond "
                               f"{sign * SEPARATED_START:g} VDD, so the copy did not hold its old value")
        end = crossing(time, sign * difference, 0.0, "fall")
        if end is None:
            raise MeasureError(f"{path}: {q} and {qb} never cross, so the copy was not written")
        if end < start:
            raise MeasureError(f"{path}: {q} and {qb} cross at {end:.4g} s, before {wl} rises through half VDD "
                               f"at {start:.4g} s")
        delays.append(end - start)
    return WriteDelay(*delays)


# a write driver's line counts as low at this share of VDD and as restored at the complement
LINE_LOW = 0.1


@dataclass(frozen=True)
class WriteLine:
    """A bit line written low through the write driver, in volts and seconds.

    high and far_high are the highest levels of the line at the driver's pin and at the written cell while WL is
    high; cross runs from WL's rising 50% point to the crossing of Q and QB, fall from WE's rising 50% point to the
    line at LINE_LOW VDD, and rise from WE's falling 50% point to the line back at 1 - LINE_LOW VDD.
    """

    high: float
    far_high: float
    cross: float
    fall: float
    rise: float


def _pulse(path, time, values, vdd, name):
    if abs(values[0]) > SPAN_TOLERANCE * vdd:
        raise MeasureError(f"{path}: {name} starts at {values[0]:.4g} V, not at 0 V")
    start = crossing(time, values, vdd / 2, "rise")
    end = None if start is None else crossing(time[time > start], values[time > start], vdd / 2, "fall")
    if end is None:
        raise MeasureError(f"{path}: {name} does not rise and fall again through half VDD")
    return start, end


def write_line(path, vdd, we="v(we)", wl="v(wl)", bl="v(bl)", far="v(far)", q="v(q)", qb="v(qb)"):
    """The line that writes a 0 into a cell holding Q = 1, driven low while WE is high and WL pulses within it."""
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {path}")
    time, vectors = _transient(path, [we, wl, bl, far, q, qb], vdd)
    we_on, we_off = _pulse(path, time, vectors[we], vdd, we)
    wl_on, wl_off = _pulse(path, time, vectors[wl], vdd, wl)
    if not we_on < wl_on < wl_off < we_off:
        raise MeasureError(f"{path}: {wl} is high from {wl_on:.4g} to {wl_off:.4g} s, not within {we} from "
                           f"{we_on:.4g} to {we_off:.4g} s")
    line = vectors[bl]
    if abs(line[0] - vdd) > SPAN_TOLERANCE * vdd:
        raise MeasureError(f"{path}: {bl} starts at {line[0]:.4g} V, not at VDD {vdd:g} V")
    low = crossing(time, line, LINE_LOW * vdd, "fall")
    if low is None or not we_on < low < wl_on:
        raise MeasureError(f"{path}: {bl} does not fall to {LINE_LOW:g} VDD between {we} rising and {wl} rising")
    after = time > we_off
    back = crossing(time[after], line[after], (1 - LINE_LOW) * vdd, "rise")
    if back is None:
        raise MeasureError(f"{path}: {bl} does not return to {1 - LINE_LOW:g} VDD after {we} falls")
    difference = vectors[q] - vectors[qb]
    held = np.interp(wl_on, time, difference)
    if held < SEPARATED_START * vdd:
        raise MeasureError(f"{path}: {q} - {qb} is {held:.4g} V when {wl} rises, not beyond {SEPARATED_START:g} "
                           f"VDD, so the cell did not hold Q = 1")
    if -difference[-1] < SEPARATED_START * vdd:
        raise MeasureError(f"{path}: {q} - {qb} ends at {difference[-1]:.4g} V, not below -{SEPARATED_START:g} VDD, "
                           f"so the cell was not written")
    cross = crossing(time, difference, 0.0, "fall")
    if cross is None or not wl_on < cross < wl_off:
        raise MeasureError(f"{path}: {q} and {qb} do not cross while {wl} is high")
    during = (time >= wl_on) & (time <= wl_off)
    return WriteLine(float(line[during].max()), float(vectors[far][during].max()), cross - wl_on, low - we_on,
                     back - we_off)


# the offset bench tries both ends of its bracket, then halves it this many times
OFFSET_BRACKET = 0.3
OFFSET_HALVINGS = 12
# the bench writes each input difference with six significant digits
OFFSET_STEP_TOLERANCE = 1e-6


def offset(path, vdd):
    """The input difference in volts at which a sample's decision switches, from the offset bench's steps.

    Each line holds the input difference INP - INN, and OUT and OUTB at the end of SAE's pulse. The first two
    lines are the bracket's ends, where OUT must be high at the upper end and OUTB at the lower, and the rest
    are the bisection's steps, each taken in the half that the decision before it left.
    """
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {path}")
    text = _read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    if text and text[-1] != "\n":
        raise MeasureError(f"{path}: ends in the middle of line {lines[-1][0]}, so it was cut short")
    if len(lines) != 2 + OFFSET_HALVINGS:
        raise MeasureError(f"{path}: holds {len(lines)} steps, not the bracket's 2 and {OFFSET_HALVINGS} halvings")
    steps = []
    for number, words in lines:
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}: line {number} is not three numbers: {' '.join(words)}")
        difference, out, outb = values
        if abs(out - outb) < SEPARATED_START * vdd:
            raise MeasureError(f"{path}: at {difference * 1000:.4g} mV OUT and OUTB end {abs(out - outb):.3f} V "
                               f"apart, under {SEPARATED_START:g} VDD, so the latch had not decided")
        steps.append((number, difference, out > outb))
    low, high = -OFFSET_BRACKET, OFFSET_BRACKET
    for (number, difference, _), end in zip(steps[:2], (high, low)):
        if abs(difference - end) > OFFSET_STEP_TOLERANCE:
            raise MeasureError(f"{path}: line {number} steps to {difference:g} V, not the bracket's end {end:g} V")
    if not steps[0][2] or steps[1][2]:
        raise MeasureError(f"{path}: the decision is {int(steps[0][2])} at {high * 1000:g} mV and "
                           f"{int(steps[1][2])} at {low * 1000:g} mV, so the offset lies outside the bracket")
    for number, difference, decided in steps[2:]:
        middle = (low + high) / 2
        if abs(difference - middle) > OFFSET_STEP_TOLERANCE:
            raise MeasureError(f"{path}: line {number} steps to {difference:g} V where the bisection stood at "
                               f"{middle:g} V")
        if decided:
            high = middle
        else:
            low = middle
    return (low + high) / 2
