bohrix model step deck: bias, phases and core, ten sampled inputs, each converting for six steps

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* timing in ns; a conversion every seventh cycle from cycle 13, after a 1 us wake
.param tclk = {1e9 / 4.25e6}
.param twake = 1000
.param first = 13
.param stride = 7

* inputs in volts, differential; the first step of the small ones is forced to the other bit
.param in0 = 0.58
.param in1 = -0.58
.param in2 = 0.03
.param in3 = -0.03
.param in4 = 0.01
.param in5 = -0.01
.param in6 = 0.004
.param in7 = -0.004
.param in8 = 0.0015
.param in9 = -0.0015
.param f0 = 0
.param f1 = 0
.param f2 = {dvdd}
.param f3 = {dvdd}
.param f4 = {dvdd}
.param f5 = {dvdd}
.param f6 = {dvdd}
.param f7 = {dvdd}
.param f8 = 0
.param f9 = 0
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = {dvdd}
.param b4 = 0
.param b5 = {dvdd}
.param b6 = 0
.param b7 = {dvdd}
.param b8 = 0
.param b9 = 0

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
+ {tin + 9 * tst} {0.9 + in8 / 2} {tin + 9 * tst + 1n} {0.9 + in9 / 2})
vsn sn 0 pwl(0 {0.9 - in0 / 2}
+ {tin + 1 * tst} {0.9 - in0 / 2} {tin + 1 * tst + 1n} {0.9 - in1 / 2}
+ {tin + 2 * tst} {0.9 - in1 / 2} {tin + 2 * tst + 1n} {0.9 - in2 / 2}
+ {tin + 3 * tst} {0.9 - in2 / 2} {tin + 3 * tst + 1n} {0.9 - in3 / 2}
+ {tin + 4 * tst} {0.9 - in3 / 2} {tin + 4 * tst + 1n} {0.9 - in4 / 2}
+ {tin + 5 * tst} {0.9 - in4 / 2} {tin + 5 * tst + 1n} {0.9 - in5 / 2}
+ {tin + 6 * tst} {0.9 - in5 / 2} {tin + 6 * tst + 1n} {0.9 - in6 / 2}
+ {tin + 7 * tst} {0.9 - in6 / 2} {tin + 7 * tst + 1n} {0.9 - in7 / 2}
+ {tin + 8 * tst} {0.9 - in7 / 2} {tin + 8 * tst + 1n} {0.9 - in8 / 2}
+ {tin + 9 * tst} {0.9 - in8 / 2} {tin + 9 * tst + 1n} {0.9 - in9 / 2})
rsp sp vinp 1k
rsn sn vinn 1k
csp vinp 0 5p
csn vinn 0 5p

* CLK and PD pins, 50 ohm and 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {(tclk / 2 - 1) * 1e-9} {(tclk) * 1e-9})
vpd pd_s 0 pwl(0 {dvdd} {twake * 1e-9} {dvdd} {(twake + 1) * 1e-9} 0)
rclk clk_s clk 50
rpd pd_s pd 50

