write butterfly of bitcell9t, Q = 0 written from BL
xdut bl blb rbl wl rwl q qb vdd vss bitcell9t

vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vrwl rwl 0 {vdd}
vbl bl 0 0
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}

* both curves must come from one instance to be one mismatch sample, and ngspice cannot take a source
* out between analyses, so each storage node is forced through a resistor that the other sweep opens
* to 1e15 ohm, where it passes at most 2 fA
vforce_q force_q 0 0
rforce_q force_q q 1
vforce_qb force_qb 0 {vdd}
rforce_qb force_qb qb 1e15

.nodeset v(q)=0 v(qb)={vdd}
* for a run by hand, since signoff's vdd comes later and wins
.param vdd=1.8
* $&vdd would find the node vdd once an analysis has run
.csparam top={vdd}

.control
set wr_singlescale
set wr_vecnames
* ngspice runs in the run folder, which the post script is given as $SIGNOFF_DIR
dc vforce_q 0 $&top 1m
wrdata forced_q.txt v(q) v(qb)
alter rforce_q 1e15
alter rforce_qb 1
dc vforce_qb $&top 0 -1m
wrdata forced_qb.txt v(q) v(qb)
.endc
.end
