rbl: read bit-line swing, line sag and droop of the extracted array8x8
* typed out by benches/write_rbl.py
* swing: every cell holds Q = 0, so every read device is on, and row 0 is read
* sag: row 0 reads 0 in columns 0 to 6 and 1 in column 7, row 7 holds zeros, rows 1 to 6 hold ones
* bare: the sag case without the amplifier's input, for the droop and the slope of the bare column

xswing 0 0 0 0 0 0 0 0 pin_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing vdd_swing rbl0_swing rbl1_swing rbl2_swing rbl3_swing rbl4_swing rbl5_swing rbl6_swing rbl7_swing pre_n vdd_swing vss_swing array8x8
vvdd_swing vdd_swing 0 {vdd}
vvss_swing vss_swing 0 0
vpin_swing pin_swing 0 pwl(0 {vdd} {t_read} {vdd} {t_read + edge} 0)
xpass0_swing_0 rbl0_swing 0 held0_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass0_swing_1 rbl0_swing 0 held0_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold0_swing_0 0 held0_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold0_swing_1 0 held0_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold0_swing_2 0 held0_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold0_swing_3 0 held0_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass1_swing_0 rbl1_swing 0 held1_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass1_swing_1 rbl1_swing 0 held1_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold1_swing_0 0 held1_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold1_swing_1 0 held1_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold1_swing_2 0 held1_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold1_swing_3 0 held1_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass2_swing_0 rbl2_swing 0 held2_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass2_swing_1 rbl2_swing 0 held2_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold2_swing_0 0 held2_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold2_swing_1 0 held2_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold2_swing_2 0 held2_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold2_swing_3 0 held2_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass3_swing_0 rbl3_swing 0 held3_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass3_swing_1 rbl3_swing 0 held3_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold3_swing_0 0 held3_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold3_swing_1 0 held3_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold3_swing_2 0 held3_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold3_swing_3 0 held3_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass4_swing_0 rbl4_swing 0 held4_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass4_swing_1 rbl4_swing 0 held4_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold4_swing_0 0 held4_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold4_swing_1 0 held4_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold4_swing_2 0 held4_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold4_swing_3 0 held4_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass5_swing_0 rbl5_swing 0 held5_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass5_swing_1 rbl5_swing 0 held5_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold5_swing_0 0 held5_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold5_swing_1 0 held5_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold5_swing_2 0 held5_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold5_swing_3 0 held5_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass6_swing_0 rbl6_swing 0 held6_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass6_swing_1 rbl6_swing 0 held6_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold6_swing_0 0 held6_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold6_swing_1 0 held6_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold6_swing_2 0 held6_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold6_swing_3 0 held6_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass7_swing_0 rbl7_swing 0 held7_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass7_swing_1 rbl7_swing 0 held7_swing vdd_swing sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold7_swing_0 0 held7_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold7_swing_1 0 held7_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold7_swing_2 0 held7_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold7_swing_3 0 held7_swing 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0

xsag 0 0 0 0 0 0 0 0 pin_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag vdd_sag rbl0_sag rbl1_sag rbl2_sag rbl3_sag rbl4_sag rbl5_sag rbl6_sag rbl7_sag pre_n vdd_sag vss_sag array8x8
vvdd_sag vdd_sag 0 {vdd}
vvss_sag vss_sag 0 0
vpin_sag pin_sag 0 pwl(0 {vdd} {t_read} {vdd} {t_read + edge} 0)
xpass0_sag_0 rbl0_sag 0 held0_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass0_sag_1 rbl0_sag 0 held0_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold0_sag_0 0 held0_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold0_sag_1 0 held0_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold0_sag_2 0 held0_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold0_sag_3 0 held0_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass1_sag_0 rbl1_sag 0 held1_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass1_sag_1 rbl1_sag 0 held1_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold1_sag_0 0 held1_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold1_sag_1 0 held1_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold1_sag_2 0 held1_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold1_sag_3 0 held1_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass2_sag_0 rbl2_sag 0 held2_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass2_sag_1 rbl2_sag 0 held2_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold2_sag_0 0 held2_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold2_sag_1 0 held2_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold2_sag_2 0 held2_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold2_sag_3 0 held2_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass3_sag_0 rbl3_sag 0 held3_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass3_sag_1 rbl3_sag 0 held3_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold3_sag_0 0 held3_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold3_sag_1 0 held3_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold3_sag_2 0 held3_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold3_sag_3 0 held3_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass4_sag_0 rbl4_sag 0 held4_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass4_sag_1 rbl4_sag 0 held4_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold4_sag_0 0 held4_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold4_sag_1 0 held4_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold4_sag_2 0 held4_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold4_sag_3 0 held4_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass5_sag_0 rbl5_sag 0 held5_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass5_sag_1 rbl5_sag 0 held5_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold5_sag_0 0 held5_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold5_sag_1 0 held5_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold5_sag_2 0 held5_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold5_sag_3 0 held5_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass6_sag_0 rbl6_sag 0 held6_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass6_sag_1 rbl6_sag 0 held6_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold6_sag_0 0 held6_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold6_sag_1 0 held6_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold6_sag_2 0 held6_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold6_sag_3 0 held6_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xpass7_sag_0 rbl7_sag 0 held7_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpass7_sag_1 rbl7_sag 0 held7_sag vdd_sag sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xhold7_sag_0 0 held7_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold7_sag_1 0 held7_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold7_sag_2 0 held7_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0
xhold7_sag_3 0 held7_sag 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.0

