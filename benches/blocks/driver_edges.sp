Driver edges, levels, duty cycle and power
.include spice/sst_driver.spice

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq_tx}

* Drive 0000, eight 10 pairs at 1 GHz, PRBS7 from 1111111 and 0000, 500 ps bits from 1 ns with 40 ps linear edges.
* The PRBS7 window (11 to 74.5 ns) holds 64 transitions in 127 bits, the transition density of random data.
vsource source 0 pwl(
+ 0p 0 3000p 0 3040p {vdd} 3500p {vdd} 3540p 0 4000p 0
+ 4040p {vdd} 4500p {vdd} 4540p 0 5000p 0 5040p {vdd} 5500p {vdd}
+ 5540p 0 6000p 0 6040p {vdd} 6500p {vdd} 6540p 0 7000p 0
+ 7040p {vdd} 7500p {vdd} 7540p 0 8000p 0 8040p {vdd} 8500p {vdd}
+ 8540p 0 9000p 0 9040p {vdd} 9500p {vdd} 9540p 0 10000p 0
+ 10040p {vdd} 10500p {vdd} 10540p 0 11000p 0 11040p {vdd} 14500p {vdd}
+ 14540p 0 17500p 0 17540p {vdd} 18000p {vdd} 18040p 0 20500p 0
+ 20540p {vdd} 21500p {vdd} 21540p 0 23500p 0 23540p {vdd} 24000p {vdd}
+ 24040p 0 24500p 0 24540p {vdd} 25000p {vdd} 25040p 0 26500p 0
+ 26540p {vdd} 28500p {vdd} 28540p 0 29500p 0 29540p {vdd} 30000p {vdd}
+ 30040p 0 31500p 0 31540p {vdd} 32000p {vdd} 32040p 0 32500p 0
+ 32540p {vdd} 33500p {vdd} 33540p 0 34500p 0 34540p {vdd} 36000p {vdd}
+ 36040p 0 36500p 0 36540p {vdd} 37000p {vdd} 37040p 0 37500p 0
+ 37540p {vdd} 38000p {vdd} 38040p 0 39000p 0 39040p {vdd} 41500p {vdd}
+ 41540p 0 42000p 0 42040p {vdd} 42500p {vdd} 42540p 0 44500p 0
+ 44540p {vdd} 46000p {vdd} 46040p 0 47500p 0 47540p {vdd} 48000p {vdd}
+ 48040p 0 49000p 0 49040p {vdd} 49500p {vdd} 49540p 0 50500p 0
+ 50540p {vdd} 51500p {vdd} 51540p 0 52000p 0 52040p {vdd} 53000p {vdd}
+ 53040p 0 53500p 0 53540p {vdd} 54000p {vdd} 54040p 0 54500p 0
+ 54540p {vdd} 55500p {vdd} 55540p 0 56000p 0 56040p {vdd} 58000p {vdd}
+ 58040p 0 58500p 0 58540p {vdd} 59500p {vdd} 59540p 0 61000p 0
+ 61040p {vdd} 62000p {vdd} 62040p 0 62500p 0 62540p {vdd} 63000p {vdd}
+ 63040p 0 64000p 0 64040p {vdd} 64500p {vdd} 64540p 0 65000p 0
+ 65040p {vdd} 66500p {vdd} 66540p 0 67000p 0 67040p {vdd} 68500p {vdd}
+ 68540p 0 69500p 0 69540p {vdd} 70500p {vdd} 70540p 0 71500p 0
+ 71540p {vdd} 72000p {vdd} 72040p 0 72500p 0 72540p {vdd} 73000p {vdd}
+ 73040p 0 73500p 0 73540p {vdd} 74000p {vdd} 74040p 0)
rsource source d 100

* driver into the far-end termination and pad load
xdriver d pad vddq vdd 0 sst_driver
rload pad 0 50
cload pad 0 200f

.control
set num_threads=1

echo "driver_edges: transient over 151 bits"
tran 1p 75n 0 2p
let vdd_value = v(vdd)[0]
let vddq_value = v(vddq)[0]
let half = vdd_value/2

