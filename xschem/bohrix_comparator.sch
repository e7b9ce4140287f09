v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 180 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 220 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 260 0 0 {name=p5 lab=CLK}
C {opin.sym} -200 100 0 0 {name=p6 lab=OUTP}
C {opin.sym} -200 140 0 0 {name=p7 lab=OUTN}
C {opin.sym} -200 180 0 0 {name=p8 lab=VALID}
C {ipin.sym} -400 300 0 0 {name=p9 lab=TRK}
C {ipin.sym} -400 340 0 0 {name=p10 lab=TRKB}
T {input isolation} 0 -410 0 0 0.35 0.35 {}
T {The switches open before CLK rises, so the latch kicks only the held nodes and never the source.} 1000 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -300 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l401 lab=INP}
C {lab_pin.sym} 80 -300 0 0 {name=l402 lab=TRK}
C {lab_pin.sym} 120 -300 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 120 -270 0 1 {name=l404 lab=INPH}
T {3 ns with the 0.3 pF at ss, so the hold sees no slow load} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -300 0 0 {name=M35 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l405 lab=INPH}
C {lab_pin.sym} 500 -300 0 0 {name=l406 lab=TRKB}
C {lab_pin.sym} 540 -300 0 1 {name=l407 lab=VDD}
C {lab_pin.sym} 540 -270 0 1 {name=l408 lab=INP}
T {lvt for the top of the range, matched to the NMOS} 600 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -300 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l409 lab=INN}
C {lab_pin.sym} 920 -300 0 0 {name=l410 lab=TRK}
C {lab_pin.sym} 960 -300 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 960 -270 0 1 {name=l412 lab=INNH}
T {3 ns with the 0.3 pF at ss, so the hold sees no slow load} 1020 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 0 {name=M37 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l413 lab=INNH}
C {lab_pin.sym} 1340 -300 0 0 {name=l414 lab=TRKB}
C {lab_pin.sym} 1380 -300 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 1380 -270 0 1 {name=l416 lab=INN}
T {lvt for the top of the range, matched to the NMOS} 1440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -300 0 0 {name=C1 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 0 {name=l417 lab=INPH}
C {lab_pin.sym} 1780 -270 0 0 {name=l418 lab=VSS}
T {0.3 pF, five times the pair} 1820 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=C2 model=cap_mim_m3_1 W=12.5 L=12.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 0 {name=l419 lab=INNH}
C {lab_pin.sym} 2100 -270 0 0 {name=l420 lab=VSS}
T {0.3 pF, five times the pair} 2140 -320 0 0 0.2 0.2 {}
T {StrongARM latch} 0 110 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 120 200 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l4 lab=VSS}
T {tail switch, sets integration current} 200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=XA}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=INPH}
C {lab_pin.sym} 540 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 230 0 1 {name=l8 lab=TAIL}
T {input pair, area for 12 mV offset at 3 sigma} 620 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=M3 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 170 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 920 200 0 0 {name=l10 lab=INNH}
C {lab_pin.sym} 960 200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 960 230 0 1 {name=l12 lab=TAIL}
T {input pair, area for 12 mV offset at 3 sigma} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 170 0 1 {name=l13 lab=SAN}
C {lab_pin.sym} 1340 200 0 0 {name=l14 lab=SAP}
C {lab_pin.sym} 1380 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 230 0 1 {name=l16 lab=XA}
T {latch nmos, long L for matching} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l17 lab=SAP}
C {lab_pin.sym} 80 420 0 0 {name=l18 lab=SAN}
C {lab_pin.sym} 120 420 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 450 0 1 {name=l20 lab=XB}
T {latch nmos, long L for matching} 200 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 420 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 420 0 0 {name=l22 lab=SAP}
C {lab_pin.sym} 540 420 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 540 450 0 1 {name=l24 lab=SAN}
T {latch pmos, long L for matching} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 420 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 390 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 920 420 0 0 {name=l26 lab=SAN}
C {lab_pin.sym} 960 420 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 960 450 0 1 {name=l28 lab=SAP}
T {latch pmos, long L for matching} 1040 400 0 0 0.2 0.2 {}
T {reset switches} 0 550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=M8 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 120 640 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 120 670 0 1 {name=l32 lab=SAN}
T {reset, precharge well inside CLK low, L 0.2 for hot leakage} 200 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=M9 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 500 640 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 540 640 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 540 670 0 1 {name=l36 lab=SAP}
T {reset, precharge well inside CLK low, L 0.2 for hot leakage} 620 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 640 0 0 {name=M10 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 640 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 960 640 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 960 670 0 1 {name=l40 lab=XA}
T {reset, precharge well inside CLK low, L 0.2 for hot leakage} 1040 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 640 0 0 {name=M11 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 610 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1340 640 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 1380 640 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1380 670 0 1 {name=l44 lab=XB}
T {reset, precharge well inside CLK low, L 0.2 for hot leakage} 1460 620 0 0 0.2 0.2 {}
T {low threshold detectors} 0 770 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=M12 L=0.2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 80 860 0 0 {name=l46 lab=SAN}
C {lab_pin.sym} 120 860 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 120 890 0 1 {name=l48 lab=DP}
T {weak p, trips only on a clear fall, L 0.2 for hot leakage} 200 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 860 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 1 {name=l49 lab=DP}
C {lab_pin.sym} 500 860 0 0 {name=l50 lab=SAN}
C {lab_pin.sym} 540 860 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 540 890 0 1 {name=l52 lab=VSS}
T {strong n, trips only on a clear fall} 620 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 860 0 0 {name=M14 L=0.2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 830 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 920 860 0 0 {name=l54 lab=SAP}
C {lab_pin.sym} 960 860 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 960 890 0 1 {name=l56 lab=DN}
T {weak p, trips only on a clear fall, L 0.2 for hot leakage} 1040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 860 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 830 0 1 {name=l57 lab=DN}
C {lab_pin.sym} 1340 860 0 0 {name=l58 lab=SAP}
C {lab_pin.sym} 1380 860 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1380 890 0 1 {name=l60 lab=VSS}
T {strong n, trips only on a clear fall} 1460 840 0 0 0.2 0.2 {}
T {SR output latch} 0 990 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1080 0 0 {name=M16 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1050 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 80 1080 0 0 {name=l62 lab=DN}
C {lab_pin.sym} 120 1080 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 120 1110 0 1 {name=l64 lab=OUTP_p1}
T {series pair, twice the n width, L 0.2 for hot leakage} 200 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1080 0 0 {name=M17 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l65 lab=OUTP_p1}
C {lab_pin.sym} 500 1080 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 540 1080 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 540 1110 0 1 {name=l68 lab=OUTP}
T {series pair, twice the n width, L 0.2 for hot leakage} 620 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1080 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1050 0 1 {name=l69 lab=OUTP}
C {lab_pin.sym} 920 1080 0 0 {name=l70 lab=DN}
C {lab_pin.sym} 960 1080 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 960 1110 0 1 {name=l72 lab=VSS}
T {drives 20 fF} 1040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1080 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1050 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 1340 1080 0 0 {name=l74 lab=OUTN}
C {lab_pin.sym} 1380 1080 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1380 1110 0 1 {name=l76 lab=VSS}
T {drives 20 fF} 1460 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=M20 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l78 lab=DP}
C {lab_pin.sym} 120 1300 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 120 1330 0 1 {name=l80 lab=OUTN_p1}
T {series pair, twice the n width, L 0.2 for hot leakage} 200 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=M21 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l81 lab=OUTN_p1}
C {lab_pin.sym} 500 1300 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 540 1300 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 540 1330 0 1 {name=l84 lab=OUTN}
T {series pair, twice the n width, L 0.2 for hot leakage} 620 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 1 {name=l85 lab=OUTN}
C {lab_pin.sym} 920 1300 0 0 {name=l86 lab=DP}
C {lab_pin.sym} 960 1300 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 960 1330 0 1 {name=l88 lab=VSS}
T {drives 20 fF} 1040 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1270 0 1 {name=l89 lab=OUTN}
C {lab_pin.sym} 1340 1300 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1380 1300 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1380 1330 0 1 {name=l92 lab=VSS}
T {drives 20 fF} 1460 1280 0 0 0.2 0.2 {}
T {valid flag} 0 1430 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1520 0 0 {name=M24 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 80 1520 0 0 {name=l94 lab=DP}
C {lab_pin.sym} 120 1520 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 120 1550 0 1 {name=l96 lab=VALIDB_p1}
T {logic, small, L 0.2 for hot leakage} 200 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1520 0 0 {name=M25 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1490 0 1 {name=l97 lab=VALIDB_p1}
C {lab_pin.sym} 500 1520 0 0 {name=l98 lab=DN}
C {lab_pin.sym} 540 1520 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 540 1550 0 1 {name=l100 lab=VALIDB}
T {logic, small, L 0.2 for hot leakage} 620 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1520 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1490 0 1 {name=l101 lab=VALIDB}
C {lab_pin.sym} 920 1520 0 0 {name=l102 lab=DP}
C {lab_pin.sym} 960 1520 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 960 1550 0 1 {name=l104 lab=VSS}
T {logic, small} 1040 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1520 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1490 0 1 {name=l105 lab=VALIDB}
C {lab_pin.sym} 1340 1520 0 0 {name=l106 lab=DN}
C {lab_pin.sym} 1380 1520 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1380 1550 0 1 {name=l108 lab=VSS}
T {logic, small} 1460 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1740 0 0 {name=M28 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1710 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 80 1740 0 0 {name=l110 lab=VALIDB}
C {lab_pin.sym} 120 1740 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 120 1770 0 1 {name=l112 lab=VALID1}
T {delays VALID past the losing output, L 0.2 for hot leakage} 200 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1740 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l113 lab=VALID1}
C {lab_pin.sym} 500 1740 0 0 {name=l114 lab=VALIDB}
C {lab_pin.sym} 540 1740 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 540 1770 0 1 {name=l116 lab=VSS}
T {delays VALID past the losing output} 620 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1740 0 0 {name=M30 L=0.2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1710 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 920 1740 0 0 {name=l118 lab=VALID1}
C {lab_pin.sym} 960 1740 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 960 1770 0 1 {name=l120 lab=VALID2}
T {delays VALID past the losing output, L 0.2 for hot leakage} 1040 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1740 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1710 0 1 {name=l121 lab=VALID2}
C {lab_pin.sym} 1340 1740 0 0 {name=l122 lab=VALID1}
C {lab_pin.sym} 1380 1740 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1380 1770 0 1 {name=l124 lab=VSS}
T {delays VALID past the losing output} 1460 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1960 0 0 {name=M32 L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1930 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 80 1960 0 0 {name=l126 lab=VALID2}
C {lab_pin.sym} 120 1960 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 120 1990 0 1 {name=l128 lab=VALID}
T {drives 20 fF, L 0.2 for hot leakage} 200 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1960 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1930 0 1 {name=l129 lab=VALID}
C {lab_pin.sym} 500 1960 0 0 {name=l130 lab=VALID2}
C {lab_pin.sym} 540 1960 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 540 1990 0 1 {name=l132 lab=VSS}
T {drives 20 fF} 620 1940 0 0 0.2 0.2 {}
