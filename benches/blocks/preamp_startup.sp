Preamp start-up and common-mode loop settling
.include spice/preamp.spice

* Supply ramp over 100 ns, then a 50 mV step at 600 ns to disturb the loops
vdd vdd 0 pwl(0 0 100n {vdd} 600n {vdd} 601n {vdd-0.05})

* Inputs at 0.125 V with a 10 mV differential square at 100 MHz through 25 ohm
vinput_p source_p 0 pulse(0.130 0.120 0 100p 100p 4.9n 10n)
vinput_n source_n 0 pulse(0.120 0.130 0 100p 100p 4.9n 10n)
rsource_p source_p inp 25
rsource_n source_n inn 25

* Trim code 64, following the supply
etrim6 trim6 0 vdd 0 1
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 preamp
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1

echo "preamp_startup: 1 us transient"
tran 20p 1u
let output_cm = (v(outp) + v(outn))/2
let output_diff = v(outp) - v(outn)

* Settled state before the step, over the last two input periods
meas tran cm_before avg output_cm from=560n to=580n
meas tran cm_before_max max output_cm from=560n to=580n
meas tran cm_before_min min output_cm from=560n to=580n
meas tran swing_before pp output_diff from=560n to=580n
let cm_ripple_before = cm_before_max - cm_before_min

* Settled state after the step
meas tran cm_after avg output_cm from=960n to=980n
meas tran cm_after_max max output_cm from=960n to=980n
meas tran cm_after_min min output_cm from=960n to=980n
meas tran swing_after pp output_diff from=960n to=980n
let cm_ripple_after = cm_after_max - cm_after_min

* Largest disturbance after the step and the time to come back within 2 mV
meas tran cm_step_max max output_cm from=600n to=960n
meas tran cm_step_min min output_cm from=600n to=960n
let cm_error = abs(output_cm - cm_after)
meas tran cm_back when cm_error=2m cross=last from=601n to=960n
let cm_settle_ns = (cm_back - 601n)*1e9

echo "cm_before = $&cm_before"
echo "cm_ripple_before = $&cm_ripple_before"
echo "swing_before = $&swing_before"
echo "cm_after = $&cm_after"
echo "cm_ripple_after = $&cm_ripple_after"
echo "swing_after = $&swing_after"
echo "cm_step_max = $&cm_step_max"
echo "cm_step_min = $&cm_step_min"
echo "cm_settle_ns = $&cm_settle_ns"
if cm_ripple_before > 0.01 | cm_ripple_after > 0.01
  echo "preamp_startup: FAIL the output common mode still moves by more than 10 mV"
else
  echo "preamp_startup: pass the output common mode has settled"
end
.endc
.end
