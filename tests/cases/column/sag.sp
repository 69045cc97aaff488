sag: the unselected line RWL0 sources the clamp current of seven columns that read 0 in row 7
* typed out by tests/cases/column/write.py
xcell0_0 vdd vdd rbl0 0 rwl0 q0_0 qb0_0 vdd vss bitcell9t
xcell0_1 vdd vdd rbl1 0 rwl0 q0_1 qb0_1 vdd vss bitcell9t
xcell0_2 vdd vdd rbl2 0 rwl0 q0_2 qb0_2 vdd vss bitcell9t
xcell0_3 vdd vdd rbl3 0 rwl0 q0_3 qb0_3 vdd vss bitcell9t
xcell0_4 vdd vdd rbl4 0 rwl0 q0_4 qb0_4 vdd vss bitcell9t
xcell0_5 vdd vdd rbl5 0 rwl0 q0_5 qb0_5 vdd vss bitcell9t
xcell0_6 vdd vdd rbl6 0 rwl0 q0_6 qb0_6 vdd vss bitcell9t
xcell0_7 vdd vdd rbl7 0 rwl0 q0_7 qb0_7 vdd vss bitcell9t
xcell1_0 vdd vdd rbl0 0 rwl1 q1_0 qb1_0 vdd vss bitcell9t
xcell1_1 vdd vdd rbl1 0 rwl1 q1_1 qb1_1 vdd vss bitcell9t
xcell1_2 vdd vdd rbl2 0 rwl1 q1_2 qb1_2 vdd vss bitcell9t
xcell1_3 vdd vdd rbl3 0 rwl1 q1_3 qb1_3 vdd vss bitcell9t
xcell1_4 vdd vdd rbl4 0 rwl1 q1_4 qb1_4 vdd vss bitcell9t
xcell1_5 vdd vdd rbl5 0 rwl1 q1_5 qb1_5 vdd vss bitcell9t
xcell1_6 vdd vdd rbl6 0 rwl1 q1_6 qb1_6 vdd vss bitcell9t
xcell1_7 vdd vdd rbl7 0 rwl1 q1_7 qb1_7 vdd vss bitcell9t
xcell2_0 vdd vdd rbl0 0 rwl2 q2_0 qb2_0 vdd vss bitcell9t
xcell2_1 vdd vdd rbl1 0 rwl2 q2_1 qb2_1 vdd vss bitcell9t
xcell2_2 vdd vdd rbl2 0 rwl2 q2_2 qb2_2 vdd vss bitcell9t
xcell2_3 vdd vdd rbl3 0 rwl2 q2_3 qb2_3 vdd vss bitcell9t
xcell2_4 vdd vdd rbl4 0 rwl2 q2_4 qb2_4 vdd vss bitcell9t
xcell2_5 vdd vdd rbl5 0 rwl2 q2_5 qb2_5 vdd vss bitcell9t
xcell2_6 vdd vdd rbl6 0 rwl2 q2_6 qb2_6 vdd vss bitcell9t
xcell2_7 vdd vdd rbl7 0 rwl2 q2_7 qb2_7 vdd vss bitcell9t
xcell3_0 vdd vdd rbl0 0 rwl3 q3_0 qb3_0 vdd vss bitcell9t
xcell3_1 vdd vdd rbl1 0 rwl3 q3_1 qb3_1 vdd vss bitcell9t
xcell3_2 vdd vdd rbl2 0 rwl3 q3_2 qb3_2 vdd vss bitcell9t
xcell3_3 vdd vdd rbl3 0 rwl3 q3_3 qb3_3 vdd vss bitcell9t
xcell3_4 vdd vdd rbl4 0 rwl3 q3_4 qb3_4 vdd vss bitcell9t
xcell3_5 vdd vdd rbl5 0 rwl3 q3_5 qb3_5 vdd vss bitcell9t
xcell3_6 vdd vdd rbl6 0 rwl3 q3_6 qb3_6 vdd vss bitcell9t
xcell3_7 vdd vdd rbl7 0 rwl3 q3_7 qb3_7 vdd vss bitcell9t
xcell4_0 vdd vdd rbl0 0 rwl4 q4_0 qb4_0 vdd vss bitcell9t
xcell4_1 vdd vdd rbl1 0 rwl4 q4_1 qb4_1 vdd vss bitcell9t
xcell4_2 vdd vdd rbl2 0 rwl4 q4_2 qb4_2 vdd vss bitcell9t
xcell4_3 vdd vdd rbl3 0 rwl4 q4_3 qb4_3 vdd vss bitcell9t
xcell4_4 vdd vdd rbl4 0 rwl4 q4_4 qb4_4 vdd vss bitcell9t
xcell4_5 vdd vdd rbl5 0 rwl4 q4_5 qb4_5 vdd vss bitcell9t
xcell4_6 vdd vdd rbl6 0 rwl4 q4_6 qb4_6 vdd vss bitcell9t
xcell4_7 vdd vdd rbl7 0 rwl4 q4_7 qb4_7 vdd vss bitcell9t
xcell5_0 vdd vdd rbl0 0 rwl5 q5_0 qb5_0 vdd vss bitcell9t
xcell5_1 vdd vdd rbl1 0 rwl5 q5_1 qb5_1 vdd vss bitcell9t
xcell5_2 vdd vdd rbl2 0 rwl5 q5_2 qb5_2 vdd vss bitcell9t
xcell5_3 vdd vdd rbl3 0 rwl5 q5_3 qb5_3 vdd vss bitcell9t
xcell5_4 vdd vdd rbl4 0 rwl5 q5_4 qb5_4 vdd vss bitcell9t
xcell5_5 vdd vdd rbl5 0 rwl5 q5_5 qb5_5 vdd vss bitcell9t
xcell5_6 vdd vdd rbl6 0 rwl5 q5_6 qb5_6 vdd vss bitcell9t
xcell5_7 vdd vdd rbl7 0 rwl5 q5_7 qb5_7 vdd vss bitcell9t
xcell6_0 vdd vdd rbl0 0 rwl6 q6_0 qb6_0 vdd vss bitcell9t
xcell6_1 vdd vdd rbl1 0 rwl6 q6_1 qb6_1 vdd vss bitcell9t
xcell6_2 vdd vdd rbl2 0 rwl6 q6_2 qb6_2 vdd vss bitcell9t
xcell6_3 vdd vdd rbl3 0 rwl6 q6_3 qb6_3 vdd vss bitcell9t
xcell6_4 vdd vdd rbl4 0 rwl6 q6_4 qb6_4 vdd vss bitcell9t
xcell6_5 vdd vdd rbl5 0 rwl6 q6_5 qb6_5 vdd vss bitcell9t
xcell6_6 vdd vdd rbl6 0 rwl6 q6_6 qb6_6 vdd vss bitcell9t
xcell6_7 vdd vdd rbl7 0 rwl6 q6_7 qb6_7 vdd vss bitcell9t
xcell7_0 vdd vdd rbl0 0 rwl7 q7_0 qb7_0 vdd vss bitcell9t
xcell7_1 vdd vdd rbl1 0 rwl7 q7_1 qb7_1 vdd vss bitcell9t
xcell7_2 vdd vdd rbl2 0 rwl7 q7_2 qb7_2 vdd vss bitcell9t
xcell7_3 vdd vdd rbl3 0 rwl7 q7_3 qb7_3 vdd vss bitcell9t
xcell7_4 vdd vdd rbl4 0 rwl7 q7_4 qb7_4 vdd vss bitcell9t
xcell7_5 vdd vdd rbl5 0 rwl7 q7_5 qb7_5 vdd vss bitcell9t
xcell7_6 vdd vdd rbl6 0 rwl7 q7_6 qb7_6 vdd vss bitcell9t
xcell7_7 vdd vdd rbl7 0 rwl7 q7_7 qb7_7 vdd vss bitcell9t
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
xprecharge1 pre_n rbl1 vdd precharge
cwire1 rbl1 0 {wire}
xsa1 rbl1 vref 0 out1 outb1 dout1 vdd vss senseamp
xprecharge2 pre_n rbl2 vdd precharge
cwire2 rbl2 0 {wire}
xsa2 rbl2 vref 0 out2 outb2 dout2 vdd vss senseamp
xprecharge3 pre_n rbl3 vdd precharge
cwire3 rbl3 0 {wire}
xsa3 rbl3 vref 0 out3 outb3 dout3 vdd vss senseamp
xprecharge4 pre_n rbl4 vdd precharge
cwire4 rbl4 0 {wire}
xsa4 rbl4 vref 0 out4 outb4 dout4 vdd vss senseamp
xprecharge5 pre_n rbl5 vdd precharge
cwire5 rbl5 0 {wire}
xsa5 rbl5 vref 0 out5 outb5 dout5 vdd vss senseamp
xprecharge6 pre_n rbl6 vdd precharge
cwire6 rbl6 0 {wire}
xsa6 rbl6 vref 0 out6 outb6 dout6 vdd vss senseamp
xprecharge7 pre_n rbl7 vdd precharge
cwire7 rbl7 0 {wire}
xsa7 rbl7 vref 0 out7 outb7 dout7 vdd vss senseamp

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
.ic v(q0_0)={vdd * 0} v(qb0_0)={vdd - vdd * 0} v(q0_1)={vdd * 0} v(qb0_1)={vdd - vdd * 0} v(q0_2)={vdd * 0} v(qb0_2)={vdd - vdd * 0} v(q0_3)={vdd * 0} v(qb0_3)={vdd - vdd * 0} v(q0_4)={vdd * 0} v(qb0_4)={vdd - vdd * 0} v(q0_5)={vdd * 0} v(qb0_5)={vdd - vdd * 0} v(q0_6)={vdd * 0} v(qb0_6)={vdd - vdd * 0} v(q0_7)={vdd * 0} v(qb0_7)={vdd - vdd * 0} v(q1_0)={vdd * 1} v(qb1_0)={vdd - vdd * 1} v(q1_1)={vdd * 1} v(qb1_1)={vdd - vdd * 1} v(q1_2)={vdd * 1} v(qb1_2)={vdd - vdd * 1} v(q1_3)={vdd * 1} v(qb1_3)={vdd - vdd * 1} v(q1_4)={vdd * 1} v(qb1_4)={vdd - vdd * 1} v(q1_5)={vdd * 1} v(qb1_5)={vdd - vdd * 1} v(q1_6)={vdd * 1} v(qb1_6)={vdd - vdd * 1} v(q1_7)={vdd * 1} v(qb1_7)={vdd - vdd * 1} v(q2_0)={vdd * 1} v(qb2_0)={vdd - vdd * 1} v(q2_1)={vdd * 1} v(qb2_1)={vdd - vdd * 1} v(q2_2)={vdd * 1} v(qb2_2)={vdd - vdd * 1} v(q2_3)={vdd * 1} v(qb2_3)={vdd - vdd * 1} v(q2_4)={vdd * 1} v(qb2_4)={vdd - vdd * 1} v(q2_5)={vdd * 1} v(qb2_5)={vdd - vdd * 1} v(q2_6)={vdd * 1} v(qb2_6)={vdd - vdd * 1} v(q2_7)={vdd * 1} v(qb2_7)={vdd - vdd * 1} v(q3_0)={vdd * 1} v(qb3_0)={vdd - vdd * 1} v(q3_1)={vdd * 1} v(qb3_1)={vdd - vdd * 1} v(q3_2)={vdd * 1} v(qb3_2)={vdd - vdd * 1} v(q3_3)={vdd * 1} v(qb3_3)={vdd - vdd * 1} v(q3_4)={vdd * 1} v(qb3_4)={vdd - vdd * 1} v(q3_5)={vdd * 1} v(qb3_5)={vdd - vdd * 1} v(q3_6)={vdd * 1} v(qb3_6)={vdd - vdd * 1} v(q3_7)={vdd * 1} v(qb3_7)={vdd - vdd * 1} v(q4_0)={vdd * 1} v(qb4_0)={vdd - vdd * 1} v(q4_1)={vdd * 1} v(qb4_1)={vdd - vdd * 1} v(q4_2)={vdd * 1} v(qb4_2)={vdd - vdd * 1} v(q4_3)={vdd * 1} v(qb4_3)={vdd - vdd * 1} v(q4_4)={vdd * 1} v(qb4_4)={vdd - vdd * 1} v(q4_5)={vdd * 1} v(qb4_5)={vdd - vdd * 1} v(q4_6)={vdd * 1} v(qb4_6)={vdd - vdd * 1} v(q4_7)={vdd * 1} v(qb4_7)={vdd - vdd * 1} v(q5_0)={vdd * 1} v(qb5_0)={vdd - vdd * 1} v(q5_1)={vdd * 1} v(qb5_1)={vdd - vdd * 1} v(q5_2)={vdd * 1} v(qb5_2)={vdd - vdd * 1} v(q5_3)={vdd * 1} v(qb5_3)={vdd - vdd * 1} v(q5_4)={vdd * 1} v(qb5_4)={vdd - vdd * 1} v(q5_5)={vdd * 1} v(qb5_5)={vdd - vdd * 1} v(q5_6)={vdd * 1} v(qb5_6)={vdd - vdd * 1} v(q5_7)={vdd * 1} v(qb5_7)={vdd - vdd * 1} v(q6_0)={vdd * 1} v(qb6_0)={vdd - vdd * 1} v(q6_1)={vdd * 1} v(qb6_1)={vdd - vdd * 1} v(q6_2)={vdd * 1} v(qb6_2)={vdd - vdd * 1} v(q6_3)={vdd * 1} v(qb6_3)={vdd - vdd * 1} v(q6_4)={vdd * 1} v(qb6_4)={vdd - vdd * 1} v(q6_5)={vdd * 1} v(qb6_5)={vdd - vdd * 1} v(q6_6)={vdd * 1} v(qb6_6)={vdd - vdd * 1} v(q6_7)={vdd * 1} v(qb6_7)={vdd - vdd * 1} v(q7_0)={vdd * 0} v(qb7_0)={vdd - vdd * 0} v(q7_1)={vdd * 0} v(qb7_1)={vdd - vdd * 0} v(q7_2)={vdd * 0} v(qb7_2)={vdd - vdd * 0} v(q7_3)={vdd * 0} v(qb7_3)={vdd - vdd * 0} v(q7_4)={vdd * 0} v(qb7_4)={vdd - vdd * 0} v(q7_5)={vdd * 0} v(qb7_5)={vdd - vdd * 0} v(q7_6)={vdd * 0} v(qb7_6)={vdd - vdd * 0} v(q7_7)={vdd * 1} v(qb7_7)={vdd - vdd * 1}

.param t_back=10n

.control
set wr_singlescale
set wr_vecnames
tran 5p 4.5n 0 5p
wrdata sag.txt v(vpin) v(rwl0) v(rwl7) v(rbl0) v(rbl7) i(vline0)
.endc
.end