* SAMPLE for the whole of each sampling cycle; FORCE from the falling edge of the next cycle to
* that of the one after, as the logic retimes it; FBIT changes on the sampling cycle's falling edge
.param t0 = {first * tclk}
.param ts = {stride * tclk}
.param th = {tclk / 2}
.param tf = {(t0 + tclk + th + 0.3) * 1e-9}
.param tw = {(tclk - 0.2) * 1e-9}
.param tsn = {ts * 1e-9}
vsample sample_d 0 pulse(0 {dvdd} {(t0 + 0.3) * 1e-9} 200p 200p {tw} {tsn} 10)
vforce forced_d 0 pwl(0 0
+ {tf} 0 {tf + 0.2n} {f0} {tf + tw} {f0} {tf + tw + 0.2n} 0
+ {tf + 1 * tsn} 0 {tf + 1 * tsn + 0.2n} {f1} {tf + 1 * tsn + tw} {f1} {tf + 1 * tsn + tw + 0.2n} 0
+ {tf + 2 * tsn} 0 {tf + 2 * tsn + 0.2n} {f2} {tf + 2 * tsn + tw} {f2} {tf + 2 * tsn + tw + 0.2n} 0
+ {tf + 3 * tsn} 0 {tf + 3 * tsn + 0.2n} {f3} {tf + 3 * tsn + tw} {f3} {tf + 3 * tsn + tw + 0.2n} 0
+ {tf + 4 * tsn} 0 {tf + 4 * tsn + 0.2n} {f4} {tf + 4 * tsn + tw} {f4} {tf + 4 * tsn + tw + 0.2n} 0
+ {tf + 5 * tsn} 0 {tf + 5 * tsn + 0.2n} {f5} {tf + 5 * tsn + tw} {f5} {tf + 5 * tsn + tw + 0.2n} 0
+ {tf + 6 * tsn} 0 {tf + 6 * tsn + 0.2n} {f6} {tf + 6 * tsn + tw} {f6} {tf + 6 * tsn + tw + 0.2n} 0
+ {tf + 7 * tsn} 0 {tf + 7 * tsn + 0.2n} {f7} {tf + 7 * tsn + tw} {f7} {tf + 7 * tsn + tw + 0.2n} 0
+ {tf + 8 * tsn} 0 {tf + 8 * tsn + 0.2n} {f8} {tf + 8 * tsn + tw} {f8} {tf + 8 * tsn + tw + 0.2n} 0
+ {tf + 9 * tsn} 0 {tf + 9 * tsn + 0.2n} {f9} {tf + 9 * tsn + tw} {f9} {tf + 9 * tsn + tw + 0.2n} 0)
vfbit fbit_d 0 pwl(0 {b0}
+ {(t0 + 1 * ts + th) * 1e-9} {b0} {(t0 + 1 * ts + th + 0.2) * 1e-9} {b1}
+ {(t0 + 2 * ts + th) * 1e-9} {b1} {(t0 + 2 * ts + th + 0.2) * 1e-9} {b2}
+ {(t0 + 3 * ts + th) * 1e-9} {b2} {(t0 + 3 * ts + th + 0.2) * 1e-9} {b3}
+ {(t0 + 4 * ts + th) * 1e-9} {b3} {(t0 + 4 * ts + th + 0.2) * 1e-9} {b4}
+ {(t0 + 5 * ts + th) * 1e-9} {b4} {(t0 + 5 * ts + th + 0.2) * 1e-9} {b5}
+ {(t0 + 6 * ts + th) * 1e-9} {b5} {(t0 + 6 * ts + th + 0.2) * 1e-9} {b6}
+ {(t0 + 7 * ts + th) * 1e-9} {b6} {(t0 + 7 * ts + th + 0.2) * 1e-9} {b7}
+ {(t0 + 8 * ts + th) * 1e-9} {b7} {(t0 + 8 * ts + th + 0.2) * 1e-9} {b8}
+ {(t0 + 9 * ts + th) * 1e-9} {b8} {(t0 + 9 * ts + th + 0.2) * 1e-9} {b9})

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

.save v(vinp) v(vinn) v(xcore.chbp) v(xcore.chbn) v(xcore.outp) v(xcore.outn) v(p1) v(p1e) v(p2)
+ v(p2e) v(comp) v(forced) v(xcore.rp) v(xcore.rn) v(avdd)

.control
set num_threads=1
* Against a run at reltol 1e-5 at tt, 1e-4 moved the later steps' chord gain by 0.0007 % and the
* small-signal step gain by 0.011 % (3e-4: 0.003 % and 0.008 %), and its fits are closer.
option reltol=1e-4
tran 0.5n 19.8u

