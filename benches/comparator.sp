bohrix comparator bench

.param vcm=0.9 vd=0

* supply
vsupply vdd 0 {vdd}

* converter clock, 4.25 MHz from a pin driver
vclock clksrc 0 pulse(0 {vdd} 0 1n 1n 116.647n 235.294n)
rclock clksrc clk 50

* controls held low
rpd pd 0 1k
rsample sample 0 1k
rcalshort calshort 0 1k

xphases vdd 0 clk pd sample calshort p1 p1b p1e p2 p2b p2e cmpclk sin sinb scm scmb sho shob trk trkb bohrix_phases

* OTA outputs: low source resistance, Cs and Cf behind it
vsrcp srcp 0 {vcm + vd/2}
vsrcn srcn 0 {vcm - vd/2}
rsrcp srcp inp 200
rsrcn srcn inn 200
cinp inp 0 1.4p
cinn inn 0 1.4p

xdut vdd 0 inp inn cmpclk outp outn valid trk trkb bohrix_comparator

* next stage: one gate and wiring on each output
xloadp1 outp_b outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadp2 outp_b outp 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadn1 outn_b outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadn2 outn_b outn 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloadv1 valid_b valid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadv2 valid_b valid 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwirep outp 0 18f
cwiren outn 0 18f
cwirev valid 0 18f

* only what the measurements read
.save v(clk) v(trk) v(trkb) v(cmpclk) v(outp) v(outn) v(valid) v(vdd)

.control
set num_threads=1

* Every run is judged on its second decision, so that the held nodes track from the first one's
* kick as they do in the converter. Steps of up to 2 ns between edges run three times faster than
* 0.2 ns steps and moved the decision time at ss by 8 ps.

* bisection of the threshold from +-60 mV
let low = -0.06
let high = 0.06
let step = 0
let failed = 0
while step < 12
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 0.2n 405n 0 2n

  * a failed meas leaves the -1 in place
  let vsupply = -1
  let tcycle = -1
  let tclock = -1
  let tvalid = -1
  let voutp = -1
  let voutn = -1
  meas tran vsupply find v(vdd) at=10n
  let half = vsupply/2
  meas tran tcycle when v(clk)=$&half rise=2
  meas tran tclock when v(cmpclk)=$&half rise=1 from=$&tcycle
  meas tran tvalid when v(valid)=$&half rise=1 from=$&tcycle
  meas tran voutp find v(outp) at=400n
  meas tran voutn find v(outn) at=400n
  if vsupply < 1 | tcycle < 0 | tclock < tcycle | tvalid < tclock | voutp < -0.5 | voutn < -0.5
    let failed = failed + 1
  else
    if abs(voutp - voutn) < 0.5*vsupply
      let failed = failed + 1
    end
  end

  if voutp > voutn
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset = (low + high)/2
let offset_mv = 1000*offset

* decision time at 1 mV either side of the threshold, and the edges that open the switches
let slowest = 0
let first = 1
let trk_to_cmpclk = -1
let trkb_to_cmpclk = -1
foreach side 1 -1
  let overdrive = offset + $side*0.001
  alterparam vd = $&overdrive
  reset
  tran 0.2n 405n 0 2n

  let vsupply = -1
  let tcycle = -1
  let tclock = -1
  let tvalid = -1
  let ttrk = -1
  let ttrkb = -1
  let voutp = -1
  let voutn = -1
  meas tran vsupply find v(vdd) at=10n
  let half = vsupply/2
  meas tran tcycle when v(clk)=$&half rise=2
  meas tran tclock when v(cmpclk)=$&half rise=1 from=$&tcycle
  meas tran tvalid when v(valid)=$&half rise=1 from=$&tcycle
  meas tran ttrk when v(trk)=$&half fall=1 from=$&tcycle
  meas tran ttrkb when v(trkb)=$&half rise=1 from=$&tcycle
  meas tran voutp find v(outp) at=400n
  meas tran voutn find v(outn) at=400n
  if vsupply < 1 | tcycle < 0 | tclock < tcycle | tvalid < tclock | ttrk < tcycle | ttrkb < tcycle
    let failed = failed + 1
  else
    if (voutp - voutn)*$side < 0.5*vsupply
      let failed = failed + 1
    end
    if tvalid - tclock > slowest
      let slowest = tvalid - tclock
    end

    * the phase generator does not see the inputs, so one run gives its edges
    if first = 1
      let trk_to_cmpclk = tclock - ttrk
      let trkb_to_cmpclk = tclock - ttrkb
      let first = 0
    end
  end
  destroy all
end
let decision_ns = 1e9*slowest
let trk_to_cmpclk_ns = 1e9*trk_to_cmpclk
let trkb_to_cmpclk_ns = 1e9*trkb_to_cmpclk

if failed = 0
  echo "offset_mv = $&offset_mv"
  echo "decision_ns = $&decision_ns"
  echo "trk_to_cmpclk_ns = $&trk_to_cmpclk_ns"
  echo "trkb_to_cmpclk_ns = $&trkb_to_cmpclk_ns"
else
  echo "comparator bench: $&failed runs without a clean decision"
end
.endc

.end
