Serialiser block bench
.include spice/ser_flop.spice
.include spice/ser_mux2.spice
.include spice/mux2_hr.spice
.include spice/top/serialiser.spice

* Supplies, one for each part so the serialiser's own power stays apart
v_vdd vdd 0 {vdd}
v_vdd_clock vdd_clock 0 {vdd}
v_vdd_sweep vdd_sweep 0 {vdd}

* Clocks, in phase, 40 ps edges through 100 ohm
v_ck250 ck250_source 0 pulse(0 {vdd} 0 40p 40p 1.96n 4n)
r_ck250 ck250_source ck250 100
v_ck500 ck500_source 0 pulse(0 {vdd} 0 40p 40p 0.96n 2n)
r_ck500 ck500_source ck500 100
v_ck1g ck1g_source 0 pulse(0 {vdd} 0 40p 40p 0.46n 1n)
r_ck1g ck1g_source ck1g 100

* Words, written d0 first, each on the inputs from 2 ns after one ck250 rise to 2 ns after the next
* 00000000 10000000 00000001 00000000 01010101 01010101 01010101,
* then bits 32 to 55 of PRBS7 (x^7 + x^6 + 1 from all ones) 11100100 01011001 11010100,
* then 11111111 00000000 00000000
v_d0 d0_source 0 pwl(0n 0 2n 0 2.04n {vdd} 6n {vdd} 6.04n 0 26n 0 26.04n {vdd} 30n {vdd} 30.04n 0 34n 0 34.04n {vdd} 42n {vdd} 42.04n 0)
v_d1 d1_source 0 pwl(0n 0 14n 0 14.04n {vdd} 42n {vdd} 42.04n 0)
v_d2 d2_source 0 pwl(0n 0 26n 0 26.04n {vdd} 30n {vdd} 30.04n 0 38n 0 38.04n {vdd} 42n {vdd} 42.04n 0)
v_d3 d3_source 0 pwl(0n 0 14n 0 14.04n {vdd} 26n {vdd} 26.04n 0 30n 0 30.04n {vdd} 42n {vdd} 42.04n 0)
v_d4 d4_source 0 pwl(0n 0 30n 0 30.04n {vdd} 34n {vdd} 34.04n 0 38n 0 38.04n {vdd} 42n {vdd} 42.04n 0)
v_d5 d5_source 0 pwl(0n 0 14n 0 14.04n {vdd} 30n {vdd} 30.04n 0 34n 0 34.04n {vdd} 42n {vdd} 42.04n 0)
v_d6 d6_source 0 pwl(0n 0 38n 0 38.04n {vdd} 42n {vdd} 42.04n 0)
v_d7 d7_source 0 pwl(0n 0 6n 0 6.04n {vdd} 10n {vdd} 10.04n 0 14n 0 14.04n {vdd} 26n {vdd} 26.04n 0 30n 0 30.04n {vdd} 34n {vdd} 34.04n 0 38n 0 38.04n {vdd} 42n {vdd} 42.04n 0)
r_d0 d0_source d0 100
r_d1 d1_source d1 100
r_d2 d2_source d2 100
r_d3 d3_source d3 100
r_d4 d4_source d4 100
r_d5 d5_source d5 100
r_d6 d6_source d6 100
r_d7 d7_source d7 100

* Serialiser into the driver's input
xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g q vdd 0 serialiser
c_driver q 0 30f

* Clock-lane mux with d0 high and d1 low, on its own clock source
v_ck1g_clock ck1g_clock_source 0 pulse(0 {vdd} 0 40p 40p 0.46n 1n)
r_ck1g_clock ck1g_clock_source ck1g_clock 100
xclock_lane vdd_clock 0 ck1g_clock clock_q vdd_clock 0 mux2_hr
c_clock_driver clock_q 0 30f

