bohrix convert: wake, power-on calibration, five DC levels, two wakes from 5 us power-downs

* timing, in ns: START edges 10 ns after a falling CLK edge, conversions 17 cycles apart
.param tclk = {1e9 / 4.25e6}
.param ts1 = {205 * tclk + tclk / 2 + 10}
.param ts2 = {ts1 + 17 * tclk}
.param ts3 = {ts2 + 17 * tclk}
.param ts4 = {ts3 + 17 * tclk}
.param ts5 = {ts4 + 17 * tclk}
.param tpd1 = {ts5 + 23 * tclk}
.param trel1 = {tpd1 + 5000}
.param ts6 = {trel1 + 1000}
.param tpd2 = {ts6 + 23 * tclk}
.param trel2 = {tpd2 + 5000}
.param ts7 = {trel2 + 500}
.param twake = 2000
.param tstart = {2 * tclk}

* supplies and the system reference, 100 ohm each
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm vcm_s 0 0.9
rrefp refp_s vrefp 100
rrefn refn_s vrefn 100
rvcm vcm_s vcm 100

* bridge-sensor model: 0.9 V common mode, 1 kohm and 5 pF per side through the multiplexer
.param v1 = -0.55
.param v2 = -0.21
.param v3 = 0.02
.param v4 = 0.33
.param v5 = 0.55
vsp sp 0 pwl(0 {0.9 + v1 / 2}
+ {(ts2 - 8 * tclk) * 1e-9} {0.9 + v1 / 2} {(ts2 - 8 * tclk + 1) * 1e-9} {0.9 + v2 / 2}
+ {(ts3 - 8 * tclk) * 1e-9} {0.9 + v2 / 2} {(ts3 - 8 * tclk + 1) * 1e-9} {0.9 + v3 / 2}
+ {(ts4 - 8 * tclk) * 1e-9} {0.9 + v3 / 2} {(ts4 - 8 * tclk + 1) * 1e-9} {0.9 + v4 / 2}
+ {(ts5 - 8 * tclk) * 1e-9} {0.9 + v4 / 2} {(ts5 - 8 * tclk + 1) * 1e-9} {0.9 + v5 / 2}
+ {(ts5 + 10 * tclk) * 1e-9} {0.9 + v5 / 2} {(ts5 + 10 * tclk + 1) * 1e-9} {0.9 + v4 / 2})
vsn sn 0 pwl(0 {0.9 - v1 / 2}
+ {(ts2 - 8 * tclk) * 1e-9} {0.9 - v1 / 2} {(ts2 - 8 * tclk + 1) * 1e-9} {0.9 - v2 / 2}
+ {(ts3 - 8 * tclk) * 1e-9} {0.9 - v2 / 2} {(ts3 - 8 * tclk + 1) * 1e-9} {0.9 - v3 / 2}
+ {(ts4 - 8 * tclk) * 1e-9} {0.9 - v3 / 2} {(ts4 - 8 * tclk + 1) * 1e-9} {0.9 - v4 / 2}
+ {(ts5 - 8 * tclk) * 1e-9} {0.9 - v4 / 2} {(ts5 - 8 * tclk + 1) * 1e-9} {0.9 - v5 / 2}
+ {(ts5 + 10 * tclk) * 1e-9} {0.9 - v5 / 2} {(ts5 + 10 * tclk + 1) * 1e-9} {0.9 - v4 / 2})
rsp sp vinp 1k
rsn sn vinn 1k
csp vinp 0 5p
csn vinn 0 5p

* clock and control pins, 50 ohm and 1 ns edges
vclk clk_s 0 pulse(0 {dvdd} 0 1n 1n {(tclk / 2 - 1) * 1e-9} {(tclk) * 1e-9})
vrst rst_s 0 pwl(0 {dvdd} 20n {dvdd} 21n 0 500n 0 501n {dvdd})
vpd pd_s 0 pwl(0 {dvdd} {(twake) * 1e-9} {dvdd} {(twake + 1) * 1e-9} 0
+ {(tpd1) * 1e-9} 0 {(tpd1 + 1) * 1e-9} {dvdd} {(trel1) * 1e-9} {dvdd} {(trel1 + 1) * 1e-9} 0
+ {(tpd2) * 1e-9} 0 {(tpd2 + 1) * 1e-9} {dvdd} {(trel2) * 1e-9} {dvdd} {(trel2 + 1) * 1e-9} 0)
vstart start_s 0 pwl(0 0
+ {(ts1) * 1e-9} 0 {(ts1 + 1) * 1e-9} {dvdd} {(ts1 + tstart) * 1e-9} {dvdd} {(ts1 + tstart + 1) * 1e-9} 0
+ {(ts2) * 1e-9} 0 {(ts2 + 1) * 1e-9} {dvdd} {(ts2 + tstart) * 1e-9} {dvdd} {(ts2 + tstart + 1) * 1e-9} 0
+ {(ts3) * 1e-9} 0 {(ts3 + 1) * 1e-9} {dvdd} {(ts3 + tstart) * 1e-9} {dvdd} {(ts3 + tstart + 1) * 1e-9} 0
+ {(ts4) * 1e-9} 0 {(ts4 + 1) * 1e-9} {dvdd} {(ts4 + tstart) * 1e-9} {dvdd} {(ts4 + tstart + 1) * 1e-9} 0
+ {(ts5) * 1e-9} 0 {(ts5 + 1) * 1e-9} {dvdd} {(ts5 + tstart) * 1e-9} {dvdd} {(ts5 + tstart + 1) * 1e-9} 0
+ {(ts6) * 1e-9} 0 {(ts6 + 1) * 1e-9} {dvdd} {(ts6 + tstart) * 1e-9} {dvdd} {(ts6 + tstart + 1) * 1e-9} 0
+ {(ts7) * 1e-9} 0 {(ts7 + 1) * 1e-9} {dvdd} {(ts7 + tstart) * 1e-9} {dvdd} {(ts7 + tstart + 1) * 1e-9} 0)
vcal cal_s 0 0
rclk clk_s clk 50
rrst rst_s rst_n 50
rpd pd_s pd 50
rstart start_s start 50
rcal cal_s cal 50

