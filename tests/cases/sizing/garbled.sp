hold bench that writes one storage node where the measure reads two
xdut bl blb rbl wl rwl q qb vdd vss bitcell9t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 0
vrwl rwl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}
vforce_q force_q 0 0
rforce_q force_q q 1
.param vdd=1.8
.csparam top={vdd}
.control
set wr_singlescale
set wr_vecnames
dc vforce_q 0 $&top 10m
wrdata forced_q.txt v(q)
wrdata forced_qb.txt v(q)
.endc
.end
