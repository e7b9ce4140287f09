* bohrix: the converter macro, core, bias, phases, reference decoupling and the logic

.subckt bohrix AVDD AVSS DVDD DVSS VINP VINN VREFP VREFN VCM CLK RST_N PD START CAL
+ DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE BUSY
+ RAW15 RAW14 RAW13 RAW12 RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ RADIX8 RADIX7 RADIX6 RADIX5 RADIX4 RADIX3 RADIX2 RADIX1 RADIX0 CALFAIL

* analog blocks
xcore AVDD AVSS VINP VINN VREFP VREFN VCM vcmi ibias pda
+ p1 p1b p1e p2 p2b p2e cmpclk trk trkb sin sinb scm scmb sho shob forced fbit comp bohrix_core
xbias AVDD AVSS pda ibias vcmi bohrix_bias
xphases AVDD AVSS clka pda sample calshort
+ p1 p1b p1e p2 p2b p2e cmpclk sin sinb scm scmb sho shob trk trkb bohrix_phases

* CLK and PD input buffers, PMOS at L=0.2 for power-down leakage
xck1n clkb CLK AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xck1p clkb CLK AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck2n clka clkb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xck2p clka clkb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpd1n pdb PD AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xpd1p pdb PD AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xpd2n pda pdb AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xpd2p pda pdb AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* reference decoupling, 21 pF each: 30 um x 30 um plates, twelve in parallel
xdrp VREFP AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12
xdrn VREFN AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12
xdcm VCM AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12

* logic: pins and comparator into the co-simulated logic
aadc [CLK RST_N PD START CAL comp] [d_clk d_rst_n d_pd d_start d_cal d_comp] logic_in
.model logic_in adc_bridge in_low=0.8 in_high=0.8 rise_delay=100p fall_delay=100p
alogic [d_clk d_rst_n d_pd d_start d_cal d_comp]
+ [d_sample d_calshort d_forced d_fbit d_done d_busy d_calfail
+ d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_raw15 d_raw14 d_raw13 d_raw12 d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0
+ d_radix8 d_radix7 d_radix6 d_radix5 d_radix4 d_radix3 d_radix2 d_radix1 d_radix0] bohrix_logic_sim
.model bohrix_logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bohrix_cosim.vvp"]

* logic outputs: controls through driver pairs, pins straight from the bridges
actl [d_sample d_calshort d_forced d_fbit] [sample_d calshort_d forced_d fbit_d] logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=200p t_fall=200p
xdr1n sample_b sample_d DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xdr1p sample_b sample_d DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr2n sample sample_b DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr2p sample sample_b DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
xdr3n calshort_b calshort_d DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xdr3p calshort_b calshort_d DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr4n calshort calshort_b DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr4p calshort calshort_b DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
xdr5n forced_b forced_d DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xdr5p forced_b forced_d DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr6n forced forced_b DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr6p forced forced_b DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
xdr7n fbit_b fbit_d DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
xdr7p fbit_b fbit_d DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr8n fbit fbit_b DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
xdr8p fbit fbit_b DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1

aout [d_done d_busy d_calfail d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_raw15 d_raw14 d_raw13 d_raw12 d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0
+ d_radix8 d_radix7 d_radix6 d_radix5 d_radix4 d_radix3 d_radix2 d_radix1 d_radix0]
+ [DONE BUSY CALFAIL DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ RAW15 RAW14 RAW13 RAW12 RAW11 RAW10 RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0
+ RADIX8 RADIX7 RADIX6 RADIX5 RADIX4 RADIX3 RADIX2 RADIX1 RADIX0] logic_out

* estimated wire loads on the long nets
cwvp VINP AVSS 100f
cwvn VINN AVSS 100f
cwck clka AVSS 100f
cwpd pda AVSS 100f
cwcm vcmi AVSS 100f
cwib ibias AVSS 50f
cwp1 p1 AVSS 50f
cwp2 p2 AVSS 50f
cwp1b p1b AVSS 50f
cwp2b p2b AVSS 50f

.ends bohrix
