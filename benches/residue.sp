bohrix residue: bias, phases and core alone, the first step of twelve inputs

* timing in ns; conversions start every third cycle after a 1 us wake and 8 cycles of settling
.param tclk = {1e9 / 4.25e6}
.param twake = 1000
.param first = 13
.param stride = 3

* inputs in volts, differential, in an order that alternates the sign
.param in0 = 0.02
.param in1 = -0.55
.param in2 = 0.33
.param in3 = -0.04
.param in4 = 0.55
.param in5 = -0.10
.param in6 = 0.10
.param in7 = -0.02
.param in8 = 0.45
.param in9 = -0.33
.param in10 = 0.04
.param in11 = 0.20

* supplies and the system reference, 100 ohm each, with the macro's decoupling
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm vcm_s 0 0.9
rrefp refp_s vrefp 100
rrefn refn_s vrefn 100
rvcm vcm_s vcm 100
cdrp vrefp 0 21p
cdrn vrefn 0 21p
cdcm vcm 0 21p

* bridge-sensor model, 1 kohm and 5 pF per side; each level lands 100 ns before its sampling cycle
.param tin = {(first * tclk - 100) * 1e-9}
.param tst = {stride * tclk * 1e-9}
vsp sp 0 pwl(0 {0.9 + in0 / 2}
+ {tin + 1 * tst} {0.9 + in0 / 2} {tin + 1 * tst + 1n} {0.9 + in1 / 2}
+ {tin + 2 * tst} {0.9 + in1 / 2} {tin + 2 * tst + 1n} {0.9 + in2 / 2}
+ {tin + 3 * tst} {0.9 + in2 / 2} {tin + 3 * tst + 1n} {0.9 + in3 / 2}
+ {tin + 4 * tst} {0.9 + in3 / 2} {tin + 4 * tst + 1n} {0.9 + in4 / 2}
+ {tin + 5 * tst} {0.9 + in4 / 2} {tin + 5 * tst + 1n} {0.9 + in5 / 2}
+ {tin + 6 * tst} {0.9 + in5 / 2} {tin + 6 * tst + 1n} {0.9 + in6 / 2}
+ {tin + 7 * tst} {0.9 + in6 / 2} {tin + 7 * tst + 1n} {0.9 + in7 / 2}
+ {tin + 8 * tst} {0.9 + in7 / 2} {tin + 8 * tst + 1n} {0.9 + in8 / 2}
+ {tin + 9 * tst} {0.9 + in8 / 2} {tin + 9 * tst + 1n} {0.9 + in9 / 2}
+ {tin + 10 * tst} {0.9 + in9 / 2} {tin + 10 * tst + 1n} {0.9 + in10 / 2}
+ {tin + 11 * tst} {0.9 + in10 / 2} {tin + 11 * tst + 1n} {0.9 + in11 / 2})
vsn sn 0 pwl(0 {0.9 - in0 / 2}
+ {tin + 1 * tst} {0.9 - in0 / 2} {tin + 1 * tst + 1n} {0.9 - in1 / 2}
+ {tin + 2 * tst} {0.9 - in1 / 2} {tin + 2 * tst + 1n} {0.9 - in2 / 2}
+ {tin + 3 * tst} {0.9 - in2 / 2} {tin + 3 * tst + 1n} {0.9 - in3 / 2}
+ {tin + 4 * tst} {0.9 - in3 / 2} {tin + 4 * tst + 1n} {0.9 - in4 / 2}
+ {tin + 5 * tst} {0.9 - in4 / 2} {tin + 5 * tst + 1n} {0.9 - in5 / 2}
+ {tin + 6 * tst} {0.9 - in5 / 2} {tin + 6 * tst + 1n} {0.9 - in6 / 2}
+ {tin + 7 * tst} {0.9 - in6 / 2} {tin + 7 * tst + 1n} {0.9 - in7 / 2}
+ {tin + 8 * tst} {0.9 - in7 / 2} {tin + 8 * tst + 1n} {0.9 - in8 / 2}
+ {tin + 9 * tst} {0.9 - in8 / 2} {tin + 9 * tst + 1n} {0.9 - in9 / 2}
+ {tin + 10 * tst} {0.9 - in9 / 2} {tin + 10 * tst + 1n} {0.9 - in10 / 2}
+ {tin + 11 * tst} {0.9 - in10 / 2} {tin + 11 * tst + 1n} {0.9 - in11 / 2})
rsp sp vinp 1k
rsn sn vinn 1k
csp vinp 0 5p
csn vinn 0 5p

