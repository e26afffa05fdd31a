Preamp input-referred offset over all trim codes
.include spice/preamp.spice

* Supplies
vdd vdd 0 {vdd}

* Inputs at 0.125 V, split by the differential input vd
vcommon common 0 0.125
einput_p inp common vd 0 0.5
einput_n inn common vd 0 -0.5

* Null loop
* The loop drives vd until the outputs are equal, so v(vd) is the offset that the trim must cancel.
* The gain of 1000 leaves an error of the output difference over 1000, far below a microvolt here.
enull vd 0 outn outp 1000

* Trim code from the swept source, bit k of round(v(code))
vcode code 0 0
btrim6 trim6 0 v = {vdd}*(floor(v(code)/64 + 1e-3) - 2*floor(v(code)/128 + 1e-3))
btrim5 trim5 0 v = {vdd}*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
btrim4 trim4 0 v = {vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
btrim3 trim3 0 v = {vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
btrim2 trim2 0 v = {vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
btrim1 trim1 0 v = {vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
btrim0 trim0 0 v = {vdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))

xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 preamp
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1

echo "preamp_trim: sweeping codes 0 to 127"
dc vcode 0 127 1
let offset_mv = 1000*v(vd)
let points = length(offset_mv)
if points < 128
  echo "preamp_trim: FAIL the sweep stopped after $&points codes"
  quit 1
end

* Summarise the sweep
let offset_code0_mv = offset_mv[0]
let offset_code64_mv = offset_mv[64]
let offset_code127_mv = offset_mv[127]
let lsb_mv = (offset_mv[0] - offset_mv[127])/127
let steps_mv = offset_mv[0,126] - offset_mv[1,127]
let dnl_lsb = steps_mv/lsb_mv - 1
let dnl_max_lsb = vecmax(dnl_lsb)
let dnl_min_lsb = vecmin(dnl_lsb)
let step_max_mv = vecmax(steps_mv)
let step_min_mv = vecmin(steps_mv)
let falling = steps_mv lt 0
let reversals = mean(falling)*length(falling)
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_code64_mv = $&offset_code64_mv"
echo "offset_code127_mv = $&offset_code127_mv"
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "reversals = $&reversals"

* List every code for the model's table
let k = 0
while k < 128
  let code_offset = offset_mv[k]
  echo "code $&k offset_mv $&code_offset"
  let k = k + 1
end

* Check the trim range and direction
if offset_code0_mv < 50 | offset_code127_mv > -50
  echo "preamp_trim: FAIL the span does not reach +-50 mV"
else
  echo "preamp_trim: pass span reaches +-50 mV"
end
if lsb_mv < 0
  echo "preamp_trim: FAIL raising the code raises the offset"
end
.endc
.end
