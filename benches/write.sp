write trip of bitcell9t, bit line swept down from VDD
xdut bl blb rbl wl rwl q qb vdd vss bitcell9t

vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vrwl rwl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vrbl rbl 0 {vdd}

.nodeset v(q)={vdd} v(qb)=0
.param vdd=1.8
.csparam top={vdd}

.control
set wr_singlescale
set wr_vecnames
* below 0 V, so that a cell too stiff to write at 0 V still crosses and prints a failing figure
dc vbl $&top -0.4 -1m
wrdata write.txt v(bl) v(q) v(qb)
.endc
.end
