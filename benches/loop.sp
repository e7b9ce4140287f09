bohrix loop bench
* OTA in the MDAC hold configuration (P1 static), and the VCMI buffer with the top-plate loads

.param ibias=10u vcmi=0.5 chold=1.5p csf=1.425p cin_par=50f ccmp=20f cwire=50f lbig=1e12 cbig=1u

VDD vdd 0 {vdd}
VCMI vcmi 0 {vcmi}
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VPD pd 0 0

* hold configuration, OTA pins (x) broken out from their loads (l)
.subckt holdcfg vdd vcmi p1 p1b p2 p2b pd xop xon lop lon
* own VCM reference in each copy, so that no copy disturbs another
VCMS vcms 0 0.9
RCM vcms vcm 100
CCM vcm 0 20p
IB ib 0 {ibias}
XDUT vdd 0 inp inn xop xon vcm ib p1 p1b p2 p2b pd bohrix_ota
CH1 lop inn {chold}
CH2 lon inp {chold}
CIP inp 0 {cin_par}
CIN inn 0 {cin_par}

* The summing nodes have no DC path in the hold phase. A servo through 1e12 H, open at every
* analysed frequency, sets them at VCMI and nulls the differential output against any offset.
ESP sp 0 vol='v(vcmi) - 5*(v(xop)-v(xon))'
ESN sn 0 vol='v(vcmi) + 5*(v(xop)-v(xon))'
LIP inp sp {lbig}
LIN inn sn {lbig}

* output loads
CSF1 lop sfp {csf}
CSF2 lon sfn {csf}
XSW1 sfp vdd vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSW2 sfn vdd vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
CCP lop 0 {ccmp+cwire}
CCN lon 0 {ccmp+cwire}

* In a static phase the SC CMFB node holds no charge and sits at the output common mode.
* It gets that level through 1e12 H and is left to the capacitors at AC.
EAV avg 0 vol='(v(xop)+v(xon))/2'
LCM avg XDUT.cmc {lbig}
.ends

* differential loop, Tian: voltage injection in A, current injection in B
XA vdd vcmi p1 p1b p2 p2b pd axp axn alp aln holdcfg
VZAP alp axp DC 0 AC 1
VZAN aln axn DC 0 AC 1 180
XB vdd vcmi p1 p1b p2 p2b pd bxp bxn blp bln holdcfg
VZBP blp bxp DC 0 AC 0
VZBN bln bxn DC 0 AC 0
IZBP 0 blp DC 0 AC 1
IZBN 0 bln DC 0 AC 1 180

* common-mode loop, broken at the CMFB node: forward gain in C, sense gain in D
* Driving the node also feeds it forward through the fixed capacitors. Against an exact Tian
* break at the CM pair's gates this reads the margin 1 to 2 degrees low.
XC vdd vcmi p1 p1b p2 p2b pd cxp cxn cxp cxn holdcfg
VCC cdrv 0 DC 0 AC 1
CCC cdrv XC.XDUT.cmc {cbig}
XD vdd vcmi p1 p1b p2 p2b pd dxp dxn dxp dxn holdcfg
VCD ddrv 0 DC 0 AC 1
CDP ddrv dxp {cbig}
CDN ddrv dxn {cbig}

* open-loop gain at three differential output levels
.subckt olgain vdd vcmi p1 p1b p2 p2b pd vac op on vtarget=0
VCMS vcms 0 0.9
RCM vcms vcm 100
CCM vcm 0 20p
IB ib 0 {ibias}
XDUT vdd 0 inp inn op on vcm ib p1 p1b p2 p2b pd bohrix_ota
ESRV srv 0 vol='10*({vtarget} - (v(op)-v(on)))'
LSRV srv vd {lbig}
CAC vac vd {cbig}
EIP inp 0 vol='v(vcmi)+v(vd)/2'
EIN inn 0 vol='v(vcmi)-v(vd)/2'
CLP op 0 {csf}
CLN on 0 {csf}
EAV avg 0 vol='(v(op)+v(on))/2'
LCM avg XDUT.cmc {lbig}
.ends
VGAC gac 0 DC 0 AC 1
XG0 vdd vcmi p1 p1b p2 p2b pd gac g0p g0n olgain vtarget=0
XGH vdd vcmi p1 p1b p2 p2b pd gac ghp ghn olgain vtarget=0.6
XGL vdd vcmi p1 p1b p2 p2b pd gac glp gln olgain vtarget=-0.6

