bohrix OTA offset

.param ibias=10u vcmi=0.5 target=0

* supply, bias and controls: hold phase, P1 high
vsupply vdd 0 {vdd}
vvcm vcm_drive 0 0.9
rvcm vcm_drive vcm 100
ibias ib 0 {ibias}
vhigh high 0 {vdd}
rp1 high p1 1k
rp2b high p2b 1k
rp1b p1b 0 1k
rp2 p2 0 1k
rpd pd 0 1k

xdut vdd 0 inp inn outp outn vcm ib p1 p1b p2 p2b pd bohrix_ota

* DC servo: moves the inputs about VCMI until the differential output is at its target
eservo servo 0 vol='1000*({target} - v(outp) + v(outn))'
einp inp 0 vol='{vcmi} + v(servo)/2'
einn inn 0 vol='{vcmi} - v(servo)/2'

* The SC CMFB node has no DC path in a static phase. It sits at the output common mode in
* operation, so it is given that operating point through an inductor that only DC passes.
eaverage average 0 vol='(v(outp) + v(outn))/2'
lcmc average xdut.cmc 1e12

.control
set num_threads=1

* offset with the outputs equal, then the gain from a 20 mV output step
let input = -1
let output = -1
let voutp = -1
let voutn = -1
let common = -1
op
let input = v(inp) - v(inn)
let voutp = v(outp)
let voutn = v(outn)
let output = voutp - voutn
let common = (voutp + voutn)/2
destroy all

alterparam target = 0.02
reset
let stepped = -1
op
let stepped = v(inp) - v(inn)
destroy all

let gain = 0
if stepped > -1 & input > -1
  if stepped - input > 0
    let gain = 0.02/(stepped - input)
  end
end
* outputs inside the 0.6 V to 1.2 V signal range
if abs(output) < 1e-4 & voutn > 0.6 & voutn < 1.2 & voutp > 0.6 & voutp < 1.2 & abs(input) < 0.05 & gain > 100
  let ota_offset_mv = 1000*input
  echo "ota_offset_mv = $&ota_offset_mv"
  echo "ota_dc_gain = $&gain"
  echo "ota_output_cm_v = $&common"
else
  echo "OTA offset bench: no clean operating point (outputs $&voutp V and $&voutn V, gain $&gain)"
end
.endc

.end
