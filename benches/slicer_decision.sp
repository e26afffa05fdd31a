Slicer decision time for 5 mV at 0.35 V common mode
.include spice/slicer.spice

* Preamp output model
* The preamp's load resistors are 2.4 kOhm at tt and 2.7 kOhm at ss. The capacitor stands for
* the preamp's own drains and the other slicer's input in its reset phase.
.param rsource=2.5k
.param csource=50f
.param cm=0.35

* Supply and a 1 GHz clock through 100 ohm with 40 ps edges
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)
rclock clock_source clock 100

* Inputs on the edges at 1 to 12 ns
* The first five alternate, so q moves at every edge. The next seven hold one sign for four edges
* and the other for three, so a slicer whose next decision leans on its last shows it. Each step
* comes 0.25 ns after an edge and settles within 0.1 mV before the next one.
vdrive_p drive_p 0 pwl(0 {cm-0.0025} 1.25n {cm-0.0025} 1.27n {cm+0.0025} 2.25n {cm+0.0025}
+ 2.27n {cm-0.0025} 3.25n {cm-0.0025} 3.27n {cm+0.0025} 4.25n {cm+0.0025} 4.27n {cm-0.0025}
+ 8.25n {cm-0.0025} 8.27n {cm+0.0025})
vdrive_n drive_n 0 pwl(0 {cm+0.0025} 1.25n {cm+0.0025} 1.27n {cm-0.0025} 2.25n {cm-0.0025}
+ 2.27n {cm+0.0025} 3.25n {cm+0.0025} 3.27n {cm-0.0025} 4.25n {cm-0.0025} 4.27n {cm+0.0025}
+ 8.25n {cm+0.0025} 8.27n {cm-0.0025})
rsource_p drive_p inp {rsource}
rsource_n drive_n inn {rsource}
csource_p inp 0 {csource}
csource_n inn 0 {csource}

* Slicer loaded by the deserialiser's flop inputs
xslicer inp inn clock q qb vdd 0 slicer
cflop_q q 0 10f
cflop_qb qb 0 10f

.control
set num_threads=1
tran 1p 13.1n
let half = v(vdd)[0] / 2
let inputs = vector(12)
let inputs[0] = -5
let inputs[1] = 5
let inputs[2] = -5
let inputs[3] = 5
let inputs[4] = -5
let inputs[5] = -5
let inputs[6] = -5
let inputs[7] = -5
let inputs[8] = 5
let inputs[9] = 5
let inputs[10] = 5
let inputs[11] = 5
let wrong = 0
let measured = 0
let worst = 0

* Time every edge after the first, from clk at mid-rail to q at mid-rail
let j = 1
while j < 5
  let edge = 1e-9 * (j + 1) - 0.1e-9
  let check = 1e-9 * (j + 1) + 0.9e-9
  let input = inputs[j]
  let clock_edge = -1
  let level = -1
  meas tran clock_edge when v(clock)=$&half rise=1 td=$&edge
  meas tran level find v(q) at=$&check
  if clock_edge < 0
    echo slicer_decision: error, no clock edge after $&edge s
    let wrong = wrong + 1
  else
    if (level > half) = (input > 0)
      let output_edge = -1
      meas tran output_edge when v(q)=$&half cross=1 td=$&clock_edge
      if output_edge > clock_edge
        let delay = (output_edge - clock_edge) * 1e12
        echo slicer_decision: input $&input mV decided in $&delay ps
        let worst = max(worst, delay)
        let measured = measured + 1
      else
        echo slicer_decision: error, q never crossed mid-rail after the edge at $&clock_edge s
        let wrong = wrong + 1
      end
    else
      echo slicer_decision: error, input $&input mV decided wrong with q at $&level V
      let wrong = wrong + 1
    end
  end
  let j = j + 1
end

* Print the figure only when all four decisions were right and timed
echo wrong_decisions = $&wrong
if measured = 4
  echo decision_ps = $&worst
else
  echo slicer_decision: error, only $&measured of 4 decisions timed, no decision_ps
end

* Check the decisions of the held run on the edges at 6 to 12 ns
let held_wrong = 0
let j = 5
while j < 12
  let check = 1e-9 * (j + 1) + 0.9e-9
  let input = inputs[j]
  let level = -1
  meas tran level find v(q) at=$&check
  if (level > half) = (input > 0)
    echo slicer_decision: held input $&input mV decided right
  else
    echo slicer_decision: error, held input $&input mV decided wrong with q at $&level V
    let held_wrong = held_wrong + 1
  end
  let j = j + 1
end
echo held_wrong_decisions = $&held_wrong
.endc
.end