* VCMI buffer with the macro's wire and the top plates of Cs + Cf (P1E) or Ch (P2E)
.subckt vcmibuf vdd pd iota vcmi p1e p2e vac
XBIAS vdd 0 pd iota vcmi bohrix_bias
CWIRE vcmi 0 100f
XS4P ctp p1e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XS4N ctn p1e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CSFP ctp 0 {csf}
CSFN ctn 0 {csf}
XS2P chtp p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XS2N chtn p2e vcmi 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
CHP chtp 0 {chold}
CHN chtn 0 {chold}
* The buffer's feedback is a wire inside the cell, so the loop is read from its closed-loop gain
* from VR. GP is held so that the drive does not move the tail current through the reference.
CVR vac XBIAS.vr {cbig}
CGP XBIAS.gp 0 {cbig}
.ends
VVAC vac 0 DC 0 AC 1
XV1 vdd pd iv1 v1 vdd 0 vac vcmibuf
XV2 vdd pd iv2 v2 0 vdd vac vcmibuf
XV0 vdd pd iv0 v0 0 0 vac vcmibuf

* OTA bias inputs, diode-connected 4/1 PMOS
VLV1 lv1 0 {vdd}
XLV1 iv1 iv1 lv1 lv1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VLV2 lv2 0 {vdd}
XLV2 iv2 iv2 lv2 lv2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VLV0 lv0 0 {vdd}
XLV0 iv0 iv0 lv0 lv0 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op

* operating point
let vocm_mid = (v(g0p)+v(g0n))/2
let vod_hi = v(ghp)-v(ghn)
let vod_lo = v(glp)-v(gln)
let vocm_hold = (v(axp)+v(axn))/2
let vod_hold = v(axp)-v(axn)
echo "info: op: output CM $&vocm_mid V (open loop), $&vocm_hold V (hold); servo outputs $&vod_hi, $&vod_lo V; hold differential $&vod_hold V"
if abs(vod_hi - 0.6) > 1e-3
  echo "ERROR: servo did not reach +0.6 V"
  set opbad = 1
end
if abs(vod_lo + 0.6) > 1e-3
  echo "ERROR: servo did not reach -0.6 V"
  set opbad = 1
end

* A reference that did not start still answers at AC, so the VCMI copies need half the design current.
let iota_min = -i(vlv1)
let iota_min = -i(vlv2) < iota_min ? -i(vlv2) : iota_min
let iota_min = -i(vlv0) < iota_min ? -i(vlv0) : iota_min
let iota_min_ua = iota_min * 1e6
echo "info: op: VCMI $&v(v1), $&v(v2), $&v(v0) V; least IOTA $&iota_min_ua uA"
if iota_min < 5u
  echo "ERROR: a VCMI copy has no started reference"
  set vcmibad = 1
end

ac dec 50 50 1g
let ok = 1
if $?opbad
  let ok = 0
end

* differential loop gain
let tv = -v(axp)/v(alp)
let ti = i(vzbp)/(1 - i(vzbp))
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)

* common-mode loop gain
let af = (v(cxp)+v(cxn))/2
let kcm = v(xd.xdut.cmc)
let tcm = -af*kcm
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)

* open-loop gain
let g0 = db((v(g0p)-v(g0n))/v(gac))
let gh = db((v(ghp)-v(ghn))/v(gac))
let gl = db((v(glp)-v(gln))/v(gac))

* measurements, each against a sentinel
let ugf_dm = -1
let ugf_cm = -1
let pm_dm_ph = -999
let pm_cm_ph = -999
let gain_mid = -999
let gain_hi = -999
let gain_lo = -999
let tdm_lf = -999
let tcm_lf = -999
meas ac ugf_dm when tdm_db=0 fall=1
meas ac ugf_cm when tcm_db=0 fall=1
meas ac tdm_lf find tdm_db at=1e3
meas ac tcm_lf find tcm_db at=1e3
meas ac gain_mid find g0 at=100
meas ac gain_hi find gh at=100
meas ac gain_lo find gl at=100
if ugf_dm > 0
  meas ac pm_dm_ph find tdm_ph at=ugf_dm
