* the fingers of fingers.spice with the reversed one first
.subckt cell A B G S1 VDD VSS
X1 S1 G A VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.8 ps=5.6 w=1 l=0.15
X0 A G S1 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 w=1 l=0.15
X2 A G S1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=7 as=1.2 ps=8.4 w=1 l=0.15
X3 A G S1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.5
X4 A G S1 VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X5 A B S1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X6 A G S1 VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
X7 B VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
C0 A VSS 1.5e-15
C1 S1 G 2e-16
.ends cell