* Setup sweep at 500 MHz
* Each data edge comes 20 ps later against its clock edge than the one before, from 500 ps
* of setup at the first edge down to none at the 26th. The flop is timed on rising edges and the
* muxes on the falling edges where they sample d1, one mux for each direction of q.
v_ck_sweep ck_sweep_source 0 pulse(0 {vdd} 0 40p 40p 0.96n 2n)
r_ck_sweep ck_sweep_source ck_sweep 100
v_flop_d flop_d_source 0 pulse(0 {vdd} 1.48n 40p 40p 1.98n 4.04n)
r_flop_d flop_d_source flop_d 100
v_mux_rise mux_rise_source 0 pulse(0 {vdd} 0.48n 40p 40p 0.76n 2.02n)
r_mux_rise mux_rise_source mux_rise_d 100
v_mux_fall mux_fall_source 0 pulse({vdd} 0 0.48n 40p 40p 0.76n 2.02n)
r_mux_fall mux_fall_source mux_fall_d 100
xsweep_flop flop_d ck_sweep flop_q vdd_sweep 0 ser_flop
xsweep_mux_rise 0 mux_rise_d ck_sweep mux_rise_q vdd_sweep 0 ser_mux2
xsweep_mux_fall vdd_sweep mux_fall_d ck_sweep mux_fall_q vdd_sweep 0 ser_mux2
c_flop_load flop_q 0 5f
c_mux_rise_load mux_rise_q 0 5f
c_mux_fall_load mux_fall_q 0 5f

.control
set num_threads=1
echo "serialiser: transient to 53 ns"
tran 5p 53n

let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.2*supply
let high = 0.8*supply

* Find the capture edge of word 1 and the centre of its lone d0
meas tran capture when v(ck250)=$&half rise=2
let start = capture + 2n
meas tran d0_rise when v(q)=$&half rise=1 from=$&start
meas tran d0_fall when v(q)=$&half fall=1 from=$&start
let latency = 0.5*(d0_rise + d0_fall) - capture
let latency_ns = latency*1e9
let latency_ui = latency/500p
let d0_width_ps = (d0_fall - d0_rise)*1e12
echo "serialiser: word 1 captured at $&capture s, d0 centred $&latency_ns ns ($&latency_ui UI) later"

* Time the lone d0 at the last mux's input against the ck1g fall that samples it
meas tran stage2_rise when v(xserialiser.even)=$&half rise=1 from=$&start
let after_capture = capture + 3n
meas tran sample_edge when v(ck1g)=$&half fall=1 from=$&after_capture
let stage2_slack_ps = (sample_edge - stage2_rise)*1e12

* Sample every bit of words 1 to 11 at its centre
compose expect values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let bits = length(expect)
let levels = vector(bits)
let errors = 0
let eye_one = supply
let eye_zero = 0
let bit = 0
echo "serialiser: checking $&bits bits in order d0 to d7"
* Keep the lowest one and the highest zero inside each bit, over the whole bit where a neighbour
* is equal, so that a glitch closes the eye
while bit < bits
  let centre = capture + latency + 4n*floor(bit/8) + 500p*(bit - 8*floor(bit/8))
  meas tran level find v(q) at=$&centre
  let levels[bit] = level
  let wanted = expect[bit]
  if (level gt half) ne (wanted gt 0.5)
    let errors = errors + 1
  end
  let before = 0
  let after = 0
  if bit gt 0
    let before = expect[bit - 1]
  end
  if bit lt bits - 1
    let after = expect[bit + 1]
  end
  let from_time = centre - 125p
  let to_time = centre + 125p
  if before eq wanted
    let from_time = centre - 250p
  end
  if after eq wanted
    let to_time = centre + 250p
  end
  if wanted gt 0.5
    meas tran worst min v(q) from=$&from_time to=$&to_time
    if worst lt eye_one
      let eye_one = worst
    end
  else
    meas tran worst max v(q) from=$&from_time to=$&to_time
    if worst gt eye_zero
      let eye_zero = worst
    end
  end
  let bit = bit + 1
end
let eye_mv = (eye_one - eye_zero)*1e3
let received = levels gt half
echo "serialiser: received $&received"

* Count every crossing of q over the checked bits, so a glitch shows as extra crossings
let expected_crossings = 0
let previous = 0
let bit = 0
while bit < bits
  if expect[bit] ne previous
    let expected_crossings = expected_crossings + 1
  end
  let previous = expect[bit]
  let bit = bit + 1
