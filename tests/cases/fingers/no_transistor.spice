* capacitors only
.subckt cell A VSS
C0 A VSS 1e-15
.ends cell
