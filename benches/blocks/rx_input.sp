Receiver input selector on-resistance, routing and pad capacitance
.include spice/rx_input.spice
.include spice/preamp.spice

* Supplies
vdd vdd 0 {vdd}

* Inputs near 0.13 V, each a little apart so that the routing shows
vpad pad 0 0.130
vvmid vmid 0 0.126
vvref vref 0 0.128
vvref_hi vref_hi 0 0.133
vvref_lo vref_lo 0 0.127

* One selector in each mode: mission on vmid, mission on vref, calibration straight and swapped
xmission_vmid pad vmid vref vref_hi vref_lo 0 0 0 inp_a inn_a vdd 0 rx_input
xmission_vref pad vmid vref vref_hi vref_lo 0 0 vdd inp_b inn_b vdd 0 rx_input
xcal_straight pad vmid vref vref_hi vref_lo vdd 0 0 inp_c inn_c vdd 0 rx_input
xcal_swapped pad vmid vref vref_hi vref_lo vdd vdd 0 inp_d inn_d vdd 0 rx_input

* Test currents of 10 uA out of every output, off for the routing check
itest_inp_a inp_a 0 0
itest_inn_a inn_a 0 0
itest_inp_b inp_b 0 0
itest_inn_b inn_b 0 0
itest_inp_c inp_c 0 0
itest_inn_c inn_c 0 0
itest_inp_d inp_d 0 0
itest_inn_d inn_d 0 0

* Pad capacitance, mission mode with the outputs open
vpad_open pad_open 0 dc 0.13 ac 1
xopen pad_open vmid vref vref_hi vref_lo 0 0 0 inp_open inn_open vdd 0 rx_input

* Pad capacitance, calibration mode with the pad gate off
vpad_cal pad_cal 0 dc 0.13 ac 1
xcal_pad pad_cal vmid vref vref_hi vref_lo vdd 0 0 inp_cal inn_cal vdd 0 rx_input

* Pad capacitance, mission mode with the preamp at code 64 behind the selector
vpad_front pad_front 0 dc 0.13 ac 1
xfront pad_front vmid vref vref_hi vref_lo 0 0 0 inp_front inn_front vdd 0 rx_input
vdd_front vdd_front 0 {vdd}
xfront_preamp inp_front inn_front vdd_front 0 0 0 0 0 0 out_p out_n vdd_front 0 preamp
cfront_p out_p 0 20f
cfront_n out_n 0 20f

.control
set num_threads=1

echo "rx_input: routing with no test current"
op
let error_a_p = 1000*abs(v(inp_a) - 0.130)
let error_a_n = 1000*abs(v(inn_a) - 0.126)
let error_b_p = 1000*abs(v(inp_b) - 0.130)
let error_b_n = 1000*abs(v(inn_b) - 0.128)
let error_c_p = 1000*abs(v(inp_c) - 0.133)
let error_c_n = 1000*abs(v(inn_c) - 0.127)
let error_d_p = 1000*abs(v(inp_d) - 0.127)
let error_d_n = 1000*abs(v(inn_d) - 0.133)
let errors = vector(8)
let errors[0] = error_a_p
let errors[1] = error_a_n
let errors[2] = error_b_p
let errors[3] = error_b_n
let errors[4] = error_c_p
let errors[5] = error_c_n
let errors[6] = error_d_p
let errors[7] = error_d_n
let routing_error_mv = vecmax(errors)
echo "routing_error_mv = $&routing_error_mv"
if routing_error_mv > 0.2
  echo "rx_input: FAIL an output does not follow the input its mode selects"
else
  echo "rx_input: pass every mode routes as the port table says"
end
let open_a_p = v(inp_a)
let open_a_n = v(inn_a)
let open_b_p = v(inp_b)
let open_b_n = v(inn_b)
let open_c_p = v(inp_c)
let open_c_n = v(inn_c)
let open_d_p = v(inp_d)
let open_d_n = v(inn_d)
let supply_ua = -1e6*i(vdd)/7
echo "supply_ua_each = $&supply_ua"

echo "rx_input: on-resistance with 10 uA drawn"
alter itest_inp_a dc = 10u
alter itest_inn_a dc = 10u
alter itest_inp_b dc = 10u
alter itest_inn_b dc = 10u
alter itest_inp_c dc = 10u
alter itest_inn_c dc = 10u
alter itest_inp_d dc = 10u
alter itest_inn_d dc = 10u
op
let ron_pad = (op1.open_a_p - v(inp_a))/10u
let ron_vmid = (op1.open_a_n - v(inn_a))/10u
let ron_vref = (op1.open_b_n - v(inn_b))/10u
let ron_hi_to_inp = (op1.open_c_p - v(inp_c))/10u
let ron_lo_to_inn = (op1.open_c_n - v(inn_c))/10u
let ron_lo_to_inp = (op1.open_d_p - v(inp_d))/10u
let ron_hi_to_inn = (op1.open_d_n - v(inn_d))/10u
echo "ron_pad = $&ron_pad"
echo "ron_vmid = $&ron_vmid"
echo "ron_vref = $&ron_vref"
echo "ron_hi_to_inp = $&ron_hi_to_inp"
echo "ron_lo_to_inn = $&ron_lo_to_inn"
echo "ron_lo_to_inp = $&ron_lo_to_inp"
echo "ron_hi_to_inn = $&ron_hi_to_inn"
let rons = vector(7)
let rons[0] = ron_pad
let rons[1] = ron_vmid
let rons[2] = ron_vref
let rons[3] = ron_hi_to_inp
let rons[4] = ron_lo_to_inn
let rons[5] = ron_lo_to_inp
let rons[6] = ron_hi_to_inn
let ron_max = vecmax(rons)
echo "ron_max = $&ron_max"
if ron_max > 300
  echo "rx_input: FAIL an on-resistance is above 300 ohm"
else
  echo "rx_input: pass every on-resistance is under 300 ohm"
end

echo "rx_input: pad capacitance at 1 GHz"
ac lin 1 1g 1g
let pad_cap_open_ff = -1e15*imag(i(vpad_open))/(2*pi*1e9)
let pad_cap_cal_ff = -1e15*imag(i(vpad_cal))/(2*pi*1e9)
let pad_cap_front_ff = -1e15*imag(i(vpad_front))/(2*pi*1e9)
let pad_conductance_front_us = -1e6*real(i(vpad_front))
echo "pad_cap_open_ff = $&pad_cap_open_ff"
echo "pad_cap_cal_ff = $&pad_cap_cal_ff"
echo "pad_cap_front_ff = $&pad_cap_front_ff"
echo "pad_conductance_front_us = $&pad_conductance_front_us"
if pad_cap_open_ff > 40
  echo "rx_input: FAIL the selector adds more than 40 fF at the pad"
else
  echo "rx_input: pass the selector adds under 40 fF at the pad"
end
.endc
.end
