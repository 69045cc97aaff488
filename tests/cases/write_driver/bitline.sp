bitline: write_driver writes 0 into row 7 of column 0 of the extracted array8x8
* typed out by tests/cases/write_driver/bitline.py
* DIN is 0 throughout, row 7 of column 0 holds Q = 1 and every other cell Q = 0; the read word-line
* pins are high and PRE_N low, which holds every RBL at VDD

xarray 0 0 0 0 0 0 0 wl7 vdd vdd vdd vdd vdd vdd vdd vdd bl vdd vdd vdd vdd vdd vdd vdd blb vdd vdd vdd vdd vdd vdd vdd rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 0 vdd 0 array8x8
xdriver we 0 bl blb vdd 0 write_driver
vvdd vdd 0 {vdd}
vwe we 0 pwl(0 0 2e-10 0 2.5e-10 {vdd} 2.3e-09 {vdd} 2.35e-09 0)
vwl wl7 0 pwl(0 0 8e-10 0 8.5e-10 {vdd} 1.8e-09 {vdd} 1.85e-09 0)

.param vdd=1.8
.ic v(xarray.xcore_row0_column0_q)={vdd * 0} v(xarray.xcore_row0_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column1_q)={vdd * 0} v(xarray.xcore_row0_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column2_q)={vdd * 0} v(xarray.xcore_row0_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column3_q)={vdd * 0} v(xarray.xcore_row0_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column4_q)={vdd * 0} v(xarray.xcore_row0_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column5_q)={vdd * 0} v(xarray.xcore_row0_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column6_q)={vdd * 0} v(xarray.xcore_row0_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row0_column7_q)={vdd * 0} v(xarray.xcore_row0_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column0_q)={vdd * 0} v(xarray.xcore_row1_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column1_q)={vdd * 0} v(xarray.xcore_row1_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column2_q)={vdd * 0} v(xarray.xcore_row1_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column3_q)={vdd * 0} v(xarray.xcore_row1_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column4_q)={vdd * 0} v(xarray.xcore_row1_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column5_q)={vdd * 0} v(xarray.xcore_row1_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column6_q)={vdd * 0} v(xarray.xcore_row1_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row1_column7_q)={vdd * 0} v(xarray.xcore_row1_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column0_q)={vdd * 0} v(xarray.xcore_row2_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column1_q)={vdd * 0} v(xarray.xcore_row2_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column2_q)={vdd * 0} v(xarray.xcore_row2_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column3_q)={vdd * 0} v(xarray.xcore_row2_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column4_q)={vdd * 0} v(xarray.xcore_row2_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column5_q)={vdd * 0} v(xarray.xcore_row2_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column6_q)={vdd * 0} v(xarray.xcore_row2_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row2_column7_q)={vdd * 0} v(xarray.xcore_row2_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column0_q)={vdd * 0} v(xarray.xcore_row3_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column1_q)={vdd * 0} v(xarray.xcore_row3_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column2_q)={vdd * 0} v(xarray.xcore_row3_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column3_q)={vdd * 0} v(xarray.xcore_row3_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column4_q)={vdd * 0} v(xarray.xcore_row3_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column5_q)={vdd * 0} v(xarray.xcore_row3_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column6_q)={vdd * 0} v(xarray.xcore_row3_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row3_column7_q)={vdd * 0} v(xarray.xcore_row3_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column0_q)={vdd * 0} v(xarray.xcore_row4_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column1_q)={vdd * 0} v(xarray.xcore_row4_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column2_q)={vdd * 0} v(xarray.xcore_row4_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column3_q)={vdd * 0} v(xarray.xcore_row4_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column4_q)={vdd * 0} v(xarray.xcore_row4_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column5_q)={vdd * 0} v(xarray.xcore_row4_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column6_q)={vdd * 0} v(xarray.xcore_row4_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row4_column7_q)={vdd * 0} v(xarray.xcore_row4_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column0_q)={vdd * 0} v(xarray.xcore_row5_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column1_q)={vdd * 0} v(xarray.xcore_row5_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column2_q)={vdd * 0} v(xarray.xcore_row5_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column3_q)={vdd * 0} v(xarray.xcore_row5_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column4_q)={vdd * 0} v(xarray.xcore_row5_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column5_q)={vdd * 0} v(xarray.xcore_row5_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column6_q)={vdd * 0} v(xarray.xcore_row5_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row5_column7_q)={vdd * 0} v(xarray.xcore_row5_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column0_q)={vdd * 0} v(xarray.xcore_row6_column0_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column1_q)={vdd * 0} v(xarray.xcore_row6_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column2_q)={vdd * 0} v(xarray.xcore_row6_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column3_q)={vdd * 0} v(xarray.xcore_row6_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column4_q)={vdd * 0} v(xarray.xcore_row6_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column5_q)={vdd * 0} v(xarray.xcore_row6_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column6_q)={vdd * 0} v(xarray.xcore_row6_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row6_column7_q)={vdd * 0} v(xarray.xcore_row6_column7_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column0_q)={vdd * 1} v(xarray.xcore_row7_column0_qb)={vdd - vdd * 1} v(xarray.xcore_row7_column1_q)={vdd * 0} v(xarray.xcore_row7_column1_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column2_q)={vdd * 0} v(xarray.xcore_row7_column2_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column3_q)={vdd * 0} v(xarray.xcore_row7_column3_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column4_q)={vdd * 0} v(xarray.xcore_row7_column4_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column5_q)={vdd * 0} v(xarray.xcore_row7_column5_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column6_q)={vdd * 0} v(xarray.xcore_row7_column6_qb)={vdd - vdd * 0} v(xarray.xcore_row7_column7_q)={vdd * 0} v(xarray.xcore_row7_column7_qb)={vdd - vdd * 0}

* KLU solves the extracted array several times faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 2p 3.5e-09
wrdata bitline.txt v(we) v(wl7) v(bl) v(xarray.bl0__label11xt0) v(xarray.xcore_row7_column0_q) v(xarray.xcore_row7_column0_qb)
.endc
.end
