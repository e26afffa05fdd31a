Preamp gain and bandwidth at trim code 64
.include spice/preamp.spice
.include spice/slicer.spice
.include spice/top/wires.spice

* Supplies
vdd vdd 0 {vdd}

* Inputs at 0.125 V through the terminated pad's 25 ohm
vinput_p source_p 0 dc 0.125 ac 0.5
vinput_n source_n 0 dc 0.125 ac 0.5 180
rsource_p source_p inp 25
rsource_n source_n inn 25

* Trim code 64
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 preamp

* Estimated wires at the inputs and outputs
cwire_inp inp 0 {c_rx_input}
cwire_inn inn 0 {c_rx_input}
cwire_outp outp 0 {c_preamp_out}
cwire_outn outn 0 {c_preamp_out}

* Slicer load
* The two slicers decide on opposite clock edges, so at any moment one is in its evaluation phase
* and the other resets. Hold one clock high and one low to load the outputs as the lane does.
vclock_high clock_high 0 {vdd}
vclock_low clock_low 0 0
xslicer_even outp outn clock_high q_even q_even_b vdd 0 slicer
xslicer_odd outp outn clock_low q_odd q_odd_b vdd 0 slicer

.control
set num_threads=1

echo "preamp_ac: operating point"
op
let output_cm = (v(outp) + v(outn))/2
let supply_current_ma = -1000*i(vdd)
print output_cm supply_current_ma

echo "preamp_ac: differential response"
ac dec 50 1meg 20g
let response = vm(outp, outn)
let gain_low = response[0]
let corner_level = gain_low/sqrt(2)
meas ac f3db when response=corner_level fall=1
meas ac response_1g4 find response at=1.4g
let bw_ghz = f3db/1e9
let gain_at_1g4 = response_1g4
echo "gain = $&gain_low"
echo "bw_ghz = $&bw_ghz"
echo "gain_at_1g4 = $&gain_at_1g4"
.endc
.end
