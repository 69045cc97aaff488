read and write delays of bitcell9t
* read: a copy holding Q = 0, whose read device discharges RBL onto the rest of the column's load
xread vdd vdd rbl 0 rwl q_r qb_r vdd vss bitcell9t
cload rbl 0 {cload}
* write: one copy holding Q = 1 is written 0, one holding Q = 0 is written 1, both on one word line
xzero 0 vdd vdd wl vdd q_0 qb_0 vdd vss bitcell9t
xone vdd 0 vdd wl vdd q_1 qb_1 vdd vss bitcell9t

vvdd vdd 0 {vdd}
vvss vss 0 0
vrwl rwl 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)
vwl wl 0 pwl(0 0 {start} 0 {start + edge} {vdd})

* one column of the extracted array8x8 less the lone cell's own RBL, 9.32 less 1.05 fF, from
* python -m lertile.rbl --delay-load at commit 4d8dc5d
.param cload=8.27f
* both word lines move in 10 ps, from 0 to 100%
.param edge=10p
.param start=50p
.param vdd=1.8
.ic v(rbl)={vdd} v(q_r)=0 v(qb_r)={vdd} v(q_0)={vdd} v(qb_0)=0 v(q_1)=0 v(qb_1)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 0.1p 1n 0 0.5p
wrdata read.txt v(rwl) v(rbl)
wrdata write.txt v(wl) v(q_0) v(qb_0) v(q_1) v(qb_1)
.endc
.end
