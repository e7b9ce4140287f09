* a transistor line with a finger count that the merge would drop
.subckt cell A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 w=1 l=0.15 nf=2
.ends cell
