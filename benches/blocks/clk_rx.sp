Clock receiver duty cycle, delay and pad capacitance
.include spice/clk_rx.spice

* Pad between 0.02 and 0.23 V at 1 GHz through 25 ohm, once as a sine and once as a trapezoid
* with 150 ps edges. vmid sits at the pad mean behind a filter-like 10 kOhm and 2 pF.
* Both waveforms start at the pad mean, so the receiver's coupling starts settled.
.subckt case pad_source pad vmid fclk vdd
rpad pad_source pad 25
vmid_source mid_source 0 0.125
rmid mid_source vmid 10k
cmid vmid 0 2p
xreceiver pad vmid fclk vdd 0 clk_rx
cload fclk 0 40f
.ends case
vsupply0 supply0 0 {vdd}
vpad0 pad_source0 0 sin(0.125 0.105 1g 0 0 0)
xcase0 pad_source0 pad0 vmid0 fclk0 supply0 case
vsupply1 supply1 0 {vdd}
vpad1 pad_source1 0 pwl(0 0.125 75p 0.23 425p 0.23 575p 0.02 925p 0.02 1075p 0.23 r=75p)
xcase1 pad_source1 pad1 vmid1 fclk1 supply1 case

* Static receiver for the pad capacitance
vstatic static 0 {vdd}
vpad_static pad_static 0 dc 0.125 ac 1
vmid_static mid_static 0 0.125
xstatic pad_static mid_static fclk_static static 0 clk_rx
cstatic fclk_static 0 40f

.control
set num_threads=1
tran 1p 12n
let half = v(supply0)[0] / 2

* Average six cycles after the first four
let k = 0
while k < 2
  if k = 0
    echo sine input
  else
    echo trapezoid input
  end
  let difference = v(pad$&k) - v(vmid$&k)
  let high_sum = 0
  let period_sum = 0
  let rise_sum = 0
  let fall_sum = 0
  foreach n 5 6 7 8 9 10
    meas tran pad_rise when difference=0 rise=$n
    meas tran pad_fall when difference=0 fall=$n
    meas tran out_rise when v(fclk$&k)=$&half rise=1 td=$&pad_rise
    meas tran out_fall when v(fclk$&k)=$&half fall=1 td=$&out_rise
    meas tran out_next when v(fclk$&k)=$&half rise=1 td=$&out_fall
    meas tran out_fall_edge when v(fclk$&k)=$&half fall=1 td=$&pad_fall
    let high_sum = high_sum + out_fall - out_rise
    let period_sum = period_sum + out_next - out_rise
    let rise_sum = rise_sum + out_rise - pad_rise
    let fall_sum = fall_sum + out_fall_edge - pad_fall
  end
  let duty = high_sum / period_sum * 100
  let rise_delay = rise_sum / 6 * 1e12
  let fall_delay = fall_sum / 6 * 1e12
  let period = period_sum / 6 * 1e12
  echo duty cycle $&duty percent over a period of $&period ps
  echo delay $&rise_delay ps on the rising pad edge and $&fall_delay ps on the falling one
  meas tran supply avg i(vsupply$&k) from=4n to=12n
  let current = -supply * 1e6
  echo supply current $&current uA
  let k = k + 1
end

* Small-signal pad capacitance at 1 GHz
ac lin 1 1g 1g
let pad_capacitance = -imag(i(vpad_static)) / (2 * 3.14159265 * 1e9) * 1e15
echo pad capacitance $&pad_capacitance fF
.endc
.end
