v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -1370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -1340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 60 -1310 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 60 -1280 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 60 -1250 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 60 -1220 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} 60 -1190 0 0 {name=p8 lab=IBIAS}
C {devices/ipin.sym} 60 -1160 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} 60 -1130 0 0 {name=p10 lab=P1B}
C {devices/ipin.sym} 60 -1100 0 0 {name=p11 lab=P2}
C {devices/ipin.sym} 60 -1070 0 0 {name=p12 lab=P2B}
C {devices/ipin.sym} 60 -1040 0 0 {name=p13 lab=PD}
T {bohrix_ota: fully differential folded-cascode OTA, SC CMFB, power-down and wake clamp} 40 -1470 0 0 0.5 0.5 {}
T {Pins in the .subckt order. OUTP - OUTN = +A (INP - INN). VCM: output CM target (0.9 V). IBIAS: the bias block sinks 10 uA.
P1/P1B, P2/P2B: non-overlapping phases and complements. PD high: power down (phases stop with P1 high).} 260 -1400 0 0 0.3 0.3 {}
T {Input pair (pfet_01v8_lvt: VCMI 0.5 V leaves pfet_01v8 no headroom at ss, 1.62 V) and tail} 40 -1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -950 0 0 {name=MPIN1
L=0.5
W=480
nf=16
mult=1
ad=69.6 as=78.3
pd=484.64 ps=545.22
nrd=0.00060417 nrs=0.00060417
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt 480/0.5 in 16 fingers:
gm 0.66 mS at 38 uA (gm/Id
17), input 0.57 pF a side,
pair offset 1.0 mV at 1
sigma (tt .op and .ac, kit
Vth matching)} 80 -905 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -980 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 100 -950 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 140 -920 0 1 {name=l3 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 140 -950 0 1 {name=l4 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -950 0 0 {name=MPIN2
L=0.5
W=480
nf=16
mult=1
ad=69.6 as=78.3
pd=484.64 ps=545.22
nrd=0.00060417 nrs=0.00060417
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as MPIN1} 300 -905 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -980 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 -950 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 360 -920 0 1 {name=l7 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 360 -950 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 560 -950 0 0 {name=MPT
L=1
W=87.5
nf=7
mult=1
ad=14.5 as=14.5
pd=102.32 ps=102.32
nrd=0.00331429 nrs=0.00331429
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {7 MPBT widths (87.5/1 in 7
fingers of 12.5): 76 uA tail
at tt} 520 -905 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -980 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -950 0 0 {name=l10 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 580 -920 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 580 -950 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {Folded cascode: NMOS sinks and cascodes, PMOS cascodes and top sources} 40 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -650 0 0 {name=MNS1
L=4
W=63
nf=7
mult=1
ad=10.44 as=10.44
pd=74.32 ps=74.32
nrd=0.00460317 nrs=0.00460317
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {28 VBN units (63/4, 7
fingers of 9): 74 uA for pair
and cascode, long L for
output resistance} 80 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -680 0 1 {name=l13 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 140 -620 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -650 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 -650 0 0 {name=MNS2
L=4
W=63
nf=7
mult=1
ad=10.44 as=10.44
pd=74.32 ps=74.32
nrd=0.00460317 nrs=0.00460317
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MNS1} 300 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -680 0 1 {name=l17 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 -620 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -650 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -650 0 0 {name=MNC1
L=2
W=48
nf=2
mult=1
ad=6.96 as=13.92
pd=48.58 ps=97.16
nrd=0.00604167 nrs=0.00604167
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {48/2 in 2 fingers: vdsat
0.11 V at 36 uA for output
swing, L=2 for gain} 520 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l21 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 540 -650 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 580 -620 0 1 {name=l23 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -650 0 0 {name=MNC2
L=2
W=48
nf=2
mult=1
ad=6.96 as=13.92
pd=48.58 ps=97.16
nrd=0.00604167 nrs=0.00604167
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MNC1} 740 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -680 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 760 -650 0 0 {name=l26 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 800 -620 0 1 {name=l27 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 800 -650 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=MPC1
L=1
W=60
nf=2
mult=1
ad=8.7 as=17.4
pd=60.58 ps=121.16
nrd=0.00483333 nrs=0.00483333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {60/1 in 2 fingers: vdsat
0.13 V at 36 uA for output
swing} 960 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l29 sig_type=std_logic lab=PCN}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -650 0 0 {name=MPC2
L=1
W=60
nf=2
mult=1
ad=8.7 as=17.4
pd=60.58 ps=121.16
nrd=0.00483333 nrs=0.00483333
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MPC1} 1180 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 -680 0 1 {name=l33 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 1200 -650 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1240 -620 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1240 -650 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -650 0 0 {name=MPS1
L=2
W=100
nf=4
mult=1
ad=14.5 as=21.75
pd=101.16 ps=151.74
nrd=0.0029 nrs=0.0029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {4 MPB widths (100/2, 4
fingers of 25): 42 uA, 36 uA
to the cascode and 5.5 uA to
the CM pair} 1400 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -680 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1460 -620 0 1 {name=l39 sig_type=std_logic lab=PCN}
C {devices/lab_pin.sym} 1460 -650 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -650 0 0 {name=MPS2
L=2
W=100
nf=4
mult=1
ad=14.5 as=21.75
pd=101.16 ps=151.74
nrd=0.0029 nrs=0.0029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as MPS1} 1620 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -680 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 -650 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1680 -620 0 1 {name=l43 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 1680 -650 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -650 0 0 {name=MNCB
L=5
W=0.8
nf=1
mult=1
ad=0.232 as=0.232
pd=2.18 ps=2.18
nrd=0.3625 nrs=0.3625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {0.8/5 diode at 3 uA puts
VBNC at 0.98 V, the NMOS
cascode gate} 1840 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 -680 0 1 {name=l45 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1860 -650 0 0 {name=l46 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1900 -620 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -650 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -650 0 0 {name=MPCB
L=4
W=10
nf=1
mult=1
ad=2.9 as=2.9
pd=20.58 ps=20.58
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {10/4 diode at 10.8 uA, four
times the 2.5/4 at 2.7 uA that
put VBPC 1.36 V below VDD (not
remeasured), the PMOS cascode gate} 2060 -605 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -680 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -650 0 0 {name=l50 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2120 -620 0 1 {name=l51 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2120 -650 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {CM control pair: CMC against VCM, current taken from the PMOS cascode sources (PCN, PCP)} 40 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -350 0 0 {name=MCM1
L=1
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {8/1 at 5.5 uA, gm 0.10 mS:
the CM loop gain stage} 80 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l53 sig_type=std_logic lab=PCN}
C {devices/lab_pin.sym} 100 -350 0 0 {name=l54 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 140 -320 0 1 {name=l55 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 -350 0 0 {name=MCM2
L=1
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MCM1} 300 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l57 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l58 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 360 -320 0 1 {name=l59 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -350 0 0 {name=MCM3
L=1
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MCM1, VCM side} 520 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -350 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l63 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -350 0 0 {name=MCM4
L=1
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as MCM3} 740 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -350 0 0 {name=l66 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l67 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 800 -350 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MCMT
L=4
W=18
nf=2
mult=1
ad=2.61 as=5.22
pd=18.58 ps=37.16
nrd=0.0161111 nrs=0.0161111
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {8 VBN units (18/4, 2 fingers of 9): 21 uA CM tail} 960 -305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=l69 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {SC CMFB: fixed caps CC from the outputs to CMC; refresh caps CR reset between VCM and VCM in P1, in parallel in P2} 40 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -50 0 0 {name=CC1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {about 68 fF, a light
load on the output
next to Cs + Cf} 80 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l73 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l74 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -50 0 0 {name=CC2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {same as CC1} 240 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l75 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l76 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -50 0 0 {name=CR1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {equal to CC, so each
P2 halves the CMC
error} 400 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 440 -80 0 0 {name=l77 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 440 -20 0 0 {name=l78 sig_type=std_logic lab=RB1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -50 0 0 {name=CR2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {same as CR1} 560 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l79 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l80 sig_type=std_logic lab=RB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -50 0 0 {name=S1N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum lvt NMOS, little
charge onto 68 fF} 720 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l81 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 740 -50 0 0 {name=l82 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 780 -20 0 1 {name=l83 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 780 -50 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -50 0 0 {name=S1P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt PMOS at its minimum L} 940 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l85 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 960 -50 0 0 {name=l86 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1000 -20 0 1 {name=l87 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 1000 -50 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -50 0 0 {name=S2N
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {L=0.35 leaks 3x less than
0.15 (ff, 105 C) on the
plate that meets CMC} 1160 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l89 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l90 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l91 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -50 0 0 {name=S2P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt PMOS at its minimum L} 1380 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1440 -80 0 1 {name=l93 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l94 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1440 -20 0 1 {name=l95 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 1440 -50 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -50 0 0 {name=S3N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as S1N} 1600 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -80 0 1 {name=l97 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l98 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1660 -20 0 1 {name=l99 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -50 0 0 {name=S3P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as S1P} 1820 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 -80 0 1 {name=l101 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1840 -50 0 0 {name=l102 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1880 -20 0 1 {name=l103 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 1880 -50 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -50 0 0 {name=S4N
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as S2N} 2040 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -80 0 1 {name=l105 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 2060 -50 0 0 {name=l106 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2100 -20 0 1 {name=l107 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -50 0 0 {name=S4P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as S2P} 2260 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l109 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l110 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 2320 -20 0 1 {name=l111 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -50 0 0 {name=S5N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as S1N} 2480 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2540 -80 0 1 {name=l113 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 2500 -50 0 0 {name=l114 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2540 -20 0 1 {name=l115 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2540 -50 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -50 0 0 {name=S5P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as S1P} 2700 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2760 -80 0 1 {name=l117 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2720 -50 0 0 {name=l118 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2760 -20 0 1 {name=l119 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} 2760 -50 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 -50 0 0 {name=S6N
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as S2N} 2920 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -80 0 1 {name=l121 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 2940 -50 0 0 {name=l122 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2980 -20 0 1 {name=l123 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2980 -50 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 -50 0 0 {name=S6P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as S2P} 3140 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 -80 0 1 {name=l125 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 3160 -50 0 0 {name=l126 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 3200 -20 0 1 {name=l127 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 3200 -50 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -50 0 0 {name=S7N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as S1N} 3360 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3420 -80 0 1 {name=l129 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 3380 -50 0 0 {name=l130 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3420 -20 0 1 {name=l131 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3420 -50 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 -50 0 0 {name=S7P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as S1P} 3580 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3640 -80 0 1 {name=l133 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 3600 -50 0 0 {name=l134 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 3640 -20 0 1 {name=l135 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} 3640 -50 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 -50 0 0 {name=S8N
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as S2N} 3800 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3860 -80 0 1 {name=l137 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 3820 -50 0 0 {name=l138 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 3860 -20 0 1 {name=l139 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 3860 -50 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4060 -50 0 0 {name=S8P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as S2P} 4020 -5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4080 -80 0 1 {name=l141 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 4040 -50 0 0 {name=l142 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 4080 -20 0 1 {name=l143 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 4080 -50 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {Bias from IBIAS (lvt diode, 10 uA sunk by the bias block): VBN (sinks, CM tail), VBP (top sources), VBT (tail), VBNC, VBPC} 40 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 250 0 0 {name=MB0
L=2
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt 8/2 diode for the 10
uA from the bias block,
long L for mirror accuracy} 80 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 220 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 250 0 0 {name=l146 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 140 280 0 1 {name=l147 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 140 250 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 250 0 0 {name=MB1
L=2
W=8.6
nf=1
mult=1
ad=2.494 as=2.494
pd=17.78 ps=17.78
nrd=0.033721 nrs=0.033721
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {8.6/2 gives 10.9 uA, a VBN
unit of 2.7 uA at tt} 300 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 220 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 250 0 0 {name=l150 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 360 280 0 1 {name=l151 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 250 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 250 0 0 {name=MNB
L=4
W=9
nf=1
mult=1
ad=2.61 as=2.61
pd=18.58 ps=18.58
nrd=0.0322222 nrs=0.0322222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 VBN units (9/4), diode;
every VBN mirror uses 9 um
fingers so ratios hold} 520 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 220 0 1 {name=l153 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 250 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 580 280 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 250 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 250 0 0 {name=MNFP
L=4
W=9
nf=1
mult=1
ad=2.61 as=2.61
pd=18.58 ps=18.58
nrd=0.0322222 nrs=0.0322222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 VBN units (9/4), 10.8 uA
into MPB} 740 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 220 0 1 {name=l157 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 760 250 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 800 280 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 250 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MPB
L=2
W=25
nf=1
mult=1
ad=7.25 as=7.25
pd=50.58 ps=50.58
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {25/2 diode for VBP; the
sources use the same finger} 960 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 250 0 0 {name=l162 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l163 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 250 0 0 {name=MNFT
L=4
W=9
nf=1
mult=1
ad=2.61 as=2.61
pd=18.58 ps=18.58
nrd=0.0322222 nrs=0.0322222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 VBN units (9/4), 10.8 uA
into MPBT} 1180 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l165 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l166 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1240 280 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 250 0 0 {name=MPBT
L=1
W=12.5
nf=1
mult=1
ad=3.625 as=3.625
pd=25.58 ps=25.58
nrd=0.0232 nrs=0.0232
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {12.5/1 diode for VBT, one
finger of MPT} 1400 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 220 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l170 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1460 280 0 1 {name=l171 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1460 250 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 250 0 0 {name=MB2
L=2
W=2.2
nf=1
mult=1
ad=0.638 as=0.638
pd=4.98 ps=4.98
nrd=0.13182 nrs=0.13182
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt 2.2/2, 3 uA into MNCB} 1620 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 220 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l174 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1680 280 0 1 {name=l175 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 250 0 0 {name=MNFC
L=4
W=9
nf=1
mult=1
ad=2.61 as=2.61
pd=18.58 ps=18.58
nrd=0.0322222 nrs=0.0322222
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {4 VBN units (9/4), 10.8 uA
into MPCB} 1840 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l177 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1860 250 0 0 {name=l178 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 250 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {Power-down: PDB; bias lines and internal nodes driven to the rails while PD is high} 40 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 550 0 0 {name=MPDI_P
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.84/0.5: its load is
seven minimum gates} 80 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 520 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 550 0 0 {name=l182 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 140 580 0 1 {name=l183 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 140 550 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 550 0 0 {name=MPDI_N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls PDB
low when PD rises, which
is not timed} 300 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 520 0 1 {name=l185 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 320 550 0 0 {name=l186 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 360 580 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 550 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 550 0 0 {name=MPD1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls IBIAS
to VDD in power-down,
where no current flows} 520 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 520 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 550 0 0 {name=l190 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 580 580 0 1 {name=l191 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 580 550 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 550 0 0 {name=MPD2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls VBP to
VDD in power-down, where
no current flows} 740 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 520 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 550 0 0 {name=l194 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 800 580 0 1 {name=l195 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 800 550 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 550 0 0 {name=MPD3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls VBPC
to VDD in power-down,
where no current flows} 960 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 550 0 0 {name=l198 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l199 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1220 550 0 0 {name=MPD4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls PCN to
VDD in power-down, where
no current flows} 1180 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l202 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1240 580 0 1 {name=l203 sig_type=std_logic lab=PCN}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 550 0 0 {name=MPD5
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls PCP to
VDD in power-down, where
no current flows} 1400 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l206 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1460 580 0 1 {name=l207 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 550 0 0 {name=MPD6
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls CMT to
VDD in power-down, where
no current flows} 1620 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 550 0 0 {name=l210 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1680 580 0 1 {name=l211 sig_type=std_logic lab=CMT}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 550 0 0 {name=MPD12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {minimum size: pulls VBT to
VDD in power-down, where
no current flows} 1840 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 550 0 0 {name=l214 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l215 sig_type=std_logic lab=VBT}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 550 0 0 {name=MPD7
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls VBN to
VSS in power-down, where
no current flows} 2060 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l217 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2080 550 0 0 {name=l218 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2120 580 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 550 0 0 {name=MPD8
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls VBNC
to VSS in power-down,
where no current flows} 2280 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 520 0 1 {name=l221 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2300 550 0 0 {name=l222 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2340 580 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 550 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2540 550 0 0 {name=MPD9
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls FOLDN
to VSS in power-down,
where no current flows} 2500 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2560 520 0 1 {name=l225 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 2520 550 0 0 {name=l226 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2560 580 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 550 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2760 550 0 0 {name=MPD10
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls FOLDP
to VSS in power-down,
where no current flows} 2720 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 520 0 1 {name=l229 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 2740 550 0 0 {name=l230 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2780 580 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 550 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 550 0 0 {name=MPD11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls TAIL
to VSS in power-down,
where no current flows} 2940 595 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 520 0 1 {name=l233 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2960 550 0 0 {name=l234 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 3000 580 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 550 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {Wake: outputs and CMC stay clamped to VCM in PD and until the bias lines have settled (timer TW from the VBP line)} 40 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 850 0 0 {name=MPW
L=2
W=2.3
nf=1
mult=1
ad=0.667 as=0.667
pd=5.18 ps=5.18
nrd=0.12609 nrs=0.12609
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {2.3/2 on VBP: about 1 uA
into CTW} 80 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 140 820 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 850 0 0 {name=l238 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 140 880 0 1 {name=l239 sig_type=std_logic lab=TW}
C {devices/lab_pin.sym} 140 850 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 850 0 0 {name=CTW model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {about 0.28 pF, the
wake timer charged
by MPW} 300 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 820 0 0 {name=l241 sig_type=std_logic lab=TW}
C {devices/lab_pin.sym} 340 880 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 850 0 0 {name=MNW
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: empties CTW
during power-down} 460 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 820 0 1 {name=l243 sig_type=std_logic lab=TW}
C {devices/lab_pin.sym} 480 850 0 0 {name=l244 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 520 880 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 850 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 850 0 0 {name=MIW1P
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.42/0.5, weak against
MIW1N, so the inverter
trips low on TW} 680 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 820 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 850 0 0 {name=l248 sig_type=std_logic lab=TW}
C {devices/lab_pin.sym} 740 880 0 1 {name=l249 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 740 850 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 850 0 0 {name=MIW1N
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1/0.15, strong, for the
low trip point} 900 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 820 0 1 {name=l251 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 920 850 0 0 {name=l252 sig_type=std_logic lab=TW}
C {devices/lab_pin.sym} 960 880 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 850 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 850 0 0 {name=MIW2P
L=0.5
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.34524 nrs=0.34524
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {0.84/0.5, drives CLAMPB} 1120 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 820 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 850 0 0 {name=l256 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1180 880 0 1 {name=l257 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 850 0 0 {name=MIW2N
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {minimum size: pulls CLAMPB
low to clamp, which is not
timed} 1340 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 820 0 1 {name=l259 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 1360 850 0 0 {name=l260 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1400 880 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 850 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 850 0 0 {name=SPD1N
L=0.15
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {lvt 8/0.15 with SPD1P: a
low-resistance clamp of
OUTP to VCM} 1560 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l263 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l264 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l265 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 850 0 0 {name=SPD1P
L=0.35
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt 8/0.35, PMOS half of
the OUTP clamp} 1780 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1840 820 0 1 {name=l267 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l268 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 1840 880 0 1 {name=l269 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1840 850 0 1 {name=l270 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 850 0 0 {name=SPD2N
L=0.15
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {same as SPD1N, OUTN} 2000 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 820 0 1 {name=l271 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l272 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 2060 880 0 1 {name=l273 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2060 850 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 850 0 0 {name=SPD2P
L=0.35
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as SPD1P, OUTN} 2220 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2280 820 0 1 {name=l275 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2240 850 0 0 {name=l276 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 2280 880 0 1 {name=l277 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 2280 850 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 850 0 0 {name=SPD3N
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {minimum lvt NMOS: CMC
carries only its
capacitors} 2440 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 820 0 1 {name=l279 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2460 850 0 0 {name=l280 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 2500 880 0 1 {name=l281 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2500 850 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 850 0 0 {name=SPD3P
L=0.35
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.69048 nrs=0.69048
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt PMOS at its minimum L} 2660 895 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l283 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l284 sig_type=std_logic lab=CLAMPB}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l285 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l286 sig_type=std_logic lab=VDD}
