* a net with no capacitor
.subckt block A B VSS
Rw0 A A__n1 10
C0 B VSS 1e-15
.ends block
