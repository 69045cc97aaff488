edges: wl_driver drives its row's write word line, IN ramped up and back down
xdrive in wl vdd vss wl_driver
* the line with its 16 access gates, 17.00 fF extracted
cline wl 0 {cline}
vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {stop} {vdd} {stop + ramp} 0)
.param cline=17f
* the pin moves from 0 to 100% in 25 ps, 20 ps from 10 to 90%
.param ramp=25p
.param start=100p
.param stop=1.1n
.param vdd=1.8
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 2.1n 0 0.5p
wrdata edges.txt v(in) v(wl)
.endc
.end