end
let first = capture + latency - 375p
let last = capture + latency + 4n*floor((bits - 1)/8) + 500p*7 + 125p
let above = (v(q) gt half)*(time gt first)*(time lt last)
let points = length(above)
let top = points - 1
let crossings = floor(mean(abs(above[1,$&top] - above[0,$&top - 1]))*top + 0.5)

* Measure edges and duty over the steady 0101 run of word 5
let run_start = capture + latency + 16n
let worst_rise = 0
let worst_fall = 0
let high_time = 0
let cycle = 1
while cycle le 4
  meas tran edge_rise trig v(q) val=$&low rise=$&cycle td=$&run_start targ v(q) val=$&high rise=$&cycle td=$&run_start
  meas tran edge_fall trig v(q) val=$&high fall=$&cycle td=$&run_start targ v(q) val=$&low fall=$&cycle td=$&run_start
  meas tran up when v(q)=$&half rise=$&cycle td=$&run_start
  meas tran down when v(q)=$&half fall=$&cycle td=$&run_start
  if edge_rise gt worst_rise
    let worst_rise = edge_rise
  end
  if edge_fall gt worst_fall
    let worst_fall = edge_fall
  end
  let high_time = high_time + down - up
  if cycle eq 1
    let first_up = up
  end
  let cycle = cycle + 1
end
meas tran last_up when v(q)=$&half rise=5 td=$&run_start
* Take the duty error as the high time's share of four periods less 50%
let duty_error_pct = 100*(high_time/(last_up - first_up) - 0.5)
let rise_ps = worst_rise*1e12
let fall_ps = worst_fall*1e12

* Measure the clock-lane mux the same way
let clock_high = 0
let cycle = 1
while cycle le 4
  meas tran up when v(clock_q)=$&half rise=$&cycle td=20n
  meas tran down when v(clock_q)=$&half fall=$&cycle td=20n
  let clock_high = clock_high + down - up
  if cycle eq 1
    let first_up = up
  end
  let cycle = cycle + 1
end
meas tran last_up when v(clock_q)=$&half rise=5 td=20n
let clock_duty_error_pct = 100*(clock_high/(last_up - first_up) - 0.5)
meas tran clock_rise trig v(clock_q) val=$&low rise=1 td=20n targ v(clock_q) val=$&high rise=1 td=20n
meas tran clock_fall trig v(clock_q) val=$&high fall=1 td=20n targ v(clock_q) val=$&low fall=1 td=20n
let clock_rise_ps = clock_rise*1e12
let clock_fall_ps = clock_fall*1e12

* Average the serialiser's supply power over words 1 to 11
let power_from = capture
let power_to = capture + 40n
meas tran supply_current avg i(v_vdd) from=$&power_from to=$&power_to
let power_uw = -supply*supply_current*1e6
let clock_pins = v(ck250)*(-i(v_ck250)) + v(ck500)*(-i(v_ck500)) + v(ck1g)*(-i(v_ck1g))
meas tran clock_pin_power avg clock_pins from=$&power_from to=$&power_to
let clock_pin_uw = clock_pin_power*1e6

