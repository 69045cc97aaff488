* a capacitor line with no value
.subckt block A B VSS
Rw0 A A__n1 10
C0 A VSS
C1 A__n1 B 2e-15
.ends block
