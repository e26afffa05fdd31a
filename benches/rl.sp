Return loss at both pads
.include spice/sst_driver.spice
.include spice/pad_esd.spice
.include spice/term50.spice
.include spice/rx_input.spice
.include spice/preamp.spice
.include spice/slicer.spice
.include spice/top/wires.spice

* Supplies of both dies
vdd vdd 0 {vdd}
vddq_tx vddq_tx 0 {vddq_tx}

* Transmitter pad, driver held high
vhigh d_source_high 0 {vdd}
rhigh d_source_high d_high 100 $ source resistance of the lane's data sources
xdriver_high d_high pad_high vddq_tx vdd 0 sst_driver
xesd_high pad_high vdd 0 pad_esd
cpad_high pad_high 0 {c_pad_metal}

* Transmitter pad, driver held low
vlow d_source_low 0 0
rlow d_source_low d_low 100 $ as the high state
xdriver_low d_low pad_low vddq_tx vdd 0 sst_driver
xesd_low pad_low vdd 0 pad_esd
cpad_low pad_low 0 {c_pad_metal}

* Far ends of the transmitter pads
* Each pad works into the receiver's 50 ohm termination, which sets its bias. The control block takes
* this 50 ohm back out of the probed impedance.
rfar_high pad_high 0 50 $ receiver termination
rfar_low pad_low 0 50 $ receiver termination

* Receiver pad in mission mode
xesd_rx pad_rx vdd 0 pad_esd
xterm_rx pad_rx 0 term50
cpad_rx pad_rx 0 {c_pad_metal}
xinput pad_rx vmid vref vref_hi vref_lo cal swap refsel inp inn vdd 0 rx_input
vcal cal 0 0
vswap swap 0 0
vrefsel refsel 0 0

* Thresholds at their levels
* vmid is the clock pad's mean, about vddq_tx/4 (98 to 107 mV in the characterisation), and the
* ladder gives vddq_rx/4 with taps 3 mV either side.
vvmid vmid 0 {vddq_tx/4}
vvref vref 0 {vddq_rx/4}
vvref_hi vref_hi 0 {vddq_rx/4 + 0.003}
vvref_lo vref_lo 0 {vddq_rx/4 - 0.003}

* Preamp at trim code 64 with its wires and both slicers
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xpreamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 preamp
cinp inp 0 {c_rx_input}
cinn inn 0 {c_rx_input}
coutp outp 0 {c_preamp_out}
coutn outn 0 {c_preamp_out}
vclock_high clock_high 0 {vdd}
vclock_low clock_low 0 0
xslicer_even outp outn clock_high q_even q_even_b vdd 0 slicer
xslicer_odd outp outn clock_low q_odd q_odd_b vdd 0 slicer

* Far end of the receiver pad
* The far driver toggles between 50 ohm to vddq_tx and 50 ohm to ground, so its mean is 50 ohm to
* vddq_tx/2. That bias puts the pad at vmid. The control block takes this 50 ohm back out.
vfar far_rx 0 {vddq_tx/2}
rfar_rx far_rx pad_rx 50 $ far driver at its mean level

* Current probes
iprobe_high 0 pad_high dc 0 ac 1
iprobe_low 0 pad_low dc 0 ac 1
iprobe_rx 0 pad_rx dc 0 ac 1

.control
set num_threads=1

echo "rl: pad impedance from 10 MHz to 1 GHz"
ac dec 50 10meg 1g
let points = length(frequency)
if points < 101
  echo "rl: FAIL the sweep stopped after $&points points"
  quit 1
end

* Take the far end's 50 ohm out of each probed admittance
let y_high = 1/v(pad_high) - 1/50
let y_low = 1/v(pad_low) - 1/50
let y_rx = 1/v(pad_rx) - 1/50

* Return loss against 50 ohm
* (Z - 50)/(Z + 50) is written as (1 - 50 Y)/(1 + 50 Y), so that an open pad gives 0 dB and not 0/0.
let rl_high = -db((1 - 50*y_high)/(1 + 50*y_high))
let rl_low = -db((1 - 50*y_low)/(1 + 50*y_low))
let rl_rx = -db((1 - 50*y_rx)/(1 + 50*y_rx))

* Pick each worst and its frequency
* A tie takes the highest frequency.
let tx_high_db = vecmin(rl_high)
let tx_low_db = vecmin(rl_low)
let rx_db = vecmin(rl_rx)
let tx_high_at_mhz = vecmax(real(frequency)*(rl_high le tx_high_db))/1e6
let tx_low_at_mhz = vecmax(real(frequency)*(rl_low le tx_low_db))/1e6
let rx_at_mhz = vecmax(real(frequency)*(rl_rx le rx_db))/1e6

* Take the worse driver state
if tx_high_db < tx_low_db
  let tx_db = tx_high_db
  let tx_at_mhz = tx_high_at_mhz
else
  let tx_db = tx_low_db
  let tx_at_mhz = tx_low_at_mhz
end

* Check each figure before printing any
let lowest = vecmin(rl_high) + vecmin(rl_low) + vecmin(rl_rx)
if lowest > 0 | lowest < 1000
  let top_mhz = real(frequency[points - 1])/1e6
  echo "rl: sweep of $&points points up to $&top_mhz MHz"
else
  echo "rl: FAIL a return loss is missing or not a number"
  quit 1
end

echo "tx_high_db = $&tx_high_db"
echo "tx_high_at_mhz = $&tx_high_at_mhz"
echo "tx_low_db = $&tx_low_db"
echo "tx_low_at_mhz = $&tx_low_at_mhz"
echo "tx_db = $&tx_db"
echo "tx_at_mhz = $&tx_at_mhz"
echo "rx_db = $&rx_db"
echo "rx_at_mhz = $&rx_at_mhz"
if tx_db < 10 | rx_db < 10
  echo "rl: FAIL a pad's return loss is below 10 dB"
else
  echo "rl: pass both pads at 10 dB or more"
end
.endc
.end