xbare 0 0 0 0 0 0 0 0 pin_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare vdd_bare rbl0_bare rbl1_bare rbl2_bare rbl3_bare rbl4_bare rbl5_bare rbl6_bare rbl7_bare pre_n vdd_bare vss_bare array8x8
vvdd_bare vdd_bare 0 {vdd}
vvss_bare vss_bare 0 0
vpin_bare pin_bare 0 pwl(0 {vdd} {t_read} {vdd} {t_read + edge} 0)

vpre pre_n 0 pwl(0 0 {t_pre} 0 {t_pre + edge} {vdd})

.param vdd=1.8
.param edge=50p
.param t_pre=1n
.param t_read=1.2n

.ic v(xswing.xcore_row0_column0_q)={vdd * 0} v(xswing.xcore_row0_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column1_q)={vdd * 0} v(xswing.xcore_row0_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column2_q)={vdd * 0} v(xswing.xcore_row0_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column3_q)={vdd * 0} v(xswing.xcore_row0_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column4_q)={vdd * 0} v(xswing.xcore_row0_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column5_q)={vdd * 0} v(xswing.xcore_row0_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column6_q)={vdd * 0} v(xswing.xcore_row0_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row0_column7_q)={vdd * 0} v(xswing.xcore_row0_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column0_q)={vdd * 0} v(xswing.xcore_row1_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column1_q)={vdd * 0} v(xswing.xcore_row1_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column2_q)={vdd * 0} v(xswing.xcore_row1_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column3_q)={vdd * 0} v(xswing.xcore_row1_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column4_q)={vdd * 0} v(xswing.xcore_row1_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column5_q)={vdd * 0} v(xswing.xcore_row1_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column6_q)={vdd * 0} v(xswing.xcore_row1_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row1_column7_q)={vdd * 0} v(xswing.xcore_row1_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column0_q)={vdd * 0} v(xswing.xcore_row2_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column1_q)={vdd * 0} v(xswing.xcore_row2_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column2_q)={vdd * 0} v(xswing.xcore_row2_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column3_q)={vdd * 0} v(xswing.xcore_row2_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column4_q)={vdd * 0} v(xswing.xcore_row2_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column5_q)={vdd * 0} v(xswing.xcore_row2_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column6_q)={vdd * 0} v(xswing.xcore_row2_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row2_column7_q)={vdd * 0} v(xswing.xcore_row2_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column0_q)={vdd * 0} v(xswing.xcore_row3_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column1_q)={vdd * 0} v(xswing.xcore_row3_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column2_q)={vdd * 0} v(xswing.xcore_row3_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column3_q)={vdd * 0} v(xswing.xcore_row3_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column4_q)={vdd * 0} v(xswing.xcore_row3_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column5_q)={vdd * 0} v(xswing.xcore_row3_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column6_q)={vdd * 0} v(xswing.xcore_row3_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row3_column7_q)={vdd * 0} v(xswing.xcore_row3_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column0_q)={vdd * 0} v(xswing.xcore_row4_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column1_q)={vdd * 0} v(xswing.xcore_row4_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column2_q)={vdd * 0} v(xswing.xcore_row4_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column3_q)={vdd * 0} v(xswing.xcore_row4_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column4_q)={vdd * 0} v(xswing.xcore_row4_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column5_q)={vdd * 0} v(xswing.xcore_row4_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column6_q)={vdd * 0} v(xswing.xcore_row4_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row4_column7_q)={vdd * 0} v(xswing.xcore_row4_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column0_q)={vdd * 0} v(xswing.xcore_row5_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column1_q)={vdd * 0} v(xswing.xcore_row5_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column2_q)={vdd * 0} v(xswing.xcore_row5_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column3_q)={vdd * 0} v(xswing.xcore_row5_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column4_q)={vdd * 0} v(xswing.xcore_row5_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column5_q)={vdd * 0} v(xswing.xcore_row5_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column6_q)={vdd * 0} v(xswing.xcore_row5_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row5_column7_q)={vdd * 0} v(xswing.xcore_row5_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column0_q)={vdd * 0} v(xswing.xcore_row6_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column1_q)={vdd * 0} v(xswing.xcore_row6_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column2_q)={vdd * 0} v(xswing.xcore_row6_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column3_q)={vdd * 0} v(xswing.xcore_row6_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column4_q)={vdd * 0} v(xswing.xcore_row6_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column5_q)={vdd * 0} v(xswing.xcore_row6_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column6_q)={vdd * 0} v(xswing.xcore_row6_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row6_column7_q)={vdd * 0} v(xswing.xcore_row6_column7_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column0_q)={vdd * 0} v(xswing.xcore_row7_column0_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column1_q)={vdd * 0} v(xswing.xcore_row7_column1_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column2_q)={vdd * 0} v(xswing.xcore_row7_column2_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column3_q)={vdd * 0} v(xswing.xcore_row7_column3_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column4_q)={vdd * 0} v(xswing.xcore_row7_column4_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column5_q)={vdd * 0} v(xswing.xcore_row7_column5_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column6_q)={vdd * 0} v(xswing.xcore_row7_column6_qb)={vdd - vdd * 0} v(xswing.xcore_row7_column7_q)={vdd * 0} v(xswing.xcore_row7_column7_qb)={vdd - vdd * 0}
.ic v(xsag.xcore_row0_column0_q)={vdd * 0} v(xsag.xcore_row0_column0_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column1_q)={vdd * 0} v(xsag.xcore_row0_column1_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column2_q)={vdd * 0} v(xsag.xcore_row0_column2_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column3_q)={vdd * 0} v(xsag.xcore_row0_column3_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column4_q)={vdd * 0} v(xsag.xcore_row0_column4_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column5_q)={vdd * 0} v(xsag.xcore_row0_column5_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column6_q)={vdd * 0} v(xsag.xcore_row0_column6_qb)={vdd - vdd * 0} v(xsag.xcore_row0_column7_q)={vdd * 1} v(xsag.xcore_row0_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column0_q)={vdd * 1} v(xsag.xcore_row1_column0_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column1_q)={vdd * 1} v(xsag.xcore_row1_column1_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column2_q)={vdd * 1} v(xsag.xcore_row1_column2_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column3_q)={vdd * 1} v(xsag.xcore_row1_column3_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column4_q)={vdd * 1} v(xsag.xcore_row1_column4_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column5_q)={vdd * 1} v(xsag.xcore_row1_column5_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column6_q)={vdd * 1} v(xsag.xcore_row1_column6_qb)={vdd - vdd * 1} v(xsag.xcore_row1_column7_q)={vdd * 1} v(xsag.xcore_row1_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column0_q)={vdd * 1} v(xsag.xcore_row2_column0_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column1_q)={vdd * 1} v(xsag.xcore_row2_column1_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column2_q)={vdd * 1} v(xsag.xcore_row2_column2_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column3_q)={vdd * 1} v(xsag.xcore_row2_column3_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column4_q)={vdd * 1} v(xsag.xcore_row2_column4_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column5_q)={vdd * 1} v(xsag.xcore_row2_column5_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column6_q)={vdd * 1} v(xsag.xcore_row2_column6_qb)={vdd - vdd * 1} v(xsag.xcore_row2_column7_q)={vdd * 1} v(xsag.xcore_row2_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column0_q)={vdd * 1} v(xsag.xcore_row3_column0_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column1_q)={vdd * 1} v(xsag.xcore_row3_column1_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column2_q)={vdd * 1} v(xsag.xcore_row3_column2_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column3_q)={vdd * 1} v(xsag.xcore_row3_column3_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column4_q)={vdd * 1} v(xsag.xcore_row3_column4_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column5_q)={vdd * 1} v(xsag.xcore_row3_column5_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column6_q)={vdd * 1} v(xsag.xcore_row3_column6_qb)={vdd - vdd * 1} v(xsag.xcore_row3_column7_q)={vdd * 1} v(xsag.xcore_row3_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column0_q)={vdd * 1} v(xsag.xcore_row4_column0_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column1_q)={vdd * 1} v(xsag.xcore_row4_column1_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column2_q)={vdd * 1} v(xsag.xcore_row4_column2_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column3_q)={vdd * 1} v(xsag.xcore_row4_column3_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column4_q)={vdd * 1} v(xsag.xcore_row4_column4_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column5_q)={vdd * 1} v(xsag.xcore_row4_column5_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column6_q)={vdd * 1} v(xsag.xcore_row4_column6_qb)={vdd - vdd * 1} v(xsag.xcore_row4_column7_q)={vdd * 1} v(xsag.xcore_row4_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column0_q)={vdd * 1} v(xsag.xcore_row5_column0_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column1_q)={vdd * 1} v(xsag.xcore_row5_column1_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column2_q)={vdd * 1} v(xsag.xcore_row5_column2_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column3_q)={vdd * 1} v(xsag.xcore_row5_column3_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column4_q)={vdd * 1} v(xsag.xcore_row5_column4_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column5_q)={vdd * 1} v(xsag.xcore_row5_column5_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column6_q)={vdd * 1} v(xsag.xcore_row5_column6_qb)={vdd - vdd * 1} v(xsag.xcore_row5_column7_q)={vdd * 1} v(xsag.xcore_row5_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column0_q)={vdd * 1} v(xsag.xcore_row6_column0_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column1_q)={vdd * 1} v(xsag.xcore_row6_column1_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column2_q)={vdd * 1} v(xsag.xcore_row6_column2_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column3_q)={vdd * 1} v(xsag.xcore_row6_column3_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column4_q)={vdd * 1} v(xsag.xcore_row6_column4_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column5_q)={vdd * 1} v(xsag.xcore_row6_column5_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column6_q)={vdd * 1} v(xsag.xcore_row6_column6_qb)={vdd - vdd * 1} v(xsag.xcore_row6_column7_q)={vdd * 1} v(xsag.xcore_row6_column7_qb)={vdd - vdd * 1} v(xsag.xcore_row7_column0_q)={vdd * 0} v(xsag.xcore_row7_column0_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column1_q)={vdd * 0} v(xsag.xcore_row7_column1_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column2_q)={vdd * 0} v(xsag.xcore_row7_column2_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column3_q)={vdd * 0} v(xsag.xcore_row7_column3_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column4_q)={vdd * 0} v(xsag.xcore_row7_column4_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column5_q)={vdd * 0} v(xsag.xcore_row7_column5_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column6_q)={vdd * 0} v(xsag.xcore_row7_column6_qb)={vdd - vdd * 0} v(xsag.xcore_row7_column7_q)={vdd * 0} v(xsag.xcore_row7_column7_qb)={vdd - vdd * 0}
.ic v(xbare.xcore_row0_column0_q)={vdd * 0} v(xbare.xcore_row0_column0_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column1_q)={vdd * 0} v(xbare.xcore_row0_column1_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column2_q)={vdd * 0} v(xbare.xcore_row0_column2_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column3_q)={vdd * 0} v(xbare.xcore_row0_column3_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column4_q)={vdd * 0} v(xbare.xcore_row0_column4_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column5_q)={vdd * 0} v(xbare.xcore_row0_column5_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column6_q)={vdd * 0} v(xbare.xcore_row0_column6_qb)={vdd - vdd * 0} v(xbare.xcore_row0_column7_q)={vdd * 1} v(xbare.xcore_row0_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column0_q)={vdd * 1} v(xbare.xcore_row1_column0_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column1_q)={vdd * 1} v(xbare.xcore_row1_column1_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column2_q)={vdd * 1} v(xbare.xcore_row1_column2_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column3_q)={vdd * 1} v(xbare.xcore_row1_column3_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column4_q)={vdd * 1} v(xbare.xcore_row1_column4_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column5_q)={vdd * 1} v(xbare.xcore_row1_column5_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column6_q)={vdd * 1} v(xbare.xcore_row1_column6_qb)={vdd - vdd * 1} v(xbare.xcore_row1_column7_q)={vdd * 1} v(xbare.xcore_row1_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column0_q)={vdd * 1} v(xbare.xcore_row2_column0_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column1_q)={vdd * 1} v(xbare.xcore_row2_column1_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column2_q)={vdd * 1} v(xbare.xcore_row2_column2_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column3_q)={vdd * 1} v(xbare.xcore_row2_column3_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column4_q)={vdd * 1} v(xbare.xcore_row2_column4_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column5_q)={vdd * 1} v(xbare.xcore_row2_column5_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column6_q)={vdd * 1} v(xbare.xcore_row2_column6_qb)={vdd - vdd * 1} v(xbare.xcore_row2_column7_q)={vdd * 1} v(xbare.xcore_row2_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column0_q)={vdd * 1} v(xbare.xcore_row3_column0_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column1_q)={vdd * 1} v(xbare.xcore_row3_column1_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column2_q)={vdd * 1} v(xbare.xcore_row3_column2_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column3_q)={vdd * 1} v(xbare.xcore_row3_column3_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column4_q)={vdd * 1} v(xbare.xcore_row3_column4_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column5_q)={vdd * 1} v(xbare.xcore_row3_column5_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column6_q)={vdd * 1} v(xbare.xcore_row3_column6_qb)={vdd - vdd * 1} v(xbare.xcore_row3_column7_q)={vdd * 1} v(xbare.xcore_row3_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column0_q)={vdd * 1} v(xbare.xcore_row4_column0_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column1_q)={vdd * 1} v(xbare.xcore_row4_column1_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column2_q)={vdd * 1} v(xbare.xcore_row4_column2_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column3_q)={vdd * 1} v(xbare.xcore_row4_column3_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column4_q)={vdd * 1} v(xbare.xcore_row4_column4_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column5_q)={vdd * 1} v(xbare.xcore_row4_column5_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column6_q)={vdd * 1} v(xbare.xcore_row4_column6_qb)={vdd - vdd * 1} v(xbare.xcore_row4_column7_q)={vdd * 1} v(xbare.xcore_row4_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column0_q)={vdd * 1} v(xbare.xcore_row5_column0_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column1_q)={vdd * 1} v(xbare.xcore_row5_column1_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column2_q)={vdd * 1} v(xbare.xcore_row5_column2_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column3_q)={vdd * 1} v(xbare.xcore_row5_column3_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column4_q)={vdd * 1} v(xbare.xcore_row5_column4_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column5_q)={vdd * 1} v(xbare.xcore_row5_column5_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column6_q)={vdd * 1} v(xbare.xcore_row5_column6_qb)={vdd - vdd * 1} v(xbare.xcore_row5_column7_q)={vdd * 1} v(xbare.xcore_row5_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column0_q)={vdd * 1} v(xbare.xcore_row6_column0_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column1_q)={vdd * 1} v(xbare.xcore_row6_column1_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column2_q)={vdd * 1} v(xbare.xcore_row6_column2_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column3_q)={vdd * 1} v(xbare.xcore_row6_column3_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column4_q)={vdd * 1} v(xbare.xcore_row6_column4_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column5_q)={vdd * 1} v(xbare.xcore_row6_column5_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column6_q)={vdd * 1} v(xbare.xcore_row6_column6_qb)={vdd - vdd * 1} v(xbare.xcore_row6_column7_q)={vdd * 1} v(xbare.xcore_row6_column7_qb)={vdd - vdd * 1} v(xbare.xcore_row7_column0_q)={vdd * 0} v(xbare.xcore_row7_column0_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column1_q)={vdd * 0} v(xbare.xcore_row7_column1_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column2_q)={vdd * 0} v(xbare.xcore_row7_column2_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column3_q)={vdd * 0} v(xbare.xcore_row7_column3_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column4_q)={vdd * 0} v(xbare.xcore_row7_column4_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column5_q)={vdd * 0} v(xbare.xcore_row7_column5_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column6_q)={vdd * 0} v(xbare.xcore_row7_column6_qb)={vdd - vdd * 0} v(xbare.xcore_row7_column7_q)={vdd * 0} v(xbare.xcore_row7_column7_qb)={vdd - vdd * 0}

