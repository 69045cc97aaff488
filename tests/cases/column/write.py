"""Types out sag.sp and precharge.sp, whose arrays of cells, drivers, precharge devices and amplifiers are regular."""

from pathlib import Path

HERE = Path(__file__).parent
ROWS = COLUMNS = 8

COMMON = """.param vdd=1.8
.param edge=50p
.param t_pre=1n
.param t_read=1.2n
"""


def cell(row, column, data):
    line = f"rwl{row}"
    return (f"xcell{row}_{column} vdd vdd rbl{column} 0 {line} q{row}_{column} qb{row}_{column} vdd vss bitcell9t",
            f"v(q{row}_{column})={{vdd * {data}}} v(qb{row}_{column})={{vdd - vdd * {data}}}")


def column_parts(columns):
    lines = []
    for column in columns:
        lines += [f"xprecharge{column} pre_n rbl{column} vdd precharge",
                  f"cwire{column} rbl{column} 0 {{wire}}",
                  f"xsa{column} rbl{column} vref 0 out{column} outb{column} dout{column} vdd vss senseamp"]
    return lines


def deck(title, data, columns, pins, control):
    cells, states = zip(*(cell(row, column, data(row, column)) for row in range(ROWS) for column in columns))
    # row 0's line is fed through a 0 V source, whose current is the one the driver sources
    drivers = [f"xdrive{row} {pins(row)} {'rwl0_driven' if row == 0 else f'rwl{row}'} vdd vss rwl_driver"
               for row in range(ROWS)] + ["vline0 rwl0_driven rwl0 0"]
    return "\n".join([
        title,
        "* typed out by tests/cases/column/write.py",
        *cells,
        "* every line from its own driver, row 7 read while its pin is low",
        *drivers,
        *column_parts(columns),
        "",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vref vref 0 {vdd - 0.25}",
        "vpin vpin 0 pwl(0 {vdd} {t_read} {vdd} {t_read + edge} 0 {t_back} 0 {t_back + edge} {vdd})",
        "vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + edge} {vdd} {t_back} {vdd} {t_back + edge} 0)",
        "",
        COMMON + "* the amplifiers' SAE stays low, so each pass device joins its hold capacitance to RBL",
        "* the column's wiring, as extracted on core8x8's RBL0",
        ".param wire=4.6f",
        ".ic " + " ".join(states),
        "",
        control,
        ".end",
        "",
    ])


SAG_CONTROL = """.param t_back=10n

.control
set wr_singlescale
set wr_vecnames
tran 5p 4.5n 0 5p
wrdata sag.txt v(vpin) v(rwl0) v(rwl7) v(rbl0) v(rbl7) i(vline0)
.endc"""

PRECHARGE_CONTROL = """.param t_back=4n

.control
set wr_singlescale
set wr_vecnames
tran 5p 8n 0 5p
wrdata precharge.txt v(vpin) v(pre_n) v(rbl0) v(xsa0.hp)
.endc"""

(HERE / "sag.sp").write_text(deck(
    "sag: the unselected line RWL0 sources the clamp current of seven columns that read 0 in row 7",
    # row 7 reads 0 in columns 0 to 6 and 1 in column 7, row 0 holds zeros, rows 1 to 6 hold ones
    lambda row, column: (1 if column == COLUMNS - 1 else 0) if row == ROWS - 1 else 0 if row == 0 else 1,
    range(COLUMNS), lambda row: "vpin" if row == ROWS - 1 else "vdd", SAG_CONTROL))
(HERE / "precharge.sp").write_text(deck(
    "precharge: one column back to VDD after a read of 0 that no other cell clamps",
    lambda row, column: 0 if row == ROWS - 1 else 1,
    range(1), lambda row: "vpin" if row == ROWS - 1 else "vdd", PRECHARGE_CONTROL))
