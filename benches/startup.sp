bohrix bias start-up

* two wakes, from the settled power-down state at 1 us and after a 5 us power-down at 9 us
vdda vdda 0 {vdd}
vpda pda_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd} 9u {vdd} 9.001u 0)
rpda pda_drive pda 50
xbiasa vdda 0 pda iota_a vcmi_a bohrix_bias

* OTA bias input, a diode-connected 4/1 PMOS on its own supply
vloada loada 0 {vdd}
xloada iota_a iota_a loada loada sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MDAC top plates, two 3 pF groups swapped between VCMI and the summing node every phase.
* The summing node is modelled as VCMI, 20 ns late, plus 2 mV of OTA offset.
vclk vdd_clk 0 {vdd}
vph1 ph1_drive 0 pulse(0 {vdd} 2n 1n 1n 113.6n 235.29n)
rph1 ph1_drive ph1 50
vph1b ph1b_drive 0 pulse({vdd} 0 2n 1n 1n 113.6n 235.29n)
rph1b ph1b_drive ph1b 50
vph2 ph2_drive 0 pulse(0 {vdd} 119.6n 1n 1n 113.6n 235.29n)
rph2 ph2_drive ph2 50
vph2b ph2b_drive 0 pulse({vdd} 0 119.6n 1n 1n 113.6n 235.29n)
rph2b ph2b_drive ph2b 50

efollow follow 0 vcmi_a 0 1
rfollow follow vcmi_late 100
cfollow vcmi_late 0 200p
esum sum 0 vol='v(vcmi_late) + 2m'

xtopa1 vcmi_a topa ph1 ph1b vdd_clk 0 bohrix_tgate
xtopa2 sum topa ph2 ph2b vdd_clk 0 bohrix_tgate
ctopa topa 0 3p
xtopb1 vcmi_a topb ph2 ph2b vdd_clk 0 bohrix_tgate
xtopb2 sum topb ph1 ph1b vdd_clk 0 bohrix_tgate
ctopb topb 0 3p

* VCMI as the top plates leave it, sampled 1.4 ns before each phase ends
vstrobe strobe 0 pulse(0 1 110n 0.1n 0.1n 5n 117.645n)
ssample follow held strobe 0 sample
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e12
chold held 0 1p

* supply ramp from 0 V in 1 us with PD low
vddb vddb 0 pwl(0 0 0.1u 0 1.1u {vdd})
vpdb pdb_drive 0 0
rpdb pdb_drive pdb 50
xbiasb vddb 0 pdb iota_b vcmi_b bohrix_bias
vloadb loadb 0 pwl(0 0 0.1u 0 1.1u {vdd})
xloadb iota_b iota_b loadb loadb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcmib vcmi_b 0 6p

* reference loop, X held through 1 uF in both copies and GP held as well in D
vddc vddc 0 {vdd}
vpdc pdc 0 0
xbiasc vddc 0 pdc iota_c vcmi_c bohrix_bias
xbiasd vddc 0 pdc iota_d vcmi_d bohrix_bias
vloadc loadc 0 {vdd}
xloadc iota_c iota_c loadc loadc sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vloadd loadd 0 {vdd}
xloadd iota_d iota_d loadd loadd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcmic vcmi_c 0 6p
cvcmid vcmi_d 0 6p
vxac xac 0 dc 0 ac 1
vsensec xac xc 0
cxc xc xbiasc.x 1u
vsensed xac xd 0
cxd xd xbiasd.x 1u
cgpd xbiasd.gp 0 1u

.control
set num_threads=1

* reference loop gain, from a started reference only
op
let iota_c_ua = -i(vloadc) * 1e6
let iota_d_ua = -i(vloadd) * 1e6
if iota_c_ua lt 5 or iota_d_ua lt 5
  echo "ERROR: a loop copy has no started reference ($&iota_c_ua, $&iota_d_ua uA)"
  set loopbad = 1
end
ac dec 50 1k 1g
let tref = i(vsensec)/i(vsensed) - 1
let tref_db = db(tref)
let tref_ph = 180/pi*cph(tref)
let ugf_ref = -1
let ph_ref = -999
let tref_lf = -999
meas ac ugf_ref when tref_db=0 fall=1
meas ac tref_lf find tref_db at=1e3
if ugf_ref gt 0
  meas ac ph_ref find tref_ph at=ugf_ref
