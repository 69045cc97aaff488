* the array alone, whose read lines couple less
.subckt array VDD VSS
Rw0 RBL0__label1xn1 RBL0__label1xt2 12
C0 RBL0__label1xn1 VSS 3e-15
C1 RBL0__label1xt2 RBL1__label2xn1 1.0e-15
C2 RBL0__label1xt2 rwl_line0__label9xn4 0.3e-15
.ends array
