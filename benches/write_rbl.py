"""Types out rbl.sp, whose three copies of the extracted array and 64 initial states a copy are regular."""

import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "src"))

from lertile.rbl import COLUMNS, COPIES, READ, ROWS, line_names, stored_name  # noqa: E402


def pins(copy):
    word = " ".join("0" for _ in range(ROWS))
    read = " ".join(f"pin_{copy}" if row == READ else f"vdd_{copy}" for row in range(ROWS))
    bits = " ".join(f"vdd_{copy}" for _ in range(2 * COLUMNS))
    lines = " ".join(f"rbl{column}_{copy}" for column in range(COLUMNS))
    return f"x{copy} {word} {read} {bits} {lines} pre_n vdd_{copy} vss_{copy} array8x8"


def amplifier_input(copy, column):
    line, held = f"rbl{column}_{copy}", f"held{column}_{copy}"
    # the amplifier's pass fingers with SAE low and its hold gates, at the sizes of cells/senseamp.toml
    return [*(f"xpass{column}_{copy}_{finger} {line} 0 {held} vdd_{copy} sky130_fd_pr__pfet_01v8 w=1.0 l=0.15"
              for finger in range(2)),
            *(f"xhold{column}_{copy}_{unit} 0 {held} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0"
              for unit in range(4))]


def states(copy, data):
    pairs = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = data(row, column)
            pairs.append(f"{stored_name(copy, row, column, 'q')}={{vdd * {value}}} "
                         f"{stored_name(copy, row, column, 'qb')}={{vdd - vdd * {value}}}")
    return ".ic " + " ".join(pairs)


def stored(copy):
    return " ".join(stored_name(copy, row, column, node)
                    for row in range(ROWS) for column in range(COLUMNS) for node in ("q", "qb"))


def deck():
    lines = ["rbl: read bit-line swing, line sag and droop of the extracted array8x8",
             "* typed out by benches/write_rbl.py",
             "* swing: every cell holds Q = 0, so every read device is on, and row 0 is read",
             "* sag: row 0 reads 0 in columns 0 to 6 and 1 in column 7, row 7 holds zeros, rows 1 to 6 hold ones",
             "* bare: the sag case without the amplifier's input, for the droop and the slope of the bare column"]
    for copy, (_, attached) in COPIES.items():
        lines += ["", pins(copy),
                  f"vvdd_{copy} vdd_{copy} 0 {{vdd}}",
                  f"vvss_{copy} vss_{copy} 0 0",
                  f"vpin_{copy} pin_{copy} 0 pwl(0 {{vdd}} {{t_read}} {{vdd}} {{t_read + edge}} 0)"]
        if attached:
            for column in range(COLUMNS):
                lines += amplifier_input(copy, column)
    lines += ["", "vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + edge} {vdd})", "",
              ".param vdd=1.8", ".param edge=50p", ".param t_pre=1n", ".param t_read=1.2n", ""]
    lines += [states(copy, data) for copy, (data, _) in COPIES.items()]
    probes = [name for copy in COPIES for name in line_names(copy)]
    # KLU solves the extracted array several times faster than the default solver
    lines += ["", ".options klu", "", ".control", "set wr_singlescale", "set wr_vecnames", "tran 20p 3.3n",
              f"wrdata lines.txt {' '.join(probes)}",
              *(f"wrdata stored_{copy}.txt {stored(copy)}" for copy in COPIES),
              ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    (HERE / "rbl.sp").write_text(deck())
