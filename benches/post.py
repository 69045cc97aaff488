"""Prints the figures of a bench from the vectors that its deck wrote into SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

# signoff runs this with the python3 on PATH, which need not be the project's venv
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from lertile import measure, rbl as read_line  # noqa: E402


def snm(folder, vdd):
    result = measure.butterfly(folder / "forced_q.txt", folder / "forced_qb.txt", vdd)
    return {"snm_mv": result.snm * 1000}


def wsnm(folder, vdd):
    return {"snm_mv": measure.write_margin(folder / "forced_q.txt", folder / "forced_qb.txt", vdd) * 1000}


def trip(folder, vdd):
    return {"trip_mv": measure.write_trip(folder / "write.txt", vdd) * 1000}


def disturb(folder, vdd):
    result = measure.disturb(folder / "forced_q.txt", folder / "forced_qb.txt", vdd)
    return {"margin_mv": result.margin * 1000, "q_low_mv": result.q_low * 1000, "qb_low_mv": result.qb_low * 1000}


def leakage(folder, vdd):
    result = measure.leakage(folder / "leakage.txt", vdd)
    return {"q_low_pa": result.q_low * 1e12, "q_high_pa": result.q_high * 1e12, "cell_pa": result.cell * 1e12}


def delay(folder, vdd):
    read = measure.read_delay(folder / "read.txt", vdd)
    write = measure.write_delay(folder / "write.txt", vdd)
    return {"read_ps": read * 1e12, "write0_ps": write.zero * 1e12, "write1_ps": write.one * 1e12,
            "write_ps": write.worst * 1e12}


def offset(folder, vdd):
    return {"offset_mv": measure.offset(folder / "steps.txt", vdd) * 1000}


def rbl(folder, vdd):
    found = read_line.figures(folder, vdd)
    return {"swing_mv": found.swing * 1000, "swing_column": found.column, "sag_mv": found.sag * 1000,
            "sag_row": found.sagging_row, "droop_mv": found.droop * 1000, "droop_bare_mv": found.droop_bare * 1000,
            "sink_ma": found.sink * 1000, "source_ma": found.source * 1000, "slope_bare_v_ns": found.slope_bare * 1e-9}


FIGURES = {"snm": snm, "wsnm": wsnm, "trip": trip, "disturb": disturb, "leakage": leakage, "delay": delay,
           "offset": offset, "rbl": rbl}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: post.py {'|'.join(FIGURES)}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"post: {error.args[0]} is not set; signoff sets it for a post script", file=sys.stderr)
        return 1
    except ValueError:
        print(f"post: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1
    try:
        figures = FIGURES[argv[1]](folder, vdd)
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
