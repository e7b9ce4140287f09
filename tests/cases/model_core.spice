* bohrix_core as the model fit reads it from an extracted netlist: one device of each role and
* one that has none (x10, gated by P1 but on neither Cs nor Cf)
.subckt bohrix_core AVDD AVSS VINP VINN VREFP VREFN VCM VCMI IBIAS PD P1 P1B P1E P2 P2B P2E CMPCLK TRK TRKB SIN SINB SCM SCMB SHO SHOB FORCE FBIT COMP
X1 xota_tail sump xota_foldp xota_tail sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.29 as=4.35 ps=30.29 w=30 l=0.5
X2 xota_foldn sumn xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=4.35 pd=30.29 as=4.35 ps=30.29 w=30 l=0.5
X3 ctp P1E VCMI AVSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 VCMI P1E ctn AVSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 csbp P1 outp AVSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X6 VCMI P2E chtp AVSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 chtn P2E VCMI AVSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 VINP SIN chbp AVSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X9 chbn SIN VINN AVSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X10 sump P1 chtp AVSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X11 chtp chbp sky130_fd_pr__cap_mim_m3_1 l=27.5 w=27.5
C0 sump AVSS 1.0e-14
.ends bohrix_core