xdut avdd 0 dvdd 0 vinp vinn vrefp vrefn vcm clk rst_n pd start cal
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done busy
+ raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ radix8 radix7 radix6 radix5 radix4 radix3 radix2 radix1 radix0 calfail bohrix

.include $ROOT/spice/bohrix_core.spice
.include $ROOT/spice/bohrix.spice

.control
set num_threads=1
save xdut.sample done busy calfail dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 radix8 radix7 radix6 radix5 radix4 radix3 radix2 radix1 radix0 vinp vinn pd
+ xdut.xcore.chbp xdut.xcore.chbn xdut.xcore.outp xdut.xcore.outn
+ xdut.p2e dvdd avdd
+ vavdd#branch vrefp#branch vrefn#branch vvcm#branch
tran 10n 92.2u

* first residues of the +0.02 V and +0.55 V conversions where Ch captures them, at P2E's fall
* in the cycle after SAMPLE, over their inputs sampled 15 ns before SAMPLE falls
let tclk = 1e-6 / 4.25
let ts1 = 205*tclk + tclk/2 + 10e-9
let vdig = -9
let vana = -9
meas tran vdig find v(dvdd) at=1u
meas tran vana find v(avdd) at=1u
let halfd = vdig / 2
let halfa = vana / 2
let failed = (vdig lt 1) + (vana lt 1)
echo "level vin vs v1 tsample tcapture" > convert_chord.txt
foreach level 3 5
  let tstart = ts1 + ($level - 1)*17*tclk
  let tsf = -9
  let tcap = -9
  let pinp = -9
  let pinn = -9
  let vsp = -9
  let vsn = -9
  let vrp = -9
  let vrn = -9
  meas tran tsf when v(xdut.sample)=$&halfd fall=1 td=$&tstart
  let tbefore = tsf - 15e-9
  let tlate = tsf + tclk/2
  meas tran tcap when v(xdut.p2e)=$&halfa fall=1 td=$&tlate
  meas tran pinp find v(vinp) at=$&tbefore
  meas tran pinn find v(vinn) at=$&tbefore
  meas tran vsp find v(xdut.xcore.chbp) at=$&tbefore
  meas tran vsn find v(xdut.xcore.chbn) at=$&tbefore
  meas tran vrp find v(xdut.xcore.outp) at=$&tcap
  meas tran vrn find v(xdut.xcore.outn) at=$&tcap
  if tsf lt tstart | tcap lt tlate | pinp lt -1 | pinn lt -1 | vsp lt -1 | vsn lt -1 | vrp lt -1 | vrn lt -1
    let failed = failed + 1
  end
  let vin = pinp - pinn
  let vs = vsp - vsn
  let v1 = vrp - vrn
  echo "$level $&vin $&vs $&v1 $&tsf $&tcap" >> convert_chord.txt
end
if failed gt 0
  echo "convert bench: $&failed chord readings failed"
  echo "broken" >> convert_chord.txt
end

* supply and reference currents over the five conversions, ts1 to ts5 + 20 cycles
meas tran i_avdd avg vavdd#branch from=48.36u to=69.07u
meas tran i_vrefp avg vrefp#branch from=48.36u to=69.07u
meas tran i_vrefn avg vrefn#branch from=48.36u to=69.07u
meas tran i_vcm avg vvcm#branch from=48.36u to=69.07u
let v_avdd = @vavdd[dc]
let v_vrefp = @vrefp[dc]
let v_vrefn = @vrefn[dc]
let v_vcm = @vvcm[dc]
print v_avdd i_avdd v_vrefp i_vrefp v_vrefn i_vrefn v_vcm i_vcm > convert_power.txt

* pins and the OTA output on the 10 ns grid
let vin = v(vinp) - v(vinn)
let vout = v(xdut.xcore.outp) - v(xdut.xcore.outn)
linearize xdut.sample done busy calfail dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 radix8 radix7 radix6 radix5 radix4 radix3 radix2 radix1 radix0 vin vout pd
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat xdut.sample done busy calfail dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 radix8 radix7 radix6 radix5 radix4 radix3 radix2 radix1 radix0 vin vout pd
.endc
.end
