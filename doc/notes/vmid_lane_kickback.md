# Eighteen lanes move vmid together

Every data receiver takes its mission threshold from `vmid`, the forwarded clock pad's RC mean in `vmid_filter`. In mission mode `rx_input` ties the preamp's `inn` to `vmid`, and the preamp's PMOS pair couples the data at `inp` onto `inn` through the gate capacitance of its `inn` half (see the note on `vmid` following the data lanes). One lane's charge is small. When all 16 data lanes and both spares carry the same bits, as they do with the shared training PRBS7, their charges add on the one `vmid` node, and every lane's threshold follows the pattern.

## How to measure it

`benches/blocks/vmid_kickback.sp` holds the clock receive path (`clock_rx` with its pad, ESD, termination, `vmid_filter`, `clk_rx` and `div4`) and data lanes on one `vmid`. Each data lane is a pad with ESD and termination, `rx_input` in mission mode and the preamp at trim code 64. The clock pad and every data pad are driven through 50 ohm from a source of 0.82 `vddq_tx` with 200 ps edges, which gives the lane's received swing of about 0.195 V at ss. The data is PRBS7 at 2 Gb/s, the same bits on every lane. The deck runs one lane and 18 lanes in lockstep side by side, for three pattern periods, and measures over the third.

```
python3 tools/run_deck.py benches/blocks/vmid_kickback.sp --corner ss
```

| figure | meaning |
|---|---|
| `vmid_pp_mv_n1`, `vmid_pp_mv_n18` | peak to peak of `vmid` averaged over each whole clock period |
| `inn_sampled_pp_mv_n1`, `inn_sampled_pp_mv_n18` | peak to peak of the watched lane's `inn` at its slicer instants, 100 ps after each bit centre |
| `inn_open_bit_pp_mv_n1`, `inn_open_bit_pp_mv_n18` | the worst of the same taken every 50 ps from the end of each source edge to the slicer instant |
| `vmid_drift_mv_n1`, `vmid_drift_mv_n18` | mean of `vmid` over the third pattern period less that over the second, the start-up left in the window |

The deck ends with a pass line when 18 lanes move the sampled `inn` by under 5 mV. The slicers' regeneration would set the time step of all 18 lanes, so each preamp drives the slicers' input capacitance instead, 47 fF a side in kit MIM capacitors (one slicer with its clock high and one low). `benches/blocks/vmid_kickback_slicers.sp` runs one lane both ways and prints `reduction_error_mv`. An 18-lane run takes about 25 CPU minutes.

## What the old filter gave

The figures below are schematic, from `benches/blocks/vmid_kickback.sp` with the old filter of two 5 kohm and 4 pF sections. The tt run held the lane with its slicers in the same transient, as the deck's first version did, and the ss and ff runs the deck as it stands.

| figure | tt | ss | ff |
|---|---|---|---|
| `vmid` over clock periods, one lane | 4.08 mV | 3.44 mV | 4.51 mV |
| sampled `inn`, one lane | 4.76 mV | 5.10 mV | 4.82 mV |
| `vmid` over clock periods, 18 lanes | 45.5 mV | 40.7 mV | 47.7 mV |
| sampled `inn`, 18 lanes | 46.1 mV | 41.7 mV | 48.4 mV |
| `inn` every 50 ps in the open bit, 18 lanes | 46.6 mV | 43.0 mV | 48.4 mV |
| start-up left in the window, 18 lanes | -0.11 mV | -0.09 mV | -0.13 mV |

A single lane moves its own sampled threshold by about 4.7 mV, as the lane bench saw. Eighteen lanes move it by ten times that, since the lanes' own capacitance adds only a little to the 4 pF at `vmid`. Close to each data edge `inn` also carries a local transient of up to 22 mV from the pair, which is gone by the bit centre. That transient is the lane's own and does not grow with the number of lanes.

## The fix

Each lane puts about 17 fC peak to peak on `vmid` with its pattern. Within a bit that charge can only land on a capacitor, so 18 lanes need about 60 pF or more behind the threshold to stay under 5 mV, wherever the capacitance sits. A local RC filter on each lane's threshold in `rx_input` needs the same total, 18 capacitors of about 4 pF, adds its own settling in series with the clock mean filter and leaves the clock receiver's `vmid` exposed. The fix therefore enlarges the filter's second capacitor.

