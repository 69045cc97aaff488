* an inner net tied to a port by a wire resistor, with 2 fF of its own to ground
.subckt inner A VSS
R0 A mid__label1xn1 100
C0 mid__label1xn1 VSS 2e-15
C1 A VSS 1e-15
.ends inner