* CLK and PD pins, 50 ohm and 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {(tclk / 2 - 1) * 1e-9} {(tclk) * 1e-9})
vpd pd_s 0 pwl(0 {dvdd} {twake * 1e-9} {dvdd} {(twake + 1) * 1e-9} 0)
rclk clk_s clk 50
rpd pd_s pd 50

* SAMPLE for the whole of cycle 0; FORCE from the falling edge of cycle 1 to that of cycle 2,
* as the logic retimes it; FBIT takes the input's sign from the falling edge of cycle 0
.param t0 = {first * tclk}
.param ts = {stride * tclk}
.param th = {tclk / 2}
.param b0 = {in0 > 0 ? dvdd : 0}
.param b1 = {in1 > 0 ? dvdd : 0}
.param b2 = {in2 > 0 ? dvdd : 0}
.param b3 = {in3 > 0 ? dvdd : 0}
.param b4 = {in4 > 0 ? dvdd : 0}
.param b5 = {in5 > 0 ? dvdd : 0}
.param b6 = {in6 > 0 ? dvdd : 0}
.param b7 = {in7 > 0 ? dvdd : 0}
.param b8 = {in8 > 0 ? dvdd : 0}
.param b9 = {in9 > 0 ? dvdd : 0}
.param b10 = {in10 > 0 ? dvdd : 0}
.param b11 = {in11 > 0 ? dvdd : 0}
vsample sample_d 0 pulse(0 {dvdd} {(t0 + 0.3) * 1e-9} 200p 200p {(tclk - 0.2) * 1e-9} {ts * 1e-9} 12)
vforce forced_d 0 pulse(0 {dvdd} {(t0 + tclk + th + 0.3) * 1e-9} 200p 200p {(tclk - 0.2) * 1e-9} {ts * 1e-9} 12)
vfbit fbit_d 0 pwl(0 {b0}
+ {(t0 + 1 * ts + th) * 1e-9} {b0} {(t0 + 1 * ts + th + 0.2) * 1e-9} {b1}
+ {(t0 + 2 * ts + th) * 1e-9} {b1} {(t0 + 2 * ts + th + 0.2) * 1e-9} {b2}
+ {(t0 + 3 * ts + th) * 1e-9} {b2} {(t0 + 3 * ts + th + 0.2) * 1e-9} {b3}
+ {(t0 + 4 * ts + th) * 1e-9} {b3} {(t0 + 4 * ts + th + 0.2) * 1e-9} {b4}
+ {(t0 + 5 * ts + th) * 1e-9} {b4} {(t0 + 5 * ts + th + 0.2) * 1e-9} {b5}
+ {(t0 + 6 * ts + th) * 1e-9} {b5} {(t0 + 6 * ts + th + 0.2) * 1e-9} {b6}
+ {(t0 + 7 * ts + th) * 1e-9} {b6} {(t0 + 7 * ts + th + 0.2) * 1e-9} {b7}
+ {(t0 + 8 * ts + th) * 1e-9} {b7} {(t0 + 8 * ts + th + 0.2) * 1e-9} {b8}
+ {(t0 + 9 * ts + th) * 1e-9} {b8} {(t0 + 9 * ts + th + 0.2) * 1e-9} {b9}
+ {(t0 + 10 * ts + th) * 1e-9} {b9} {(t0 + 10 * ts + th + 0.2) * 1e-9} {b10}
+ {(t0 + 11 * ts + th) * 1e-9} {b10} {(t0 + 11 * ts + th + 0.2) * 1e-9} {b11})

* the macro's pin buffers and logic drivers
xck1n clkb clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1p clkb clk avdd avdd sky130_fd_pr__pfet_01v8 L=0.2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2n clka clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck2p clka clkb avdd avdd sky130_fd_pr__pfet_01v8 L=0.2 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd1n pdb pd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1p pdb pd avdd avdd sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2n pda pdb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2p pda pdb avdd avdd sky130_fd_pr__pfet_01v8 L=0.2 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.subckt driver in out vdd vss
xan mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends driver
xdsample sample_d sample dvdd 0 driver
xdforce forced_d forced dvdd 0 driver
xdfbit fbit_d fbit dvdd 0 driver
vcalshort calshort 0 0

