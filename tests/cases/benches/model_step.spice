* stand-ins for the model's step deck: phases from CLK with SAMPLE latched in phase 1, a fixed
* VCMI, and a core that follows the model's equations. Its output slews at core_slew and
* settles with core_tau in the hold, settles with core_tau2 in the amplify phase, and is
* shorted while Ch samples. Differential quantities are node voltages (q on Ch, od at the
* output, h held by Cs and Cf). core_p2e 0 leaves P2E low.

.subckt bohrix_bias VDD VSS PD IOTA VCMI
riota IOTA VSS 100k
vvcmi VCMI VSS 0.5
.ends

.subckt bohrix_phases VDD VSS CLK PD SAMPLE CALSHORT P1 P1B P1E P2 P2B P2E CMPCLK SIN SINB SCM
+ SCMB SHO SHOB TRK TRKB
bs s VSS v = 0.5 * (1 + tanh((v(CLK, VSS) - 0.9) / 0.05))
rdelay s sd 1k
cdelay sd VSS 1p
bsq sq VSS v = 0.5 * (1 + tanh((v(sd, VSS) - 0.5) / 0.05))
bp1 P1 VSS v = 1.8 * v(sq, VSS)
bp1e P1E VSS v = 1.8 * v(s, VSS) * v(sq, VSS)
bp2 P2 VSS v = 1.8 * (1 - v(sq, VSS))
bp2e P2E VSS v = {core_p2e} * 1.8 * (1 - v(s, VSS)) * (1 - v(sq, VSS))
blatch VSS latch i = 1e-2 * v(sq, VSS) * (v(SAMPLE, VSS) / 1.8 - v(latch, VSS))
clatch latch VSS 1p
rlatch latch VSS 1e12
bsin SIN VSS v = v(P2, VSS) * 0.5 * (1 + tanh((v(latch, VSS) - 0.5) / 0.05))
rp1b P1B VSS 1meg
rp2b P2B VSS 1meg
rcmp CMPCLK VSS 1meg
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

* phase weights
bk1 k1 AVSS v = 0.5 * (1 + tanh((v(P1, AVSS) - 0.9) / 0.05))
bk1e k1e AVSS v = 0.5 * (1 + tanh((v(P1E, AVSS) - 0.9) / 0.05))
bk2 k2 AVSS v = 0.5 * (1 + tanh((v(P2, AVSS) - 0.9) / 0.05))
bk2e k2e AVSS v = 0.5 * (1 + tanh((v(P2E, AVSS) - 0.9) / 0.05))
bks ks AVSS v = 0.5 * (1 + tanh((v(SIN, AVSS) - 0.9) / 0.05))
bkf kf AVSS v = 0.5 * (1 + tanh((v(FORCE, AVSS) - 0.9) / 0.05))
bkb kb AVSS v = 0.5 * (1 + tanh((v(FBIT, AVSS) - 0.9) / 0.05))

* Ch: the input while sampling, the output otherwise, taken while P2E is high
bq AVSS q i = 1e-2 * v(k2e, AVSS) * (v(ks, AVSS) * ({core_sg} * v(VINP, VINN) + {core_so})
+ + (1 - v(ks, AVSS)) * v(od, AVSS) - v(q, AVSS))
cq q AVSS 1p
rq q AVSS 1e12

* held value, taken while P1E is high, and the decision on it
bh AVSS h i = 1e-2 * v(k1e, AVSS) * (v(od, AVSS) - v(h, AVSS))
ch h AVSS 1p
rh h AVSS 1e12
bc c AVSS v = 0.5 * (1 + tanh(({core_sign} * v(h, AVSS) + {core_cmp}) / 0.2m))
bcomp COMP AVSS v = 1.8 * v(c, AVSS)
bbit bit AVSS v = v(kf, AVSS) * v(kb, AVSS) + (1 - v(kf, AVSS)) * v(c, AVSS)
brp rp AVSS v = v(P2, AVSS) * v(bit, AVSS)
brn rn AVSS v = v(P2, AVSS) * (1 - v(bit, AVSS))

* output: hold, amplify by the bit's cubic within +-1.2 V, reset while sampling
bcubic a AVSS v = min(max(v(bit, AVSS) * ({a10} + {a11} * v(h, AVSS) + {a12} * v(h, AVSS) * v(h, AVSS)
+ + {a13} * v(h, AVSS) * v(h, AVSS) * v(h, AVSS))
+ + (1 - v(bit, AVSS)) * ({a00} + {a01} * v(h, AVSS) + {a02} * v(h, AVSS) * v(h, AVSS)
+ + {a03} * v(h, AVSS) * v(h, AVSS) * v(h, AVSS)), -1.2), 1.2)
bod AVSS od i = 1p * (v(k1, AVSS) * min(max(({core_hg} * v(q, AVSS) + {core_ho} - v(od, AVSS)) / {core_tau},
+ -{core_slew}), {core_slew})
+ + v(k2, AVSS) * (1 - v(ks, AVSS)) * (v(a, AVSS) - v(od, AVSS)) / {core_tau2}
+ - v(ks, AVSS) * v(od, AVSS) / 1n)
cod od AVSS 1p

boutp outp AVSS v = 0.9 + v(od, AVSS) / 2
boutn outn AVSS v = 0.9 - v(od, AVSS) / 2
bchbp chbp AVSS v = 0.9 + v(q, AVSS) / 2
bchbn chbn AVSS v = 0.9 - v(q, AVSS) / 2
.ends
