Slicer decision time, kickback and capacitance
.include spice/slicer.spice

* Preamp output model
* The preamp's load resistors are 2.4 kOhm at tt and 2.7 kOhm at ss. The capacitor stands for
* the preamp's own drains and the other slicer's input in its reset phase.
.param rsource=2.5k
.param csource=50f

* Supplies, one for the clocked slicers and one for the static ones
vdd vdd 0 {vdd}
vstatic static 0 {vdd}

* Clocked case with a 1 GHz clock through 100 ohm and 40 ps edges
* Inputs -5, +5, -5, +50, -50 mV on edges at 1, 2, 3, 4 and 5 ns, so q toggles at every
* measured edge. Each step comes 0.25 ns after the previous edge. With a 0.25 ns time constant
* a 10 mV step leaves about 0.4 mV against the 5 mV inputs, and larger steps only precede the
* 50 mV inputs.
.subckt case drive_p drive_n inp inn clock q qb vdd cm=0.35
vclock clock_source 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rclock clock_source clock 100
vdrive_p drive_p 0 pwl(0 {cm-0.0025} 1.25n {cm-0.0025} 1.27n {cm+0.0025} 2.25n {cm+0.0025}
+ 2.27n {cm-0.0025} 3.25n {cm-0.0025} 3.27n {cm+0.025} 4.25n {cm+0.025} 4.27n {cm-0.025})
vdrive_n drive_n 0 pwl(0 {cm+0.0025} 1.25n {cm+0.0025} 1.27n {cm-0.0025} 2.25n {cm-0.0025}
+ 2.27n {cm+0.0025} 3.25n {cm+0.0025} 3.27n {cm-0.025} 4.25n {cm-0.025} 4.27n {cm+0.025})
rsource_p drive_p inp {rsource}
rsource_n drive_n inn {rsource}
csource_p inp 0 {csource}
csource_n inn 0 {csource}
xslicer inp inn clock q qb vdd 0 slicer
cflop q 0 10f
.ends case

* Common modes 0.35 and 0.25 V, and 0.55 V at the top of the design range
xcase0 drive_p0 drive_n0 inp0 inn0 clock0 q0 qb0 vdd case cm=0.35
xcase1 drive_p1 drive_n1 inp1 inn1 clock1 q1 qb1 vdd case cm=0.25
xcase2 drive_p2 drive_n2 inp2 inn2 clock2 q2 qb2 vdd case cm=0.55

* Static slicers for the small-signal capacitance in each clock phase
vcap_reset cap_reset_p 0 dc 0.36 ac 1
vcap_reset_n cap_reset_n 0 dc 0.34
xcap_reset cap_reset_p cap_reset_n 0 cap_reset_q cap_reset_qb static 0 slicer
vcap_eval cap_eval_p 0 dc 0.36 ac 1
vcap_eval_n cap_eval_n 0 dc 0.34
vcap_eval_clock cap_eval_clock 0 {vdd}
xcap_eval cap_eval_p cap_eval_n cap_eval_clock cap_eval_q cap_eval_qb static 0 slicer
vclock_low clock_low 0 dc 0 ac 1
xclock_low clock_low_p clock_low_n clock_low clock_low_q clock_low_qb static 0 slicer
vclock_low_p clock_low_p 0 0.36
vclock_low_n clock_low_n 0 0.34
vclock_high clock_high 0 dc {vdd} ac 1
xclock_high clock_high_p clock_high_n clock_high clock_high_q clock_high_qb static 0 slicer
vclock_high_p clock_high_p 0 0.36
vclock_high_n clock_high_n 0 0.34

.control
set num_threads=1
tran 1p 6.1n
let half = v(vdd)[0] / 2
let cms = vector(3)
let cms[0] = 0.35
let cms[1] = 0.25
let cms[2] = 0.55
let inputs = vector(5)
let inputs[0] = -5
let inputs[1] = 5
let inputs[2] = -5
let inputs[3] = 50
let inputs[4] = -50
let wrong = 0

* Measure every edge after the first
let k = 0
while k < 3
  let cm = cms[k]
  echo case at common mode $&cm V
  let kick_diff = (v(inp$&k) - v(inn$&k)) - (v(drive_p$&k) - v(drive_n$&k))
  let kick_common = (v(inp$&k) + v(inn$&k) - v(drive_p$&k) - v(drive_n$&k)) / 2
  let worst_small = 0
  let worst_large = 0
  let j = 1
  while j < 5
    let edge = 1e-9 * (j + 1) - 0.1e-9
    let check = 1e-9 * (j + 1) + 0.9e-9
    let stop = 1e-9 * (j + 1) + 0.24e-9
    let input = inputs[j]
    meas tran clock_edge when v(clock$&k)=$&half rise=1 td=$&edge
    meas tran level find v(q$&k) at=$&check
    meas tran kick_peak max kick_diff from=$&clock_edge to=$&stop
    meas tran kick_trough min kick_diff from=$&clock_edge to=$&stop
    meas tran common_peak max kick_common from=$&clock_edge to=$&stop
    let kick = max(abs(kick_peak), abs(kick_trough)) * 1000
    let common = common_peak * 1000
    if (level > half) = (input > 0)
      meas tran output_edge when v(q$&k)=$&half cross=1 td=$&clock_edge
      let delay = (output_edge - clock_edge) * 1e12
      echo input $&input mV decision $&delay ps correct with kickback $&kick mV differential and $&common mV common
      if abs(input) < 10
        let worst_small = max(worst_small, delay)
      else
        let worst_large = max(worst_large, delay)
      end
    else
      echo input $&input mV decision wrong with q at $&level V
      let wrong = wrong + 1
    end
    let j = j + 1
  end
  echo common mode $&cm V slowest 5 mV decision $&worst_small ps and slowest 50 mV decision $&worst_large ps
  let k = k + 1
end
echo wrong decisions $&wrong

* Supply current of one clocked slicer over four cycles
meas tran supply avg i(vdd) from=2n to=6n
let current = -supply / 3 * 1e6
echo supply current $&current uA per slicer

* Charge the clock pin draws on a rising edge, as an effective capacitance
meas tran clock_charge integ i(v.xcase0.vclock) from=1.9n to=2.4n
let clock_effective = -clock_charge / v(vdd)[0] * 1e15
echo clock pin effective capacitance $&clock_effective fF on a rising edge

* Small-signal capacitances at 100 MHz
ac lin 1 100meg 100meg
let omega = 2 * 3.14159265 * 1e8
let input_reset = -imag(i(vcap_reset)) / omega * 1e15
let input_eval = -imag(i(vcap_eval)) / omega * 1e15
let clock_low_cap = -imag(i(vclock_low)) / omega * 1e15
let clock_high_cap = -imag(i(vclock_high)) / omega * 1e15
echo input capacitance $&input_reset fF with clk low and $&input_eval fF with clk high
echo clock pin capacitance $&clock_low_cap fF with clk low and $&clock_high_cap fF with clk high
.endc
.end