* the analog blocks of the macro, with its wire loads
xbias avdd 0 pda ibias vcmi bohrix_bias
xphases avdd 0 clka pda sample calshort
+ p1 p1b p1e p2 p2b p2e cmpclk sin sinb scm scmb sho shob trk trkb bohrix_phases
xcore avdd 0 vinp vinn vrefp vrefn vcm vcmi ibias pda
+ p1 p1b p1e p2 p2b p2e cmpclk trk trkb sin sinb scm scmb sho shob forced fbit comp bohrix_core
cwvp vinp 0 100f
cwvn vinn 0 100f
cwck clka 0 100f
cwpd pda 0 100f
cwcm vcmi 0 100f
cwib ibias 0 50f
cwp1 p1 0 50f
cwp2 p2 0 50f
cwp1b p1b 0 50f
cwp2b p2b 0 50f

.include $ROOT/spice/bohrix_core.spice
.include $ROOT/build/xschem/bohrix_bias.spice
.include $ROOT/build/xschem/bohrix_phases.spice

.save v(vinp) v(vinn) v(xcore.chbp) v(xcore.chbn) v(xcore.outp) v(xcore.outn) v(comp) v(avdd) v(p2e)

.control
set num_threads=1
* the bend row is 0.6 mV, and reltol 3e-4 moved the worst point by a third of that
option reltol=1e-5
tran 0.5n 11.4u

* per input: sampled input at the end of cycle 0, held value at the end of phase 1 of cycle 1,
* and the first residue where Ch captures it, at P2E's fall after cycle 1 (the step gain that
* calibration sees); the residue 15 ns earlier shows how far the amplify phase still moves
let tclk = 1e-6 / 4.25
let failed = 0
echo "vin vs vhold v1 v1early comp fbit vdd" > residue.txt
let i = 0
while i lt 12
  let tcycle = (13 + 3*i) * tclk
  let tsample = tcycle + tclk - 15e-9
  let thold = tcycle + 1.5*tclk - 6e-9
  let tdecided = tcycle + 2*tclk - 15e-9
  let tlate = tcycle + 1.75*tclk
  let vsp = -9
  let vsn = -9
  let vhp = -9
  let vhn = -9
  let vrp = -9
  let vrn = -9
  let vep = -9
  let ven = -9
  let vcomp = -9
  let vsupply = -9
  let pinp = -9
  let pinn = -9
  let tcap = -9
  meas tran vsupply find v(avdd) at=$&tdecided
  let half = vsupply / 2
  meas tran tcap when v(p2e)=$&half fall=1 td=$&tlate
  let tearly = tcap - 15e-9
  meas tran pinp find v(vinp) at=$&tsample
  meas tran pinn find v(vinn) at=$&tsample
  meas tran vsp find v(xcore.chbp) at=$&tsample
  meas tran vsn find v(xcore.chbn) at=$&tsample
  meas tran vhp find v(xcore.outp) at=$&thold
  meas tran vhn find v(xcore.outn) at=$&thold
  meas tran vrp find v(xcore.outp) at=$&tcap
  meas tran vrn find v(xcore.outn) at=$&tcap
  meas tran vep find v(xcore.outp) at=$&tearly
  meas tran ven find v(xcore.outn) at=$&tearly
  meas tran vcomp find v(comp) at=$&tdecided
  if tcap lt tlate | tcap gt tlate + tclk/2 | vsp lt -1 | vsn lt -1 | vhp lt -1 | vhn lt -1 | vrp lt -1 | vrn lt -1 | vep lt -1 | ven lt -1 | vcomp lt -1 | vsupply lt 1 | pinp lt -1 | pinn lt -1
    let failed = failed + 1
  end
  let vin = pinp - pinn
  let vs = vsp - vsn
  let vhold = vhp - vhn
  let v1 = vrp - vrn
  let v1early = vep - ven
  let fbit = vin gt 0
  echo "$&vin $&vs $&vhold $&v1 $&v1early $&vcomp $&fbit $&vsupply" >> residue.txt
  let i = i + 1
end
if failed gt 0
  echo "residue bench: $&failed inputs without a complete record"
  echo "broken" >> residue.txt
end
.endc
.end
