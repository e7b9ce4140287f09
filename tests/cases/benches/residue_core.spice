* stand-ins for the residue bench: phases from CLK, a fixed VCMI, and a core whose hold and
* first step are smooth functions of the present input and phase
* core_hold, core_gain, core_sign and core_late are parameters of the case; core_late scales the
* first step by 1 + core_late/2 at P2E's half-supply crossing and not 15 ns before it

.subckt bohrix_bias VDD VSS PD IOTA VCMI
riota IOTA VSS 100k
vvcmi VCMI VSS 0.5
.ends

.subckt bohrix_phases VDD VSS CLK PD SAMPLE CALSHORT P1 P1B P1E P2 P2B P2E CMPCLK SIN SINB SCM
+ SCMB SHO SHOB TRK TRKB
bp1 P1 VSS v = 0.9 * (1 + tanh((v(CLK, VSS) - 0.9) / 0.05))
bp2 P2 VSS v = 0.9 * (1 + tanh((0.9 - v(CLK, VSS)) / 0.05))
rp1b P1B VSS 1meg
rp1e P1E VSS 1meg
rp2b P2B VSS 1meg
bp2e P2E VSS v = 0.9 * (1 + tanh((0.5 - v(CLK, VSS)) / 0.05))
rcmp CMPCLK VSS 1meg
rsin SIN VSS 1meg
rsinb SINB VSS 1meg
rscm SCM VSS 1meg
rscmb SCMB VSS 1meg
rsho SHO VSS 1meg
rshob SHOB VSS 1meg
rtrk TRK VSS 1meg
rtrkb TRKB VSS 1meg
.ends

.subckt bohrix_core AVDD AVSS VINP VINN VREFP VREFN VCM VCMI IBIAS PD P1 P1B P1E P2 P2B P2E
+ CMPCLK TRK TRKB SIN SINB SCM SCMB SHO SHOB FORCE FBIT COMP
bin vd AVSS v = v(VINP, VINN)
bchbp chbp AVSS v = 0.9 + v(vd, AVSS) / 2
bchbn chbn AVSS v = 0.9 - v(vd, AVSS) / 2
bod od AVSS v = v(P1, AVSS) / 1.8 * {core_hold} * v(vd, AVSS)
+ + v(P2, AVSS) / 1.8 * ({core_gain} * {core_hold} * v(vd, AVSS) - ({core_gain} - 1) * 0.6 * tanh(v(vd, AVSS) / 0.001))
+ * (1 + {core_late} * (1 - v(P2E, AVSS) / 1.8))
boutp outp AVSS v = 0.9 + v(od, AVSS) / 2
boutn outn AVSS v = 0.9 - v(od, AVSS) / 2
bcomp COMP AVSS v = 0.9 * (1 + tanh({core_sign} * v(vd, AVSS) / 0.001))
.ends
