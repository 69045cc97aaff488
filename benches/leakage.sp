hold leakage of bitcell9t in both states
* one copy a state, each fed by its own sources, so that one operating point gives both
xzero bl_0 blb_0 rbl_0 wl_0 rwl_0 q_0 qb_0 vdd_0 vss_0 bitcell9t
xone bl_1 blb_1 rbl_1 wl_1 rwl_1 q_1 qb_1 vdd_1 vss_1 bitcell9t

vvdd_0 vdd_0 0 {vdd}
vbl_0 bl_0 0 {vdd}
vblb_0 blb_0 0 {vdd}
vrbl_0 rbl_0 0 {vdd}
vrwl_0 rwl_0 0 {vdd}
vwl_0 wl_0 0 0
vvss_0 vss_0 0 0

vvdd_1 vdd_1 0 {vdd}
vbl_1 bl_1 0 {vdd}
vblb_1 blb_1 0 {vdd}
vrbl_1 rbl_1 0 {vdd}
vrwl_1 rwl_1 0 {vdd}
vwl_1 wl_1 0 0
vvss_1 vss_1 0 0

.nodeset v(q_0)=0 v(qb_0)={vdd} v(q_1)={vdd} v(qb_1)=0
.param vdd=1.8
* ngspice puts gmin across every junction, and its default of 1e-12 S passes 1.8 pA through each one
* reverse-biased at 1.8 V, several times the devices' own leakage; at 1e-15 S the figure no longer moves
.option gmin=1e-15

.control
op
* ngspice counts a source's current into its positive node, so a source that delivers reads negative
let supply_0 = -(i(vvdd_0) + i(vbl_0) + i(vblb_0) + i(vrbl_0) + i(vrwl_0))
let sink_0 = i(vvss_0) + i(vwl_0)
let supply_1 = -(i(vvdd_1) + i(vbl_1) + i(vblb_1) + i(vrbl_1) + i(vrwl_1))
let sink_1 = i(vvss_1) + i(vwl_1)
print v(q_0) v(qb_0) supply_0 sink_0 v(q_1) v(qb_1) supply_1 sink_1 > leakage.txt
.endc
.end
