* a small extracted-style netlist for the capacitance reader
.subckt block A B VSS
Rw0 A A__n1 10
Rw1 A__n1 A__t0 20.5
C0 A VSS 1e-15
C1 A__n1 B 2e-15
C2 A A__t0 5e-15
C3 B VSS 3.0e-15
C4 A__t0 VSS
+ 0.5e-15
.ends block
