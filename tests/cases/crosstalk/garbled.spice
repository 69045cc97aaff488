* a capacitor line cut short
.subckt macro A VDD VSS
Rw0 rbl0__label1xn1 rbl0__label1xt2 12
C0 rbl0__label1xn1 VSS
C1 rbl0__label1xt2 rbl1__label2xn1 1.5e-15
.ends macro
