Threshold kickback of many data lanes on vmid
.include spice/pad_esd.spice
.include spice/term50.spice
.include spice/vmid_filter.spice
.include spice/clk_rx.spice
.include spice/div4.spice
.include spice/rx_input.spice
.include spice/preamp.spice
.include spice/vref_ladder.spice
.include spice/top/wires.spice
.include spice/top/clock_rx.spice

* Received swing
* A source of 0.82 vddq_tx behind 50 ohm puts a 50 ohm pad at the lane's received 0.195 V at ss.
.param data_high = {0.82*vddq_tx}

* Supplies
vsupply supply 0 {vdd}
vquiet quiet 0 {vddq_rx}

* Forwarded clock at 1 GHz with 200 ps edges, starting at its mean so that vmid starts settled
vclock clock_source 0 pwl(0 {data_high/2} 0.25n {data_high/2} 0.35n {data_high} 0.65n {data_high}
+ 0.85n 0 1.15n 0 1.35n {data_high}) r=0.35n

* Shared PRBS7 at 2 Gb/s with 200 ps edges, the package's at ss, bit 0 from 1 ns
* The pattern starts at its mean as well, and repeats every 63.5 ns.
vdata data_source 0 pwl(
+ 0 {data_high/2} 0.8n {data_high/2} 0.9n 0 1.1n {data_high} 4.4n {data_high} 4.6n 0 7.4n 0 7.6n {data_high}
+ 7.9n {data_high} 8.1n 0 10.4n 0 10.6n {data_high} 11.4n {data_high} 11.6n 0 13.4n 0 13.6n {data_high}
+ 13.9n {data_high} 14.1n 0 14.4n 0 14.6n {data_high} 14.9n {data_high} 15.1n 0 16.4n 0 16.6n {data_high}
+ 18.4n {data_high} 18.6n 0 19.4n 0 19.6n {data_high} 19.9n {data_high} 20.1n 0 21.4n 0 21.6n {data_high}
+ 21.9n {data_high} 22.1n 0 22.4n 0 22.6n {data_high} 23.4n {data_high} 23.6n 0 24.4n 0 24.6n {data_high}
+ 25.9n {data_high} 26.1n 0 26.4n 0 26.6n {data_high} 26.9n {data_high} 27.1n 0 27.4n 0 27.6n {data_high}
+ 27.9n {data_high} 28.1n 0 28.9n 0 29.1n {data_high} 31.4n {data_high} 31.6n 0 31.9n 0 32.1n {data_high}
+ 32.4n {data_high} 32.6n 0 34.4n 0 34.6n {data_high} 35.9n {data_high} 36.1n 0 37.4n 0 37.6n {data_high}
+ 37.9n {data_high} 38.1n 0 38.9n 0 39.1n {data_high} 39.4n {data_high} 39.6n 0 40.4n 0 40.6n {data_high}
+ 41.4n {data_high} 41.6n 0 41.9n 0 42.1n {data_high} 42.9n {data_high} 43.1n 0 43.4n 0 43.6n {data_high}
+ 43.9n {data_high} 44.1n 0 44.4n 0 44.6n {data_high} 45.4n {data_high} 45.6n 0 45.9n 0 46.1n {data_high}
+ 47.9n {data_high} 48.1n 0 48.4n 0 48.6n {data_high} 49.4n {data_high} 49.6n 0 50.9n 0 51.1n {data_high}
+ 51.9n {data_high} 52.1n 0 52.4n 0 52.6n {data_high} 52.9n {data_high} 53.1n 0 53.9n 0 54.1n {data_high}
+ 54.4n {data_high} 54.6n 0 54.9n 0 55.1n {data_high} 56.4n {data_high} 56.6n 0 56.9n 0 57.1n {data_high}
+ 58.4n {data_high} 58.6n 0 59.4n 0 59.6n {data_high} 60.4n {data_high} 60.6n 0 61.4n 0 61.6n {data_high}
+ 61.9n {data_high} 62.1n 0 62.4n 0 62.6n {data_high} 62.9n {data_high} 63.1n 0 63.4n 0 63.6n {data_high}
+ 63.9n {data_high} 64.1n 0 64.4n 0
+ ) r=0.9n

vreset reset_source 0 pwl(0 {vdd} 6n {vdd} 6.04n 0)

* Data lane front end in mission mode at trim code 64, with the slicers replaced by their input capacitance
* The slicers' regeneration would set the time step of all eighteen lanes. The deck vmid_kickback_slicers.sp
* runs one lane both ways to show that the replacement leaves the kickback unchanged.
.subckt lane_reduced data_source vmid vref vref_hi vref_lo inn vdd vss
rdata data_source pad 50
xesd pad vdd vss pad_esd
xterm pad vss term50
xinput pad vmid vref vref_hi vref_lo vss vss vss inp inn vdd vss rx_input
xpreamp inp inn vdd vss vss vss vss vss vss outp outn vdd vss preamp
xslicers_p outp vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 $ 47 fF, one slicer input with clk high (35 fF) and one with clk low (12 fF)
xslicers_n outn vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 $ as slicers_p
cpad pad vss {c_pad_metal}
cinp inp vss {c_rx_input}
cinn inn vss {c_rx_input}
coutp outp vss {c_preamp_out}
coutn outn vss {c_preamp_out}
.ends lane_reduced