* settled levels at the ends of the seven ones and the six zeros
meas tran level_high find v(pad) at=14.4n
meas tran level_low find v(pad) at=17.4n
let middle = (level_high + level_low)/2
let low20 = level_low + 0.2*(level_high - level_low)
let high80 = level_low + 0.8*(level_high - level_low)

* edges after long runs
meas tran rise20 when v(pad)=$&low20 rise=1 td=10.9n
meas tran rise80 when v(pad)=$&high80 rise=1 td=10.9n
meas tran fall80 when v(pad)=$&high80 fall=1 td=14.4n
meas tran fall20 when v(pad)=$&low20 fall=1 td=14.4n
let rise_time = rise80 - rise20
let fall_time = fall20 - fall80

* delays from d at half supply to the pad at mid level
meas tran delay_rise trig v(d) val=$&half rise=1 td=10.9n targ v(pad) val=$&middle rise=1 td=10.9n
meas tran delay_fall trig v(d) val=$&half fall=1 td=14.4n targ v(pad) val=$&middle fall=1 td=14.4n
let delay_skew = delay_rise - delay_fall

* duty cycle over four periods of the 1 GHz pattern
meas tran up1 when v(pad)=$&middle rise=1 td=4.9n
meas tran down1 when v(pad)=$&middle fall=1 td=4.9n
meas tran up2 when v(pad)=$&middle rise=1 td=5.9n
meas tran down2 when v(pad)=$&middle fall=1 td=5.9n
meas tran up3 when v(pad)=$&middle rise=1 td=6.9n
meas tran down3 when v(pad)=$&middle fall=1 td=6.9n
meas tran up4 when v(pad)=$&middle rise=1 td=7.9n
meas tran down4 when v(pad)=$&middle fall=1 td=7.9n
meas tran up5 when v(pad)=$&middle rise=1 td=8.9n
let duty_percent = 100*((down1-up1) + (down2-up2) + (down3-up3) + (down4-up4))/(up5-up1)

* average power over the PRBS7 window and over six periods of the 1 GHz pattern
meas tran current_vdd_data avg i(vdd) from=11n to=74.5n
meas tran current_vddq_data avg i(vddq) from=11n to=74.5n
meas tran current_vdd_clock avg i(vdd) from=5n to=11n
meas tran current_vddq_clock avg i(vddq) from=5n to=11n
let power_vdd_data_mw = -1e3*current_vdd_data*vdd_value
let power_vddq_data_mw = -1e3*current_vddq_data*vddq_value
let power_data_mw = power_vdd_data_mw + power_vddq_data_mw
let power_vdd_clock_mw = -1e3*current_vdd_clock*vdd_value
let power_vddq_clock_mw = -1e3*current_vddq_clock*vddq_value
let power_clock_mw = power_vdd_clock_mw + power_vddq_clock_mw

* charge drawn through d on one rising and one falling edge
meas tran charge_rise integ i(vsource) from=10.8n to=11.4n
meas tran charge_fall integ i(vsource) from=14.3n to=14.9n
let c_input_ff = 1e15*(abs(charge_rise) + abs(charge_fall))/2/vdd_value

print level_high level_low rise_time fall_time delay_rise delay_fall delay_skew duty_percent
print power_vdd_data_mw power_vddq_data_mw power_data_mw
print power_vdd_clock_mw power_vddq_clock_mw power_clock_mw c_input_ff

if rise_time > 100p | fall_time > 100p
  echo "driver_edges: FAIL a 20-80% pad edge is above 100 ps"
else
  echo "driver_edges: pass pad edges"
end
if abs(delay_skew) > 10p
  echo "driver_edges: FAIL rise and fall delays differ by more than 10 ps"
else
  echo "driver_edges: pass delay match"
end
if c_input_ff > 30
  echo "driver_edges: FAIL input charge is above 30 fF"
else
  echo "driver_edges: pass input charge"
end
.endc
.end
