Driver output impedance and input capacitance
.include spice/sst_driver.spice

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq_tx}

* drivers held high and low into the far-end 50 ohm
vhigh d_high 0 {vdd}
vlow d_low 0 0
xhigh d_high pad_high vddq vdd 0 sst_driver
xlow d_low pad_low vddq vdd 0 sst_driver
rhigh pad_high 0 50
rlow pad_low 0 50
itest_high 0 pad_high dc 0 ac 1
itest_low 0 pad_low dc 0 ac 1

* drivers for the input capacitance, one in each state
vinput_high input_high 0 dc {vdd} ac 1
vinput_low input_low 0 dc 0 ac 1
xinput_high input_high pad_input_high vddq vdd 0 sst_driver
xinput_low input_low pad_input_low vddq vdd 0 sst_driver
rinput_high pad_input_high 0 50
rinput_low pad_input_low 0 50

.control
set num_threads=1

echo "driver_impedance: operating point into 50 ohm"
op
let level_high = v(pad_high)
let level_low = v(pad_low)
* Large-signal impedance from the divider with the far-end 50 ohm
let z_large_high = 50*(v(vddq)/v(pad_high) - 1)
print level_high level_low z_large_high

* The test current sees the driver in parallel with the far-end 50 ohm, so take the 50 ohm back out.
echo "driver_impedance: small-signal impedance at 1 MHz"
ac lin 1 1meg 1meg
let z_high = 1/(1/real(v(pad_high)) - 1/50)
let z_low = 1/(1/real(v(pad_low)) - 1/50)
print z_high z_low
if z_high > 60 | z_high < 40
  echo "driver_impedance: FAIL high-state impedance $&z_high ohm is outside 40 to 60 ohm"
else
  echo "driver_impedance: pass high-state impedance $&z_high ohm"
end
if z_low > 60 | z_low < 40
  echo "driver_impedance: FAIL low-state impedance $&z_low ohm is outside 40 to 60 ohm"
else
  echo "driver_impedance: pass low-state impedance $&z_low ohm"
end

echo "driver_impedance: input capacitance of d at 100 MHz"
ac lin 1 100meg 100meg
let c_input_high = -1e15*imag(i(vinput_high))/(2*pi*100e6)
let c_input_low = -1e15*imag(i(vinput_low))/(2*pi*100e6)
print c_input_high c_input_low
if c_input_high > 30 | c_input_low > 30
  echo "driver_impedance: FAIL input capacitance above 30 fF"
else
  echo "driver_impedance: pass input capacitance"
end
.endc
.end