* Find the shortest data-to-q delay as setup falls by 20 ps a cycle
* Start at the second edge (480 ps) because the first still holds the power-up state.
echo "serialiser: setup sweep at 500 MHz"
let flop_best = 1
let flop_setup = 1
let rise_best = 1
let rise_setup = 1
let fall_best = 1
let fall_setup = 1
let flop_live = 1
let rise_live = 1
let fall_live = 1
let cycle = 2
while cycle le 26
  let setup = 500p - 20p*(cycle - 1)
  let edge = 2n*cycle
  let before_edge = edge - 100p
  let after_edge = edge + 950p
  let data_from = edge - 600p
  let data_to = edge + 100p
  meas tran q_before find v(flop_q) at=$&before_edge
  meas tran q_after find v(flop_q) at=$&after_edge
  let wanted = cycle - 2*floor(cycle/2)
  if flop_live eq 1
    if ((q_after gt half) eq wanted) and ((q_before gt half) ne wanted)
      meas tran data_time when v(flop_d)=$&half cross=1 from=$&data_from to=$&data_to
      meas tran q_time when v(flop_q)=$&half cross=1 from=$&edge to=$&after_edge
      if q_time - data_time lt flop_best
        let flop_best = q_time - data_time
      end
      let flop_setup = setup
    else
      let flop_live = 0
    end
  end
  let edge = 2n*cycle - 1n
  let after_edge = edge + 900p
  let data_from = edge - 600p
  let data_to = edge + 100p
  meas tran q_rise_after find v(mux_rise_q) at=$&after_edge
  meas tran q_fall_after find v(mux_fall_q) at=$&after_edge
  if rise_live eq 1
    if q_rise_after gt half
      meas tran data_time when v(mux_rise_d)=$&half rise=1 from=$&data_from to=$&data_to
      meas tran q_time when v(mux_rise_q)=$&half rise=1 from=$&edge to=$&after_edge
      if q_time - data_time lt rise_best
        let rise_best = q_time - data_time
      end
      let rise_setup = setup
    else
      let rise_live = 0
    end
  end
  if fall_live eq 1
    if q_fall_after lt half
      meas tran data_time when v(mux_fall_d)=$&half fall=1 from=$&data_from to=$&data_to
      meas tran q_time when v(mux_fall_q)=$&half fall=1 from=$&edge to=$&after_edge
      if q_time - data_time lt fall_best
        let fall_best = q_time - data_time
      end
      let fall_setup = setup
    else
      let fall_live = 0
    end
  end
  let cycle = cycle + 1
end
let flop_dq_ps = flop_best*1e12
let flop_setup_ps = flop_setup*1e12
let mux_dq_ps = rise_best*1e12
if fall_best gt rise_best
  let mux_dq_ps = fall_best*1e12
end
let mux_setup_ps = rise_setup*1e12
if fall_setup gt rise_setup
  let mux_setup_ps = fall_setup*1e12
end

* Report
echo "serialiser: RESULT bit_errors $&errors of $&bits"
echo "serialiser: RESULT crossings $&crossings, expected $&expected_crossings"
echo "serialiser: RESULT eye_mv $&eye_mv"
echo "serialiser: RESULT capture_s $&capture (ck250 rise 2)"
echo "serialiser: RESULT latency_ns $&latency_ns"
echo "serialiser: RESULT latency_ui $&latency_ui"
echo "serialiser: RESULT d0_width_ps $&d0_width_ps"
echo "serialiser: RESULT stage2_setup_slack_ps $&stage2_slack_ps"
echo "serialiser: RESULT edge_rise_ps $&rise_ps"
echo "serialiser: RESULT edge_fall_ps $&fall_ps"
echo "serialiser: RESULT duty_error_pct $&duty_error_pct"
echo "serialiser: RESULT clock_lane_duty_error_pct $&clock_duty_error_pct"
echo "serialiser: RESULT clock_lane_edge_ps $&clock_rise_ps $&clock_fall_ps"
echo "serialiser: RESULT supply_power_uw $&power_uw"
echo "serialiser: RESULT clock_pin_power_uw $&clock_pin_uw"
echo "serialiser: RESULT flop_setup_plus_clock_to_q_ps $&flop_dq_ps at setup $&flop_setup_ps"
echo "serialiser: RESULT mux_setup_plus_clock_to_q_ps $&mux_dq_ps at setup $&mux_setup_ps"

* Hold each figure to its budget, so that run_deck fails on a miss
let misses = 0
if (errors ne 0) or (crossings ne expected_crossings)
  echo "serialiser: check of bit order and glitches failed"
  let misses = misses + 1
end
if (rise_ps ge 120) or (fall_ps ge 120) or (clock_rise_ps ge 120) or (clock_fall_ps ge 120)
  echo "serialiser: check of 20-80% edges under 120 ps failed"
  let misses = misses + 1
end
if (abs(duty_error_pct) ge 1) or (abs(clock_duty_error_pct) ge 1)
  echo "serialiser: check of duty error under 1% failed"
  let misses = misses + 1
end
if (flop_dq_ps ge 600) or (mux_dq_ps ge 600)
  echo "serialiser: check of setup plus clock-to-q under 600 ps failed"
  let misses = misses + 1
end
if power_uw ge 1000
  echo "serialiser: check of supply power under 1 mW failed"
  let misses = misses + 1
end
echo "serialiser: $&misses budget checks missed"
.endc
.end
