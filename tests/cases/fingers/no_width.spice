* a transistor line without its width
.subckt cell A G VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 l=0.15
.ends cell
