precharge: one column back to VDD after a read of 0 that no other cell clamps
* typed out by tests/cases/column/write.py
xcell0_0 vdd vdd rbl0 0 rwl0 q0_0 qb0_0 vdd vss bitcell9t
xcell1_0 vdd vdd rbl0 0 rwl1 q1_0 qb1_0 vdd vss bitcell9t
xcell2_0 vdd vdd rbl0 0 rwl2 q2_0 qb2_0 vdd vss bitcell9t
xcell3_0 vdd vdd rbl0 0 rwl3 q3_0 qb3_0 vdd vss bitcell9t
xcell4_0 vdd vdd rbl0 0 rwl4 q4_0 qb4_0 vdd vss bitcell9t
xcell5_0 vdd vdd rbl0 0 rwl5 q5_0 qb5_0 vdd vss bitcell9t
xcell6_0 vdd vdd rbl0 0 rwl6 q6_0 qb6_0 vdd vss bitcell9t
xcell7_0 vdd vdd rbl0 0 rwl7 q7_0 qb7_0 vdd vss bitcell9t
* every line from its own driver, row 7 read while its pin is low
xdrive0 vdd rwl0_driven vdd vss rwl_driver
xdrive1 vdd rwl1 vdd vss rwl_driver
xdrive2 vdd rwl2 vdd vss rwl_driver
xdrive3 vdd rwl3 vdd vss rwl_driver
xdrive4 vdd rwl4 vdd vss rwl_driver
xdrive5 vdd rwl5 vdd vss rwl_driver
xdrive6 vdd rwl6 vdd vss rwl_driver
xdrive7 vpin rwl7 vdd vss rwl_driver
vline0 rwl0_driven rwl0 0
xprecharge0 pre_n rbl0 vdd precharge
cwire0 rbl0 0 {wire}
xsa0 rbl0 vref 0 out0 outb0 dout0 vdd vss senseamp

vvdd vdd 0 {vdd}
vvss vss 0 0
vref vref 0 {vdd - 0.25}
vpin vpin 0 pwl(0 {vdd} {t_read} {vdd} {t_read + edge} 0 {t_back} 0 {t_back + edge} {vdd})
vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + edge} {vdd} {t_back} {vdd} {t_back + edge} 0)

.param vdd=1.8
.param edge=50p
.param t_pre=1n
.param t_read=1.2n
* the amplifiers' SAE stays low, so each pass device joins its hold capacitance to RBL
* the column's wiring, as extracted on core8x8's RBL0
.param wire=4.6f
.ic v(q0_0)={vdd * 1} v(qb0_0)={vdd - vdd * 1} v(q1_0)={vdd * 1} v(qb1_0)={vdd - vdd * 1} v(q2_0)={vdd * 1} v(qb2_0)={vdd - vdd * 1} v(q3_0)={vdd * 1} v(qb3_0)={vdd - vdd * 1} v(q4_0)={vdd * 1} v(qb4_0)={vdd - vdd * 1} v(q5_0)={vdd * 1} v(qb5_0)={vdd - vdd * 1} v(q6_0)={vdd * 1} v(qb6_0)={vdd - vdd * 1} v(q7_0)={vdd * 0} v(qb7_0)={vdd - vdd * 0}

.param t_back=4n

.control
set wr_singlescale
set wr_vecnames
tran 5p 8n 0 5p
wrdata precharge.txt v(vpin) v(pre_n) v(rbl0) v(xsa0.hp)
.endc
.end
