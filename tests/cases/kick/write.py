"""Types out kick.sp, whose column of eight cells and seven idle drivers is regular."""

from pathlib import Path

cells = "\n".join(f"xcell{row} vdd vdd rbl 0 {'rwl' if row == 7 else f'rwl{row}'} q{row} qb{row} vdd vss bitcell9t"
                  for row in range(8))
drivers = "\n".join(f"xdrive{row} 0 rwl{row} vdd vss rwl_driver" for row in range(7))
states = " ".join(f"v(q{row})={{vdd * {data}}} v(qb{row})={{vdd - vdd * {data}}}"
                  for row, data in ((row, "other_data" if row < 7 else "read_data") for row in range(8)))

Path(__file__).with_name("kick.sp").write_text(f"""kick: one column of eight bitcell9t and the sense amplifier, row 7 read
* typed out by tests/cases/kick/write.py
.subckt rwl_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w={{drive_n}} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{drive_p}} l=0.15
.ends rwl_driver

{cells}
* the unselected rows' lines stay at VDD, each from its own driver
{drivers}
xdrive7 rwl_in rwl vdd vss rwl_driver
xprecharge rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={{precharge_w}} l=0.15
* the column's wiring, as extracted on core8x8's RBL0
cwire rbl 0 {{wire}}
xsa rbl vref sae out outb dout vdd vss senseamp

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vref vref 0 {{vdd - 0.25}}
vpre pre_n 0 pwl(0 0 {{t_pre}} 0 {{t_pre + edge}} {{vdd}})
vrwl rwl_in 0 pwl(0 0 {{t_rwl}} 0 {{t_rwl + edge}} {{vdd}})
vsae sae 0 pwl(0 0 {{t_sae}} 0 {{t_sae + edge}} {{vdd}})

.param vdd=1.8
.param read_data=0
.param other_data=0
.param drive_n=2
.param drive_p=4
.param precharge_w=2
.param wire=4.6f
.param edge=50p
.param t_pre=1n
.param t_rwl=1.2n
.param t_sae=2.4n
* DOUT starts at the opposite of the data, so that a read must flip it
.ic {states} v(dout)={{vdd - vdd * read_data}} v(xsa.doutb)={{vdd * read_data}}

* $&vdd would find the node vdd once an analysis has run
.csparam top={{vdd}}

.control
set wr_singlescale
set wr_vecnames
tran 5p 10n 0 5p
wrdata kick.txt v(rwl) v(rbl) v(sae) v(xsa.hp) v(xsa.hn) v(xsa.x) v(xsa.y) v(out) v(outb) v(dout)
* the access time and the held difference at SAE once more by meas, for the tests to compare
let half = top / 2
let start = top * 0.05
let held = v(xsa.hp) - v(xsa.hn)
meas tran sae_half when v(sae) = $&half rise = 1
meas tran dout_half when v(dout) = $&half cross = 1
meas tran sae_start when v(sae) = $&start rise = 1
meas tran held_at_sae find held at = $&sae_start
let access = dout_half - sae_half
print access
.endc
.end
""")
