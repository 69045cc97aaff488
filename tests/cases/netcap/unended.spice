* a subcircuit cut off before its .ends
.subckt block A B VSS
Rw0 A A__n1 10
C0 A VSS 1e-15