* one record line for each sample, step and last hold, each value against a sentinel
let tclk = 1e-6 / 4.25
let failed = 0
let vsupply = -1
meas tran vsupply find v(avdd) at=1u
let half = vsupply / 2
let vdin = v(vinp) - v(vinn)
let vdch = v(xcore.chbp) - v(xcore.chbn)
let vdout = v(xcore.outp) - v(xcore.outn)
echo "model_step records" > model_step.txt
echo "supply $&vsupply" >> model_step.txt
let conversion = 0
while conversion lt 10
  let tcycle = (13 + 7 * conversion) * tclk

  * sample: charge on Ch where P2E falls in the sampling cycle
  let tafter = tcycle + tclk / 2
  let tcapture = -1
  let vin = -9
  let v0 = -9
  meas tran tcapture when v(p2e)=$&half fall=1 td=$&tafter
  if tcapture lt tafter
    let failed = failed + 1
  else
    meas tran vin find vdin at=$&tcapture
    meas tran v0 find vdch at=$&tcapture
  end
  echo "sample $&conversion $&vin $&v0" >> model_step.txt

  * steps 1 to 6, and the hold of step 7 in the next sampling cycle; P1 is the first half of a
  * cycle and P2 the second, which ends just after the next cycle begins
  let step = 1
  while step le 7
    let tstart = tcycle + step * tclk
    let tafter = tstart + tclk / 2
    let trelease = -1
    let theld = -1
    let tamplify = -1
    let tresidue = -1
    let vheld = -9
    let vcomp = -9
    let vforce = -9
    let vrp = -9
    let vrn = -9
    let vresidue = -9
    let vearly = -9
    meas tran trelease when v(p1)=$&half rise=1 td=$&tstart
    meas tran theld when v(p1e)=$&half fall=1 td=$&tstart
    meas tran tamplify when v(p2)=$&half rise=1 td=$&tafter
    meas tran tresidue when v(p2e)=$&half fall=1 td=$&tafter
    if trelease lt tstart | theld lt trelease | tamplify lt theld | tresidue lt tamplify
      let failed = failed + 1
    else
      let tearly = tresidue - 15n
      meas tran vheld find vdout at=$&theld
      meas tran vcomp find v(comp) at=$&tresidue
      meas tran vforce find v(forced) at=$&tresidue
      meas tran vrp find v(xcore.rp) at=$&tresidue
      meas tran vrn find v(xcore.rn) at=$&tresidue
      meas tran vresidue find vdch at=$&tresidue
      meas tran vearly find vdch at=$&tearly
    end
    if step lt 7
      echo "step $&conversion $&step $&vheld $&vcomp $&vforce $&vrp $&vrn $&vresidue $&vearly" >> model_step.txt
    else
      echo "hold $&conversion $&step $&vheld $&vcomp" >> model_step.txt
    end

    * first hold, from the reset output: its length, the 20 and 60 % crossings of a large step
    * for the slew, and the last crossings of 10 and 2 % error for the settling; then the
    * amplify phase that follows it
    if step = 1
      echo "release $&conversion $&trelease $&theld" >> model_step.txt
      let size = abs(vheld)
      let error = abs(vdout - vheld)
      if size gt 0.3
        let t20 = -1
        let t60 = -1
        let v20 = 0.2 * vheld
        let v60 = 0.6 * vheld
        meas tran t20 when vdout=$&v20 cross=1 from=$&trelease to=$&theld
        meas tran t60 when vdout=$&v60 cross=1 from=$&trelease to=$&theld
        echo "slew $&conversion $&vheld $&t20 $&t60" >> model_step.txt
      end
      if size gt 0.02
        let t10 = -1
        let t2 = -1
        let e10 = 0.1 * size
        let e2 = 0.02 * size
        meas tran t10 when error=$&e10 cross=last from=$&trelease to=$&theld
        meas tran t2 when error=$&e2 cross=last from=$&trelease to=$&theld
        echo "settle $&conversion $&vheld $&t10 $&t2" >> model_step.txt
      end
      let jump = abs(vresidue - vheld)
      if jump gt 0.1
        let t10 = -1
        let t2 = -1
        let e10 = 0.1 * jump
        let e2 = 0.02 * jump
        let error = abs(vdch - vresidue)
        meas tran t10 when error=$&e10 cross=last from=$&tamplify to=$&tresidue
        meas tran t2 when error=$&e2 cross=last from=$&tamplify to=$&tresidue
        echo "amplify $&conversion $&vheld $&vresidue $&t10 $&t2" >> model_step.txt
      end
    end
    let step = step + 1
  end
  let conversion = conversion + 1
end
if failed gt 0
  echo "model step deck: $&failed edges not found"
  echo "broken" >> model_step.txt
end
.endc
.end