.options klu

.control
set wr_singlescale
set wr_vecnames
tran 20p 3.3n
wrdata lines.txt v(pin_swing) v(rbl0_swing) v(rbl1_swing) v(rbl2_swing) v(rbl3_swing) v(rbl4_swing) v(rbl5_swing) v(rbl6_swing) v(rbl7_swing) v(xswing.rwl_line0) v(xswing.rwl_line1) v(xswing.rwl_line2) v(xswing.rwl_line3) v(xswing.rwl_line4) v(xswing.rwl_line5) v(xswing.rwl_line6) v(xswing.rwl_line7) i(vvdd_swing) i(vvss_swing) v(pin_sag) v(rbl0_sag) v(rbl1_sag) v(rbl2_sag) v(rbl3_sag) v(rbl4_sag) v(rbl5_sag) v(rbl6_sag) v(rbl7_sag) v(xsag.rwl_line0) v(xsag.rwl_line1) v(xsag.rwl_line2) v(xsag.rwl_line3) v(xsag.rwl_line4) v(xsag.rwl_line5) v(xsag.rwl_line6) v(xsag.rwl_line7) i(vvdd_sag) i(vvss_sag) v(pin_bare) v(rbl0_bare) v(rbl1_bare) v(rbl2_bare) v(rbl3_bare) v(rbl4_bare) v(rbl5_bare) v(rbl6_bare) v(rbl7_bare) v(xbare.rwl_line0) v(xbare.rwl_line1) v(xbare.rwl_line2) v(xbare.rwl_line3) v(xbare.rwl_line4) v(xbare.rwl_line5) v(xbare.rwl_line6) v(xbare.rwl_line7) i(vvdd_bare) i(vvss_bare)
wrdata stored_swing.txt v(xswing.xcore_row0_column0_q) v(xswing.xcore_row0_column0_qb) v(xswing.xcore_row0_column1_q) v(xswing.xcore_row0_column1_qb) v(xswing.xcore_row0_column2_q) v(xswing.xcore_row0_column2_qb) v(xswing.xcore_row0_column3_q) v(xswing.xcore_row0_column3_qb) v(xswing.xcore_row0_column4_q) v(xswing.xcore_row0_column4_qb) v(xswing.xcore_row0_column5_q) v(xswing.xcore_row0_column5_qb) v(xswing.xcore_row0_column6_q) v(xswing.xcore_row0_column6_qb) v(xswing.xcore_row0_column7_q) v(xswing.xcore_row0_column7_qb) v(xswing.xcore_row1_column0_q) v(xswing.xcore_row1_column0_qb) v(xswing.xcore_row1_column1_q) v(xswing.xcore_row1_column1_qb) v(xswing.xcore_row1_column2_q) v(xswing.xcore_row1_column2_qb) v(xswing.xcore_row1_column3_q) v(xswing.xcore_row1_column3_qb) v(xswing.xcore_row1_column4_q) v(xswing.xcore_row1_column4_qb) v(xswing.xcore_row1_column5_q) v(xswing.xcore_row1_column5_qb) v(xswing.xcore_row1_column6_q) v(xswing.xcore_row1_column6_qb) v(xswing.xcore_row1_column7_q) v(xswing.xcore_row1_column7_qb) v(xswing.xcore_row2_column0_q) v(xswing.xcore_row2_column0_qb) v(xswing.xcore_row2_column1_q) v(xswing.xcore_row2_column1_qb) v(xswing.xcore_row2_column2_q) v(xswing.xcore_row2_column2_qb) v(xswing.xcore_row2_column3_q) v(xswing.xcore_row2_column3_qb) v(xswing.xcore_row2_column4_q) v(xswing.xcore_row2_column4_qb) v(xswing.xcore_row2_column5_q) v(xswing.xcore_row2_column5_qb) v(xswing.xcore_row2_column6_q) v(xswing.xcore_row2_column6_qb) v(xswing.xcore_row2_column7_q) v(xswing.xcore_row2_column7_qb) v(xswing.xcore_row3_column0_q) v(xswing.xcore_row3_column0_qb) v(xswing.xcore_row3_column1_q) v(xswing.xcore_row3_column1_qb) v(xswing.xcore_row3_column2_q) v(xswing.xcore_row3_column2_qb) v(xswing.xcore_row3_column3_q) v(xswing.xcore_row3_column3_qb) v(xswing.xcore_row3_column4_q) v(xswing.xcore_row3_column4_qb) v(xswing.xcore_row3_column5_q) v(xswing.xcore_row3_column5_qb) v(xswing.xcore_row3_column6_q) v(xswing.xcore_row3_column6_qb) v(xswing.xcore_row3_column7_q) v(xswing.xcore_row3_column7_qb) v(xswing.xcore_row4_column0_q) v(xswing.xcore_row4_column0_qb) v(xswing.xcore_row4_column1_q) v(xswing.xcore_row4_column1_qb) v(xswing.xcore_row4_column2_q) v(xswing.xcore_row4_column2_qb) v(xswing.xcore_row4_column3_q) v(xswing.xcore_row4_column3_qb) v(xswing.xcore_row4_column4_q) v(xswing.xcore_row4_column4_qb) v(xswing.xcore_row4_column5_q) v(xswing.xcore_row4_column5_qb) v(xswing.xcore_row4_column6_q) v(xswing.xcore_row4_column6_qb) v(xswing.xcore_row4_column7_q) v(xswing.xcore_row4_column7_qb) v(xswing.xcore_row5_column0_q) v(xswing.xcore_row5_column0_qb) v(xswing.xcore_row5_column1_q) v(xswing.xcore_row5_column1_qb) v(xswing.xcore_row5_column2_q) v(xswing.xcore_row5_column2_qb) v(xswing.xcore_row5_column3_q) v(xswing.xcore_row5_column3_qb) v(xswing.xcore_row5_column4_q) v(xswing.xcore_row5_column4_qb) v(xswing.xcore_row5_column5_q) v(xswing.xcore_row5_column5_qb) v(xswing.xcore_row5_column6_q) v(xswing.xcore_row5_column6_qb) v(xswing.xcore_row5_column7_q) v(xswing.xcore_row5_column7_qb) v(xswing.xcore_row6_column0_q) v(xswing.xcore_row6_column0_qb) v(xswing.xcore_row6_column1_q) v(xswing.xcore_row6_column1_qb) v(xswing.xcore_row6_column2_q) v(xswing.xcore_row6_column2_qb) v(xswing.xcore_row6_column3_q) v(xswing.xcore_row6_column3_qb) v(xswing.xcore_row6_column4_q) v(xswing.xcore_row6_column4_qb) v(xswing.xcore_row6_column5_q) v(xswing.xcore_row6_column5_qb) v(xswing.xcore_row6_column6_q) v(xswing.xcore_row6_column6_qb) v(xswing.xcore_row6_column7_q) v(xswing.xcore_row6_column7_qb) v(xswing.xcore_row7_column0_q) v(xswing.xcore_row7_column0_qb) v(xswing.xcore_row7_column1_q) v(xswing.xcore_row7_column1_qb) v(xswing.xcore_row7_column2_q) v(xswing.xcore_row7_column2_qb) v(xswing.xcore_row7_column3_q) v(xswing.xcore_row7_column3_qb) v(xswing.xcore_row7_column4_q) v(xswing.xcore_row7_column4_qb) v(xswing.xcore_row7_column5_q) v(xswing.xcore_row7_column5_qb) v(xswing.xcore_row7_column6_q) v(xswing.xcore_row7_column6_qb) v(xswing.xcore_row7_column7_q) v(xswing.xcore_row7_column7_qb)
wrdata stored_sag.txt v(xsag.xcore_row0_column0_q) v(xsag.xcore_row0_column0_qb) v(xsag.xcore_row0_column1_q) v(xsag.xcore_row0_column1_qb) v(xsag.xcore_row0_column2_q) v(xsag.xcore_row0_column2_qb) v(xsag.xcore_row0_column3_q) v(xsag.xcore_row0_column3_qb) v(xsag.xcore_row0_column4_q) v(xsag.xcore_row0_column4_qb) v(xsag.xcore_row0_column5_q) v(xsag.xcore_row0_column5_qb) v(xsag.xcore_row0_column6_q) v(xsag.xcore_row0_column6_qb) v(xsag.xcore_row0_column7_q) v(xsag.xcore_row0_column7_qb) v(xsag.xcore_row1_column0_q) v(xsag.xcore_row1_column0_qb) v(xsag.xcore_row1_column1_q) v(xsag.xcore_row1_column1_qb) v(xsag.xcore_row1_column2_q) v(xsag.xcore_row1_column2_qb) v(xsag.xcore_row1_column3_q) v(xsag.xcore_row1_column3_qb) v(xsag.xcore_row1_column4_q) v(xsag.xcore_row1_column4_qb) v(xsag.xcore_row1_column5_q) v(xsag.xcore_row1_column5_qb) v(xsag.xcore_row1_column6_q) v(xsag.xcore_row1_column6_qb) v(xsag.xcore_row1_column7_q) v(xsag.xcore_row1_column7_qb) v(xsag.xcore_row2_column0_q) v(xsag.xcore_row2_column0_qb) v(xsag.xcore_row2_column1_q) v(xsag.xcore_row2_column1_qb) v(xsag.xcore_row2_column2_q) v(xsag.xcore_row2_column2_qb) v(xsag.xcore_row2_column3_q) v(xsag.xcore_row2_column3_qb) v(xsag.xcore_row2_column4_q) v(xsag.xcore_row2_column4_qb) v(xsag.xcore_row2_column5_q) v(xsag.xcore_row2_column5_qb) v(xsag.xcore_row2_column6_q) v(xsag.xcore_row2_column6_qb) v(xsag.xcore_row2_column7_q) v(xsag.xcore_row2_column7_qb) v(xsag.xcore_row3_column0_q) v(xsag.xcore_row3_column0_qb) v(xsag.xcore_row3_column1_q) v(xsag.xcore_row3_column1_qb) v(xsag.xcore_row3_column2_q) v(xsag.xcore_row3_column2_qb) v(xsag.xcore_row3_column3_q) v(xsag.xcore_row3_column3_qb) v(xsag.xcore_row3_column4_q) v(xsag.xcore_row3_column4_qb) v(xsag.xcore_row3_column5_q) v(xsag.xcore_row3_column5_qb) v(xsag.xcore_row3_column6_q) v(xsag.xcore_row3_column6_qb) v(xsag.xcore_row3_column7_q) v(xsag.xcore_row3_column7_qb) v(xsag.xcore_row4_column0_q) v(xsag.xcore_row4_column0_qb) v(xsag.xcore_row4_column1_q) v(xsag.xcore_row4_column1_qb) v(xsag.xcore_row4_column2_q) v(xsag.xcore_row4_column2_qb) v(xsag.xcore_row4_column3_q) v(xsag.xcore_row4_column3_qb) v(xsag.xcore_row4_column4_q) v(xsag.xcore_row4_column4_qb) v(xsag.xcore_row4_column5_q) v(xsag.xcore_row4_column5_qb) v(xsag.xcore_row4_column6_q) v(xsag.xcore_row4_column6_qb) v(xsag.xcore_row4_column7_q) v(xsag.xcore_row4_column7_qb) v(xsag.xcore_row5_column0_q) v(xsag.xcore_row5_column0_qb) v(xsag.xcore_row5_column1_q) v(xsag.xcore_row5_column1_qb) v(xsag.xcore_row5_column2_q) v(xsag.xcore_row5_column2_qb) v(xsag.xcore_row5_column3_q) v(xsag.xcore_row5_column3_qb) v(xsag.xcore_row5_column4_q) v(xsag.xcore_row5_column4_qb) v(xsag.xcore_row5_column5_q) v(xsag.xcore_row5_column5_qb) v(xsag.xcore_row5_column6_q) v(xsag.xcore_row5_column6_qb) v(xsag.xcore_row5_column7_q) v(xsag.xcore_row5_column7_qb) v(xsag.xcore_row6_column0_q) v(xsag.xcore_row6_column0_qb) v(xsag.xcore_row6_column1_q) v(xsag.xcore_row6_column1_qb) v(xsag.xcore_row6_column2_q) v(xsag.xcore_row6_column2_qb) v(xsag.xcore_row6_column3_q) v(xsag.xcore_row6_column3_qb) v(xsag.xcore_row6_column4_q) v(xsag.xcore_row6_column4_qb) v(xsag.xcore_row6_column5_q) v(xsag.xcore_row6_column5_qb) v(xsag.xcore_row6_column6_q) v(xsag.xcore_row6_column6_qb) v(xsag.xcore_row6_column7_q) v(xsag.xcore_row6_column7_qb) v(xsag.xcore_row7_column0_q) v(xsag.xcore_row7_column0_qb) v(xsag.xcore_row7_column1_q) v(xsag.xcore_row7_column1_qb) v(xsag.xcore_row7_column2_q) v(xsag.xcore_row7_column2_qb) v(xsag.xcore_row7_column3_q) v(xsag.xcore_row7_column3_qb) v(xsag.xcore_row7_column4_q) v(xsag.xcore_row7_column4_qb) v(xsag.xcore_row7_column5_q) v(xsag.xcore_row7_column5_qb) v(xsag.xcore_row7_column6_q) v(xsag.xcore_row7_column6_qb) v(xsag.xcore_row7_column7_q) v(xsag.xcore_row7_column7_qb)
wrdata stored_bare.txt v(xbare.xcore_row0_column0_q) v(xbare.xcore_row0_column0_qb) v(xbare.xcore_row0_column1_q) v(xbare.xcore_row0_column1_qb) v(xbare.xcore_row0_column2_q) v(xbare.xcore_row0_column2_qb) v(xbare.xcore_row0_column3_q) v(xbare.xcore_row0_column3_qb) v(xbare.xcore_row0_column4_q) v(xbare.xcore_row0_column4_qb) v(xbare.xcore_row0_column5_q) v(xbare.xcore_row0_column5_qb) v(xbare.xcore_row0_column6_q) v(xbare.xcore_row0_column6_qb) v(xbare.xcore_row0_column7_q) v(xbare.xcore_row0_column7_qb) v(xbare.xcore_row1_column0_q) v(xbare.xcore_row1_column0_qb) v(xbare.xcore_row1_column1_q) v(xbare.xcore_row1_column1_qb) v(xbare.xcore_row1_column2_q) v(xbare.xcore_row1_column2_qb) v(xbare.xcore_row1_column3_q) v(xbare.xcore_row1_column3_qb) v(xbare.xcore_row1_column4_q) v(xbare.xcore_row1_column4_qb) v(xbare.xcore_row1_column5_q) v(xbare.xcore_row1_column5_qb) v(xbare.xcore_row1_column6_q) v(xbare.xcore_row1_column6_qb) v(xbare.xcore_row1_column7_q) v(xbare.xcore_row1_column7_qb) v(xbare.xcore_row2_column0_q) v(xbare.xcore_row2_column0_qb) v(xbare.xcore_row2_column1_q) v(xbare.xcore_row2_column1_qb) v(xbare.xcore_row2_column2_q) v(xbare.xcore_row2_column2_qb) v(xbare.xcore_row2_column3_q) v(xbare.xcore_row2_column3_qb) v(xbare.xcore_row2_column4_q) v(xbare.xcore_row2_column4_qb) v(xbare.xcore_row2_column5_q) v(xbare.xcore_row2_column5_qb) v(xbare.xcore_row2_column6_q) v(xbare.xcore_row2_column6_qb) v(xbare.xcore_row2_column7_q) v(xbare.xcore_row2_column7_qb) v(xbare.xcore_row3_column0_q) v(xbare.xcore_row3_column0_qb) v(xbare.xcore_row3_column1_q) v(xbare.xcore_row3_column1_qb) v(xbare.xcore_row3_column2_q) v(xbare.xcore_row3_column2_qb) v(xbare.xcore_row3_column3_q) v(xbare.xcore_row3_column3_qb) v(xbare.xcore_row3_column4_q) v(xbare.xcore_row3_column4_qb) v(xbare.xcore_row3_column5_q) v(xbare.xcore_row3_column5_qb) v(xbare.xcore_row3_column6_q) v(xbare.xcore_row3_column6_qb) v(xbare.xcore_row3_column7_q) v(xbare.xcore_row3_column7_qb) v(xbare.xcore_row4_column0_q) v(xbare.xcore_row4_column0_qb) v(xbare.xcore_row4_column1_q) v(xbare.xcore_row4_column1_qb) v(xbare.xcore_row4_column2_q) v(xbare.xcore_row4_column2_qb) v(xbare.xcore_row4_column3_q) v(xbare.xcore_row4_column3_qb) v(xbare.xcore_row4_column4_q) v(xbare.xcore_row4_column4_qb) v(xbare.xcore_row4_column5_q) v(xbare.xcore_row4_column5_qb) v(xbare.xcore_row4_column6_q) v(xbare.xcore_row4_column6_qb) v(xbare.xcore_row4_column7_q) v(xbare.xcore_row4_column7_qb) v(xbare.xcore_row5_column0_q) v(xbare.xcore_row5_column0_qb) v(xbare.xcore_row5_column1_q) v(xbare.xcore_row5_column1_qb) v(xbare.xcore_row5_column2_q) v(xbare.xcore_row5_column2_qb) v(xbare.xcore_row5_column3_q) v(xbare.xcore_row5_column3_qb) v(xbare.xcore_row5_column4_q) v(xbare.xcore_row5_column4_qb) v(xbare.xcore_row5_column5_q) v(xbare.xcore_row5_column5_qb) v(xbare.xcore_row5_column6_q) v(xbare.xcore_row5_column6_qb) v(xbare.xcore_row5_column7_q) v(xbare.xcore_row5_column7_qb) v(xbare.xcore_row6_column0_q) v(xbare.xcore_row6_column0_qb) v(xbare.xcore_row6_column1_q) v(xbare.xcore_row6_column1_qb) v(xbare.xcore_row6_column2_q) v(xbare.xcore_row6_column2_qb) v(xbare.xcore_row6_column3_q) v(xbare.xcore_row6_column3_qb) v(xbare.xcore_row6_column4_q) v(xbare.xcore_row6_column4_qb) v(xbare.xcore_row6_column5_q) v(xbare.xcore_row6_column5_qb) v(xbare.xcore_row6_column6_q) v(xbare.xcore_row6_column6_qb) v(xbare.xcore_row6_column7_q) v(xbare.xcore_row6_column7_qb) v(xbare.xcore_row7_column0_q) v(xbare.xcore_row7_column0_qb) v(xbare.xcore_row7_column1_q) v(xbare.xcore_row7_column1_qb) v(xbare.xcore_row7_column2_q) v(xbare.xcore_row7_column2_qb) v(xbare.xcore_row7_column3_q) v(xbare.xcore_row7_column3_qb) v(xbare.xcore_row7_column4_q) v(xbare.xcore_row7_column4_qb) v(xbare.xcore_row7_column5_q) v(xbare.xcore_row7_column5_qb) v(xbare.xcore_row7_column6_q) v(xbare.xcore_row7_column6_qb) v(xbare.xcore_row7_column7_q) v(xbare.xcore_row7_column7_qb)
.endc
.end