end
if ugf_cm > 0
  meas ac pm_cm_ph find tcm_ph at=ugf_cm
end
if ugf_dm <= 0
  echo "ERROR: differential loop gain has no unity crossing"
  let ok = 0
end
if ugf_cm <= 0
  echo "ERROR: common-mode loop gain has no unity crossing"
  let ok = 0
end
if pm_dm_ph < -900
  let ok = 0
end
if pm_cm_ph < -900
  let ok = 0
end
if gain_mid < -900
  let ok = 0
end
if gain_hi < -900
  let ok = 0
end
if gain_lo < -900
  let ok = 0
end
let pm = 180 + pm_dm_ph
let pmcm = 180 + pm_cm_ph
let ugf = ugf_dm/1e6
let ugfcm = ugf_cm/1e6
echo "info: loop gain at 1 kHz: differential $&tdm_lf dB, common mode $&tcm_lf dB"
if ok > 0
  echo "phase_margin_deg = $&pm"
  echo "cm_phase_margin_deg = $&pmcm"
  echo "ugf_mhz = $&ugf"
  echo "cm_ugf_mhz = $&ugfcm"
  echo "gain_mid_db = $&gain_mid"
  echo "gain_hi_db = $&gain_hi"
  echo "gain_lo_db = $&gain_lo"
else
  echo "ERROR: a measurement failed; no figures printed"
end

* VCMI buffer loop gain T = H/(1 - H) in each load state: P1E, P2E, neither
let h1 = v(v1)/v(xv1.xbias.vr)
let h2 = v(v2)/v(xv2.xbias.vr)
let h0 = v(v0)/v(xv0.xbias.vr)
let tb1_db = db(h1/(1 - h1))
let tb2_db = db(h2/(1 - h2))
let tb0_db = db(h0/(1 - h0))
let tb1_ph = 180/pi*cph(h1/(1 - h1))
let tb2_ph = 180/pi*cph(h2/(1 - h2))
let tb0_ph = 180/pi*cph(h0/(1 - h0))
let ugf_b1 = -1
let ugf_b2 = -1
let ugf_b0 = -1
let ph_b1 = -999
let ph_b2 = -999
let ph_b0 = -999
meas ac ugf_b1 when tb1_db=0 fall=1
meas ac ugf_b2 when tb2_db=0 fall=1
meas ac ugf_b0 when tb0_db=0 fall=1
if ugf_b1 > 0
  meas ac ph_b1 find tb1_ph at=ugf_b1
end
if ugf_b2 > 0
  meas ac ph_b2 find tb2_ph at=ugf_b2
end
if ugf_b0 > 0
  meas ac ph_b0 find tb0_ph at=ugf_b0
end
let okb = 1
if $?vcmibad
  let okb = 0
end
if ph_b1 < -900 or ph_b2 < -900 or ph_b0 < -900
  echo "ERROR: a VCMI loop gain has no unity crossing"
  let okb = 0
end
let pm_b1 = 180 + ph_b1
let pm_b2 = 180 + ph_b2
let pm_b0 = 180 + ph_b0
let pm_b = pm_b1 lt pm_b2 ? pm_b1 : pm_b2
let pm_b = pm_b0 lt pm_b ? pm_b0 : pm_b
let ugf_b = pm_b eq pm_b1 ? ugf_b1 : (pm_b eq pm_b2 ? ugf_b2 : ugf_b0)
let ugf_b_mhz = ugf_b / 1e6
if okb > 0
  echo "info: VCMI phase margin $&pm_b1 (P1E), $&pm_b2 (P2E), $&pm_b0 (neither) deg"
  * from the closed-loop gain, which read up to 4 deg above an ideal break at M11's gate
  echo "vcmi_phase_margin_deg = $&pm_b"
  echo "vcmi_ugf_mhz = $&ugf_b_mhz"
end
.endc
.end
