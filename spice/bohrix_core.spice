* bohrix_core: radix-1.9 MDAC with its OTA, comparator, switches and reference select

.subckt bohrix_core AVDD AVSS VINP VINN VREFP VREFN VCM VCMI IBIAS PD
+ P1 P1B P1E P2 P2B P2E CMPCLK TRK TRKB SIN SINB SCM SCMB SHO SHOB FORCE FBIT COMP

* amplifier and comparator
* OUTP - OUTN = A (INP - INN): the P half's capacitors return to INN
xota AVDD AVSS sumn sump outp outn VCM IBIAS P1 P1B P2 P2B PD bohrix_ota
* the comparator tracks the outputs through its own switches
xcmp AVDD AVSS outp outn CMPCLK COMP compb valid TRK TRKB bohrix_comparator

* capacitors, plain area ratio Cs:Cf = 0.9:1 on one width; c0 (capm) on the summing side
* Cf 19.35 um x 19.35 um effective, 0.749 pF
xcfp ctp outp sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 mult=1
xcfn ctn outn sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5 mult=1
* Cs same width, 0.9 of the drawn length, 0.673 pF
xcsp ctp csbp sky130_fd_pr__cap_mim_m3_1 w=19.5 l=17.55 mult=1
xcsn ctn csbn sky130_fd_pr__cap_mim_m3_1 w=19.5 l=17.55 mult=1
* Ch 1.5 pF: twice Cf for kT/C and a hold factor near one
xchp chtp chbp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 mult=1
xchn chtn chbn sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 mult=1

* top-plate switches near VCMI, NMOS only
* W=2 halves the switch resistance inside the hold loop (hand estimate 0.5 kohm at tt)
xs1p chtp P1 sump AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs1n chtn P1 sumn AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs5p ctp P2 sump AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xs5n ctn P2 sumn AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* W=1 for the switches to VCMI, outside the feedback path
xs2p chtp P2E VCMI AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs2n chtn P2E VCMI AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs4p ctp P1E VCMI AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xs4n ctn P1E VCMI AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* reset while Ch samples the input (SIN, or SCM in calibration): the summing nodes and the
* outputs are shorted, so the first hold starts from nearly the same charge whatever the
* previous conversion left there (without it the held input kept 4e-4 of that conversion's
* second residue at tt, in a fit to the extracted residue bench; with it about 0.5e-4 at tt
* and 1.8e-4 at ss remain)
* W=1: 9 ns with both summing nodes' 1.1 pF at ss, -40 C (hand estimate); junctions 1 fF a side
xrsi sump SIN sumn AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrsc sumn SCM sump AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* lvt: at 0.9 V from a 1.62 V gate the standard device has little overdrive at ss by hand
* (0.46 mV of bend left at ss, against 0.36 with lvt); W=2 for a few ns against Cf and the
* comparator's load (hand estimate)
xroi outp SIN outn AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xroc outn SCM outp AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* bottom-plate switches, transmission gates
* m=2 on the hold capacitor: it sits inside the hold loop
xs3p chbp outp SHO SHOB AVDD AVSS bohrix_tgate m=2
xs3n chbn outn SHO SHOB AVDD AVSS bohrix_tgate m=2
xs6p csbp outp P1 P1B AVDD AVSS bohrix_tgate m=1
xs6n csbn outn P1 P1B AVDD AVSS bohrix_tgate m=1
xs9p chbp VINP SIN SINB AVDD AVSS bohrix_tgate m=1
xs9n chbn VINN SIN SINB AVDD AVSS bohrix_tgate m=1
xs10p chbp VCM SCM SCMB AVDD AVSS bohrix_tgate m=1
xs10n chbn VCM SCM SCMB AVDD AVSS bohrix_tgate m=1

* reference switches: bit 1 puts VREFP on the P half
xs7p csbp VREFP rp rpb AVDD AVSS bohrix_tgate m=1
xs7n csbn VREFN rp rpb AVDD AVSS bohrix_tgate m=1
xs8p csbp VREFN rn rnb AVDD AVSS bohrix_tgate m=1
xs8n csbn VREFP rn rnb AVDD AVSS bohrix_tgate m=1

* reference select; every PMOS at L=0.2, which leaks about 280 times less than L=0.15 at ff and 105 C
* rp = P2 (FORCE FBIT + !FORCE VALID' COMP), rn likewise with the complements. VALID is
* delayed by two inverters so that the SR latch has flipped before a reference switch closes.
xi1n forceb FORCE AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xi1p forceb FORCE AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xi2n fbitb FBIT AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xi2p fbitb FBIT AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
* L=0.5 on the delay pair to slow it; its delay was not measured on its own
xi3n validb valid AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xi3p validb valid AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xi4n validd validb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xi4p validd validb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

* rpb = !(P2 (FORCE FBIT + forceb validd COMP)); series NMOS at W=1 for three-high stacks
xrpn1 rpb P2 rpx AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpn2 rpx FORCE rpf AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpn3 rpf FBIT AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpn4 rpx forceb rpv AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpn5 rpv validd rpc AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpn6 rpc COMP AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpp1 rpb P2 AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrpp2 rpm FORCE AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp3 rpm FBIT AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp4 rpb forceb rpm AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp5 rpb validd rpm AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp6 rpb COMP rpm AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpin rp rpb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xrpip rp rpb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1

* rnb = !(P2 (FORCE fbitb + forceb validd compb))
xrnn1 rnb P2 rnx AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnn2 rnx FORCE rnf AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnn3 rnf fbitb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnn4 rnx forceb rnv AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnn5 rnv validd rnc AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnn6 rnc compb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnp1 rnb P2 AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrnp2 rnm FORCE AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrnp3 rnm fbitb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrnp4 rnb forceb rnm AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrnp5 rnb validd rnm AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrnp6 rnb compb rnm AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrnin rn rnb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xrnip rn rnb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=1.68 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173 sa=0 sb=0 sd=0 mult=1 m=1

.ends bohrix_core
