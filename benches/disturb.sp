word line high with both bit lines high, bitcell9t
xdut bl blb rbl wl rwl q qb vdd vss bitcell9t

vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vrwl rwl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}

* each storage node is forced through a resistor that the other sweep opens to 1e15 ohm
vforce_q force_q 0 0
rforce_q force_q q 1
vforce_qb force_qb 0 {vdd}
rforce_qb force_qb qb 1e15

.nodeset v(q)=0 v(qb)={vdd}
.param vdd=1.8
.csparam top={vdd}

.control
set wr_singlescale
set wr_vecnames
* the inverter onto QB, and the low level QB holds while Q is forced to VDD
dc vforce_q 0 $&top 1m
wrdata forced_q.txt v(q) v(qb)
alter rforce_q 1e15
alter rforce_qb 1
* the inverter onto Q, and the low level Q holds
dc vforce_qb 0 $&top 1m
wrdata forced_qb.txt v(q) v(qb)
.endc
.end
