Divide-by-four at 1.4 GHz with synchronous reset
.include spice/div4.spice
.include spice/deser4.spice

.param period=714.2857p
.option noinit

* supply
vsupply supply 0 {vdd}

* clock from the deskew line, 50 ps edges
vck ck_source 0 pulse(0 {vdd} 100p 50p 50p {period/2-50p} {period})
rck ck_source ck 300

* Reset changes half a period after a rising clock edge, as from a flop on ck.
* It is high for the first 8 periods, then again for periods 30 to 35.
vrst rst_source 0 pwl(0 {vdd} {100p+7.5*period} {vdd} {150p+7.5*period} 0
+ {100p+29.5*period} 0 {150p+29.5*period} {vdd} {100p+35.5*period} {vdd} {150p+35.5*period} 0)
rrst rst_source rst 1k

* device under test
xdiv ck rst lclk supply 0 div4

* two deserialiser lclk pins and wire
xdeser_even 0 ck lclk even0 even1 even2 even3 supply 0 deser4
xdeser_odd 0 ck lclk odd0 odd1 odd2 odd3 supply 0 deser4
cwire_lclk lclk 0 10f

.control
* loop variables live in the constant plot so that they survive each reset
let f = 1.4e9
let fmax = 0
let p = 0
let tstop = 0
let from = 0
let sweep_ratio = 0
let f_ghz = 0
tran 2p 40n 0 4p
let half = v(supply)[0]/2
let low = v(supply)[0]*0.1
let t = 714.2857e-12

* check the ratio over four output periods after the first reset
meas tran q_rise_a when v(lclk)=$&half rise=2
meas tran q_rise_b when v(lclk)=$&half rise=6
meas tran q_fall_a when v(lclk)=$&half fall=1 td=$&q_rise_a
let ratio = (q_rise_b - q_rise_a)/(4*t)
let duty_pct = (q_fall_a - q_rise_a)/(4*t)*100

* measure clock to output on both output edges
let before_rise = q_rise_a - t
let before_fall = q_fall_a - t
meas tran ck_before_rise when v(ck)=$&half rise=1 td=$&before_rise
meas tran ck_before_fall when v(ck)=$&half rise=1 td=$&before_fall
let tcq_rise_ps = (q_rise_a - ck_before_rise)*1e12
let tcq_fall_ps = (q_fall_a - ck_before_fall)*1e12

* hold low through the second reset, from two periods after it rises
let reset_on = 100e-12 + 29.5*t
let reset_off = 100e-12 + 35.5*t
let hold_from = reset_on + 2*t
meas tran q_max_in_reset max v(lclk) from=$&hold_from to=$&reset_off
meas tran q_low_after_reset when v(lclk)=$&half fall=1 td=$&reset_on

* count periods from the reset release to the first output rise
meas tran q_first_rise when v(lclk)=$&half rise=1 td=$&reset_off
meas tran ck_after_release when v(ck)=$&half rise=1 td=$&reset_off
let release_periods = (q_first_rise - ck_after_release)*1e12 - tcq_rise_ps
let release_edges = 1 + floor(release_periods/(t*1e12) + 0.5)
let reset_periods = floor((q_low_after_reset - reset_on)/t + 0.5)

echo "div4_period_ratio $&ratio"
echo "div4_duty_pct $&duty_pct"
echo "div4_ck_to_q_ps rise $&tcq_rise_ps fall $&tcq_fall_ps"
echo "div4_q_max_in_reset_v $&q_max_in_reset"
echo "div4_periods_from_reset_to_low $&reset_periods"
echo "div4_ck_edge_of_first_rise_after_release $&release_edges"
if abs(ratio - 4) lt 0.01 and q_max_in_reset lt low and release_edges eq 2
  echo "div4_check pass"
else
  echo "div4_check FAIL"
end

* find the highest clock that still divides by four, in 400 MHz steps
while f lt 3.01e9
  let p = 1/f
  alterparam period = $&p
  reset
  let tstop = 48*p
  tran 2p $&tstop 0 4p
  let half = v(supply)[0]/2
  let low = v(supply)[0]*0.1
  let from = 38*p
  meas tran sweep_a when v(lclk)=$&half rise=1 td=$&from
  meas tran sweep_b when v(lclk)=$&half rise=2 td=$&from
  meas tran sweep_max max v(lclk) from=$&from to=$&tstop
  meas tran sweep_min min v(lclk) from=$&from to=$&tstop
  let sweep_ratio = (sweep_b - sweep_a)/p
  let f_ghz = f/1e9
  echo "div4_sweep f_ghz $&f_ghz ratio $&sweep_ratio"
  if abs(sweep_ratio - 4) lt 0.02 and sweep_max gt 9*low and sweep_min lt low
    let fmax = f
  else
    break
  end
  let f = f + 0.4e9
end
let fmax_ghz = fmax/1e9
echo "div4_highest_clock_ghz $&fmax_ghz"
.endc
.end