The capacitance must still charge from the clock pad within the old settling time, so the resistors shrink with it.

| device | before | after | reason |
|---|---|---|---|
| `resistor1` | 5 kohm, w 1 l 14.2 | 640 ohm, w 2.85 l 4.4 | settles all 92 pF within 1 mV in 470 ns at ss, as before |
| `capacitor1` | 4 pF, 4 units | 16 pF, 16 units | first pole of 10 ns against the 1 GHz ripple |
| `resistor2` | 5 kohm | 130 ohm, w 5.73 l 1.06 | second pole of 10 ns with `capacitor2` |
| `capacitor2` | 4 pF, 4 units | 76 pF, 76 units | holds the kickback of 18 lanes under 5 mV |

Each unit is the old 22.4 by 22.4 um `sky130_fd_pr__cap_mim_m3_1`. The filter grows from 8 to 92 units, from about 4,000 to 46,000 um² of MIM, which is 42,000 um² more in all and about 2,300 um² more per lane. The filter now loads the clock pad with 640 ohm at 1 GHz, which lowers its termination by about 7%. The pad's mean, and so `vmid`, does not change, because the filter draws no current at DC.

With the new filter the same deck gives the figures below, on the schematic. The first tt and ff runs had `resistor1` 5.5 um long, 770 ohm at tt, with which `vmid` took 544 ns to settle at ss, so the resistor was shortened to 4.4 um, 640 ohm at tt, and ss was run again. Both ss runs gave 4.87 mV with 18 lanes, because the resistor sets only the settling, far below the pattern's frequencies. The tt and ff columns below come from runs with the 640 ohm resistor, `python3 tools/run_deck.py benches/blocks/vmid_kickback.sp --corner tt` and `--corner ff` on the tree of commit 2f98e0e. The 770 ohm runs had given 4.35 and 4.36 mV with 18 lanes.

| figure | tt | ss | ff |
|---|---|---|---|
| `vmid` over clock periods, one lane | 0.22 mV | 0.20 mV | 0.23 mV |
| sampled `inn`, one lane | 1.12 mV | 2.18 mV | 0.67 mV |
| `vmid` over clock periods, 18 lanes | 3.68 mV | 3.17 mV | 3.97 mV |
| sampled `inn`, 18 lanes | 4.37 mV | 4.87 mV | 4.39 mV |
| `inn` every 50 ps in the open bit, 18 lanes | 21.9 mV | 29.8 mV | 16.5 mV |
| start-up left in the window, 18 lanes | -0.05 mV | -0.04 mV | -0.05 mV |

Eighteen lanes in lockstep now move a lane's sampled threshold by under 5 mV at every corner, against an eye of about 160 mV at ss. The margin is small at ss. There one lane alone still moves its own sampled `inn` by 2.2 mV, mostly through its own charge on `inn` behind the 218 ohm mission switch, which a larger `vmid` capacitor cannot reach. If that part ever needs to shrink, a local capacitor on `inn` in `rx_input` of about 1 pF would take it, at the cost of an unequal load on the two preamp inputs. The open-bit figure is the transient next to each data edge that the old filter showed at one lane as well. It has mostly died away by the bit centre.

`benches/blocks/vmid_filter.sp` still passes at every corner. The ripple rises from 0.013, 0.014 and 0.022 mV to 0.068, 0.046 and 0.120 mV at tt, ss and ff, against a limit of 0.5 mV, and `vmid` comes within 1 mV in 355, 469 and 267 ns, against 360, 467 and 276 ns before. `benches/blocks/vmid_kickback_slicers.sp` at tt with the new filter gives 1.04 mV for the lane with its slicers and 1.13 mV for the reduced lane.

## Side effects

The lane's own data moves its threshold far less than before, because the same charge now lands on 76 pF, so the start-up charge of one lane, which made the lane bench's `vmid` settle by 1.44 mV at ss, should shrink in the same proportion. The characterisation started the filter at a quarter of `vddq_tx`, about 20 mV above the settled mean, and measured the clock pad's mean from 6 to 14 ns. With 640 ohm in place of 5 kohm the filter returns about 30 uA to the pad in that window and lifts the pad's mean with it. `benches/characterise.py` therefore runs the clock pad twice, the second time with the filter started at the first run's mean. At ss on the schematic the first run read 98.74 mV and the second 98.09 mV, against 98.14 mV with the old filter.
