v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 30 0 0 {name=p2 lab=B}
C {ipin.sym} -200 60 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 90 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 160 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l_M1_D lab=A}
C {lab_pin.sym} 80 160 0 0 {name=l_M1_G lab=EN}
C {lab_pin.sym} 120 190 0 1 {name=l_M1_S lab=B}
C {lab_pin.sym} 120 160 0 1 {name=l_M1_B lab=VSS}
T {lvt at minimum L, 1.76 kohm worst with M2
near 0.88 V at ss, -40 C, 1.62 V} 60 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 160 0 0 {name=M2 L=0.35 W=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 130 0 1 {name=l_M2_S lab=A}
C {lab_pin.sym} 520 160 0 0 {name=l_M2_G lab=ENB}
C {lab_pin.sym} 560 190 0 1 {name=l_M2_D lab=B}
C {lab_pin.sym} 560 160 0 1 {name=l_M2_B lab=VDD}
T {lvt at its minimum L, 13 um shares the 1.76 kohm
worst case with M1} 500 205 0 0 0.2 0.2 {}