end
if ph_ref gt -900 and tref_lf gt 0 and not $?loopbad
  let bias_pm = 180 + ph_ref
  let bias_ugf_mhz = ugf_ref / 1e6
  * broken at X, which read an ideal break at M5's gate within 0.1 deg at tt, ss and ff
  echo "bias_phase_margin_deg = $&bias_pm"
  echo "bias_ugf_mhz = $&bias_ugf_mhz"
  echo "bias_loop_gain_db = $&tref_lf"
end

* The loop copies are switched off for the transient, which their 1 uF holds slow to minutes.
alter vddc dc=0
alter vloadc dc=0
alter vloadd dc=0
save i(vloada) i(vloadb) i(vdda) v(held) v(vcmi_b)
tran 0.5n 12u 0 1n

* settled values
let iota_a_end = 1
let iota_b_end = 1
let vcmi_end = -1
let vcmi_b_end = -1
let idd_active = 1
let idd_down = 1
meas tran iota_a_end avg i(vloada) from=11.5u to=12u
meas tran iota_b_end avg i(vloadb) from=11.5u to=12u
meas tran vcmi_end avg v(held) from=11.5u to=12u
meas tran vcmi_b_end avg v(vcmi_b) from=11.5u to=12u
meas tran idd_active avg i(vdda) from=11.5u to=12u
meas tran idd_down avg i(vdda) from=8u to=9u

* last exit from each settling band, with the other wake masked off
let error_a = abs(i(vloada) / iota_a_end - 1)
let error_v = abs(v(held) - vcmi_end)
let first = time lt 4u
let second = time gt 5u
let error_a1 = error_a * first
let error_a2 = error_a * second
let error_v1 = error_v * first
let error_v2 = error_v * second
let error_b = abs(i(vloadb) / iota_b_end - 1)
let ta1 = -1
let ta2 = -1
let tv1 = -1
let tv2 = -1
let tb = -1
meas tran ta1 when error_a1=0.01 cross=last
meas tran ta2 when error_a2=0.01 cross=last
meas tran tv1 when error_v1=1m cross=last
meas tran tv2 when error_v2=1m cross=last
meas tran tb when error_b=0.01 cross=last

let iota_ua = -iota_a_end * 1e6
let iota_ramp_ua = -iota_b_end * 1e6
let vcmi_v = vcmi_end
let vcmi_load_mv = (vcmi_end - vcmi_b_end) * 1e3
let idd_ua = -idd_active * 1e6
let pd_ua = -idd_down * 1e6
if iota_a_end lt 0 and iota_b_end lt 0
  echo "iota_ua = $&iota_ua"
end
if vcmi_end gt 0 and vcmi_b_end gt 0
  echo "vcmi_v = $&vcmi_v"
  echo "vcmi_load_mv = $&vcmi_load_mv"
end
if idd_active lt 0 and idd_down lt 0.5
  echo "idd_ua = $&idd_ua"
  echo "pd_ua = $&pd_ua"
end

* PD falls at 1.0005 us and 9.0005 us, the ramp ends at 1.1 us. A reference that never
* started settles too, on its leakage, so the start figures need at least half the design current.
if ta1 gt 0 and ta2 gt 0 and tb gt 0 and iota_ua gt 5 and abs(iota_ramp_ua / iota_ua - 1) lt 0.01
  let wake1 = (ta1 - 1.0005u) * 1e6
  let wake2 = (ta2 - 9.0005u) * 1e6
  let start_wake_us = wake1 gt wake2 ? wake1 : wake2
  let start_ramp_us = tb gt 1.1u ? (tb - 1.1u) * 1e6 : 0
  let start_us = start_wake_us gt start_ramp_us ? start_wake_us : start_ramp_us
  echo "start_wake_us = $&start_wake_us"
  echo "start_ramp_us = $&start_ramp_us"
  echo "start_us = $&start_us"
end
if tv1 gt 0 and tv2 gt 0 and vcmi_end gt 0
  let settle1 = (tv1 - 1.0005u) * 1e6
  let settle2 = (tv2 - 9.0005u) * 1e6
  let vcmi_settle_us = settle1 gt settle2 ? settle1 : settle2
  echo "vcmi_settle_us = $&vcmi_settle_us"
end
.endc

.end
