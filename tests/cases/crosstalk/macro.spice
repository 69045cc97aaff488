* a small extracted-style macro: an inner read line in two pieces, a neighbour, a word line of the array
.subckt macro A VDD VSS
Rw0 rbl0__label1xn1 rbl0__label1xt2 12
Rw1 rbl1__label2xn1 rbl1__label2xt3 12
C0 rbl0__label1xn1 VSS 4e-15
C1 rbl0__label1xt2 rbl1__label2xn1 1.5e-15
C2 rbl0__label1xn1 rbl1__label2xt3 0.5e-15
C3 rbl0__label1xt2 xarray_rwl_line0__label9xn4 0.3e-15
C4 rbl0__label1xt2 VDD 2e-15
C5 rbl1__label2xn1 A 1e-15
C6 rbl0__label1xn1 rbl0__label1xt2 7e-15
.ends macro
