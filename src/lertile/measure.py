"""Figures computed from ngspice output."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# both storage nodes apart by this share of VDD at a sweep's start, or it began at the metastable point
SEPARATED_START = 0.9
# a sweep's forced node reaches 0 and VDD within this share of VDD, and follows the sweep as closely
SPAN_TOLERANCE = 0.01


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


def read_wrdata(path, names):
    """The scale and the named vectors of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror or error})") from None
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
    low, high = -vdd, 2 * vdd
    if np.any((other < low) | (other > high)):
        raise MeasureError(f"{path}: {read} leaves {low:g} V to {high:g} V, so the file is garbled")
    order = np.argsort(driven)
    return driven[order], other[order]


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


def butterfly(forced_q, forced_qb, vdd, q="v(q)", qb="v(qb)"):
    """Hold or read static noise margin from the two forced-node sweeps of a bitcell.

    forced_q is the wrdata file of the sweep that forces Q and reads QB, forced_qb the one that forces QB
    and reads Q; q and qb name their vectors. Both nodes are written in each file.
    The margin is the lesser of the two lobes' largest squares, with sides parallel to the axes.
    """
    if not vdd > 0:
        raise MeasureError(f"VDD of {vdd} V given for {forced_q} and {forced_qb}")
    q_sweep, qb_read = _forced_sweep(forced_q, q, qb, vdd)
    qb_sweep, q_read = _forced_sweep(forced_qb, qb, q, vdd)
    q_low = _lobe(q_sweep, qb_read, q_read, qb_sweep)
    # the other lobe is the same construction with the axes exchanged
    q_high = _lobe(qb_sweep, q_read, qb_read, q_sweep)
    return Butterfly(min(q_low, q_high), q_low, q_high)
