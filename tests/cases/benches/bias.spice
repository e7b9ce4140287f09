* bias generator stand-in with first-order settling

.subckt bohrix_bias VDD VSS PD IOTA VCMI
* enables: PD low, and the supply above 1.7 V
bawake awake VSS v = v(PD, VSS) < 0.9 ? 1 : 0
bpowered powered VSS v = v(VDD, VSS) > 1.7 ? {bias_ramp_starts} + (1 - {bias_ramp_starts}) * v(early) : 0

* With bias_ramp_starts = 0 only a supply present at the operating point starts the block.
bearly VSS early i = time > 0 ? 0 : v(VDD, VSS) / 1.8 - v(early)
cearly early VSS 1

* settling states
* Each state sits on 1 F, so its current is its slope. The wake after 5 us has its own time constants.
bwake VSS wake i = (v(awake) - v(wake)) / (time < 5u ? {bias_tau_wake1} : {bias_tau_wake2})
cwake wake VSS 1
bsupply VSS supply i = (v(powered) - v(supply)) / {bias_tau_ramp}
csupply supply VSS 1
bvcmi VSS vcmi_state i = ({bias_vcmi} * v(awake) * v(powered) - v(vcmi_state))
+ / (time < 5u ? {bias_tau_vcmi1} : {bias_tau_vcmi2})
cvcmi vcmi_state VSS 1

* reference loop through X and GP, two poles
* Its nodes sit at 0 V and touch nothing else.
rx X VSS {bias_rx}
cx X VSS {bias_cx}
rgp GP VSS {bias_rgp}
cgp GP VSS {bias_cgp}
gforward VSS GP X VSS {bias_gx}
greturn X VSS GP VSS {bias_ggp}

* VCMI buffer from VR, a pole in amp and a current (bias_go) or voltage (bias_vgain) output
* It follows VCMI's deviation from vcmi_state, so with bias_vgm = 0 it is absent.
rvr VR VSS 1meg
bamp VSS amp i = {bias_vgm} * (v(VR, VSS) - v(VCMI, VSS) + v(vcmi_state, VSS))
ramp amp VSS {bias_ramp}
camp amp VSS {bias_camp}

* outputs
* IOTA needs 0.2 V of headroom, and its leakage can differ with PD high.
biota IOTA VSS i = ({bias_iota} * v(wake) * v(supply) + (v(awake) > 0.5 ? {bias_leak} : {bias_leak_pd}))
+ * min(1, max(0, v(IOTA, VSS) / 0.2))
bdraw VDD VSS i = {bias_idd} * v(wake) * v(supply) + {bias_ipd}
bvcmi_out vcmi_out VSS v = v(vcmi_state, VSS) + {bias_vgain} * v(amp, VSS)
rvcmi vcmi_out VCMI {bias_rout}
bvcmi_go VSS VCMI i = {bias_go} * v(amp, VSS)
cvcmi_out VCMI VSS {bias_cout}
.ends bohrix_bias