* Clock lane receiver and the reference ladder
.subckt clock clock_source reset_source vmid vref vref_hi vref_lo vdd vddq vss
rclock clock_source pad 50
rreset reset_source reset 100
xclock pad vmid fclk reset rclk250 vdd vss clock_rx
xladder vref vref_hi vref_lo vddq vss vref_ladder
.ends clock

* One lane
xclock1 clock_source reset_source vmid1 vref1 vref_hi1 vref_lo1 supply quiet 0 clock
xlane1 data_source vmid1 vref1 vref_hi1 vref_lo1 inn1 supply 0 lane_reduced

* Sixteen data lanes and two spares in lockstep, lane 0 watched
xclock18 clock_source reset_source vmid18 vref18 vref_hi18 vref_lo18 supply quiet 0 clock
xlane18_0 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18 supply 0 lane_reduced
xlane18_1 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_1 supply 0 lane_reduced
xlane18_2 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_2 supply 0 lane_reduced
xlane18_3 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_3 supply 0 lane_reduced
xlane18_4 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_4 supply 0 lane_reduced
xlane18_5 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_5 supply 0 lane_reduced
xlane18_6 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_6 supply 0 lane_reduced
xlane18_7 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_7 supply 0 lane_reduced
xlane18_8 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_8 supply 0 lane_reduced
xlane18_9 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_9 supply 0 lane_reduced
xlane18_10 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_10 supply 0 lane_reduced
xlane18_11 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_11 supply 0 lane_reduced
xlane18_12 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_12 supply 0 lane_reduced
xlane18_13 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_13 supply 0 lane_reduced
xlane18_14 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_14 supply 0 lane_reduced
xlane18_15 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_15 supply 0 lane_reduced
xlane18_16 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_16 supply 0 lane_reduced
xlane18_17 data_source vmid18 vref18 vref_hi18 vref_lo18 inn18_17 supply 0 lane_reduced

.control
set num_threads=1

echo "vmid_kickback: three PRBS7 periods, measured over the third"
tran 10p 191.4n 0 50p
linearize v(vmid1) v(inn1) v(vmid18) v(inn18)
set wr_singlescale
set wr_vecnames
wrdata vmid_kickback.txt v(vmid1) v(inn1) v(vmid18) v(inn18)
if length(v(vmid18)) < 19140
  echo "vmid_kickback: FAIL the run stopped before the third pattern period ended"
  quit 1
end

* Window of the third pattern period, 10 ps a point
let first = 12790
let previous = 6440
let last = 19139

foreach case 1 18
  let vmid = v(vmid$case)
  let inn = v(inn$case)

  * Take vmid's mean over each of 63 whole clock periods
  let k = 0
  let high = -1
  let low = 1
  while k < 63
    let start = first + 100*k
    let period_mean = mean(vmid[start, start + 99])
    if period_mean > high
      let high = period_mean
    end
    if period_mean < low
      let low = period_mean
    end
    let k = k + 1
  end
  let vmid_pp_mv = 1000*(high - low)

  * Sample inn where the lane's slicer clocks rise, 100 ps after each bit centre
  let j = 0
  let high = -1
  let low = 1
  while j < 127
    let sample = inn[12835 + 50*j]
    if sample > high
      let high = sample
    end
    if sample < low
      let low = sample
    end
    let j = j + 1
  end
  let inn_sampled_pp_mv = 1000*(high - low)

  * Repeat every 50 ps across the open part of the bit, from the end of one pad edge to the start of the next
  let phase = 4
  let worst = 0
  while phase < 10
    let j = 0
    let high = -1
    let low = 1
    while j < 127
      let sample = inn[first + 5*phase + 50*j]
      if sample > high
        let high = sample
      end
      if sample < low
        let low = sample
      end
      let j = j + 1
    end
    if high - low > worst
      let worst = high - low
    end
    let phase = phase + 1
  end
  let inn_open_bit_pp_mv = 1000*worst

  * Compare the mean of the third pattern period with the second's
  let vmid_mean_v = mean(vmid[first, last])
  let vmid_drift_mv = 1000*(vmid_mean_v - mean(vmid[previous, first - 1]))

  echo "vmid_mean_v_n$case = $&vmid_mean_v"
  echo "vmid_pp_mv_n$case = $&vmid_pp_mv"
  echo "vmid_drift_mv_n$case = $&vmid_drift_mv"
  echo "inn_sampled_pp_mv_n$case = $&inn_sampled_pp_mv"
  echo "inn_open_bit_pp_mv_n$case = $&inn_open_bit_pp_mv"
  let result_$case = inn_sampled_pp_mv
end

* Judge the eighteen-lane figure
if result_18 > 5
  echo "vmid_kickback: FAIL eighteen lanes in lockstep move a lane's sampled threshold by more than 5 mV"
else
  echo "vmid_kickback: pass eighteen lanes in lockstep move a lane's sampled threshold by under 5 mV"
end
.endc
.end
