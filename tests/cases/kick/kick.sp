kick: one column of eight bitcell9t and the sense amplifier, row 7 read
* typed out by tests/cases/kick/write.py
.subckt rwl_driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w={drive_n} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={drive_p} l=0.15
.ends rwl_driver

xcell0 vdd vdd rbl 0 rwl0 q0 qb0 vdd vss bitcell9t
xcell1 vdd vdd rbl 0 rwl1 q1 qb1 vdd vss bitcell9t
xcell2 vdd vdd rbl 0 rwl2 q2 qb2 vdd vss bitcell9t
xcell3 vdd vdd rbl 0 rwl3 q3 qb3 vdd vss bitcell9t
xcell4 vdd vdd rbl 0 rwl4 q4 qb4 vdd vss bitcell9t
xcell5 vdd vdd rbl 0 rwl5 q5 qb5 vdd vss bitcell9t
xcell6 vdd vdd rbl 0 rwl6 q6 qb6 vdd vss bitcell9t
xcell7 vdd vdd rbl 0 rwl q7 qb7 vdd vss bitcell9t
* the unselected rows' lines stay at VDD, each from its own driver
xdrive0 0 rwl0 vdd vss rwl_driver
xdrive1 0 rwl1 vdd vss rwl_driver
xdrive2 0 rwl2 vdd vss rwl_driver
xdrive3 0 rwl3 vdd vss rwl_driver
xdrive4 0 rwl4 vdd vss rwl_driver
xdrive5 0 rwl5 vdd vss rwl_driver
xdrive6 0 rwl6 vdd vss rwl_driver
xdrive7 rwl_in rwl vdd vss rwl_driver
xprecharge rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w={precharge_w} l=0.15
* the column's wiring, as extracted on core8x8's RBL0
cwire rbl 0 {wire}
xsa rbl vref sae out outb dout vdd vss senseamp

vvdd vdd 0 {vdd}
vvss vss 0 0
vref vref 0 {vdd - 0.25}
vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + edge} {vdd})
vrwl rwl_in 0 pwl(0 0 {t_rwl} 0 {t_rwl + edge} {vdd})
vsae sae 0 pwl(0 0 {t_sae} 0 {t_sae + edge} {vdd})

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
.ic v(q0)={vdd * other_data} v(qb0)={vdd - vdd * other_data} v(q1)={vdd * other_data} v(qb1)={vdd - vdd * other_data} v(q2)={vdd * other_data} v(qb2)={vdd - vdd * other_data} v(q3)={vdd * other_data} v(qb3)={vdd - vdd * other_data} v(q4)={vdd * other_data} v(qb4)={vdd - vdd * other_data} v(q5)={vdd * other_data} v(qb5)={vdd - vdd * other_data} v(q6)={vdd * other_data} v(qb6)={vdd - vdd * other_data} v(q7)={vdd * read_data} v(qb7)={vdd - vdd * read_data} v(dout)={vdd - vdd * read_data} v(xsa.doutb)={vdd * read_data}

* $&vdd would find the node vdd once an analysis has run
.csparam top={vdd}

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
