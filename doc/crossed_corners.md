# Crossed corners

The locked corners pair the slow process with the hot end, the low supply and high resistors and capacitors, and the fast process with the cold end, the high supply and low ones. The specification allows any combination inside 1.8 V ±5%, -40 to 125 °C and each die's 0.5 V rail ±5%. `benches/crossed.toml` runs every block deck once at four crossings of those ranges and holds each block to its own budget. CI leaves it out, because the deskew sweep takes 16 to 22 minutes and the clocking chain 10 to 12 minutes a corner on one core.

## Running

`make crossed` runs `signoff run benches/crossed.toml`, which starts every bench at every corner in parallel on the machine's cores. On a shared host you can run one bench at a time instead.

```
signoff sim benches/crossed.toml deskew_steps --corner ss_cold
```

The mismatch benches `preamp_mismatch` and `slicer_offset` run two fixed-seed samples each, so each of their runs holds 32 preamps or 20 slicers.

## Corners

| corner | process | vdd | temp | res, cap | vddq_tx | vddq_rx |
|---|---|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 °C | high | 0.525 V | 0.475 V |
| `ff_hot_low` | ff | 1.71 V | 125 °C | low | 0.475 V | 0.525 V |
| `ss_low_rc` | ss | 1.71 V | 125 °C | low | 0.525 V | 0.475 V |
| `ff_high_rc` | ff | 1.89 V | -40 °C | high | 0.475 V | 0.525 V |

Every corner puts the two dies' rails at opposite ends, which is the case that moves the receive threshold (design review, R3). The slow-process corners raise `vddq_tx`, because a higher pad level takes gate drive from the driver's pull-up and moves the slow driver towards 60 ohm. The fast-process corners lower it and move the fast driver towards 40 ohm. `ff_hot_low` keeps the fast corner's low resistors and capacitors.

## Benches and rows

Each deck of `benches/blocks/`, `benches/preamp_ac.sp` and `benches/rl.sp` is one bench. Seven decks print their results as text, and `benches/block_figures.py` turns those lines into figures after each run. It stops the run with an error when a line it expects is missing or garbled.

The rows take their limits from the architecture's block budgets, from each deck's own pass and fail lines, and from the locked limits for the preamp's gain and bandwidth, the deskew line and return loss. `pad_esd` and `preamp_cm` have no budget of their own and only report.

| block | rows | limit | deck |
|---|---|---|---|
| serialiser | `serialiser_budget`, `serialiser_duty_error` | no budget check missed (bit order, edges under 120 ps, duty under 1%, setup plus clock-to-q under 600 ps, supply under 1 mW), duty error within ±1% | `serialiser.sp` |
| sst_driver | `sst_driver_impedance_high`, `_low` | 40 to 60 ohm | `driver_impedance.sp` |
| sst_driver | `sst_driver_rise`, `_fall`, `_delay_skew`, `_input_charge` | 20-80% edges under 100 ps, delays within ±10 ps, 30 fF | `driver_edges.sp` |
| term50 | `term50_resistance` | 42.5 to 57.5 ohm | `term50.sp` |
| vref_ladder | `vref_ladder_ratio`, `_tap_high`, `_tap_low` | 0.25 ±0.001 of vddq_rx, taps 3 ±0.2 mV | `vref_ladder.sp` |
| vmid_filter | `vmid_filter_ripple`, `_settling` | 0.5 mV, 500 ns | `vmid_filter.sp` |
| rx_input | `rx_input_on_resistance`, `_pad_capacitance`, `_routing` | 300 ohm, 40 fF, 0.2 mV | `rx_input.sp` |
| preamp | `preamp_gain`, `preamp_bandwidth`, `preamp_output_cm` | at least 5 and 1.4 GHz, 0.3 to 0.45 V | `preamp_ac.sp` |
| preamp | `preamp_span_code0`, `_code127`, `preamp_trim_direction` | +50 mV, -50 mV, positive step | `preamp_trim.sp` |
| preamp | `preamp_startup_ripple_before`, `_after` | 10 mV | `preamp_startup.sp` |
| preamp | `preamp_mismatch_cm_low`, `_cm_high`, `_offset` | 0.3 to 0.45 V, 40 mV | `preamp_mismatch.sp` |
| slicer | `slicer_resolve`, `slicer_wrong_decisions` | 5 mV at 0.35 V in 200 ps, no wrong decision | `slicer_resolve.sp` |
| slicer | `slicer_offset_sigma` | 6 mV | `slicer_offset.sp` |
| clk_rx | `clk_rx_duty` | 47 to 53% with sine and trapezoid pads | `clk_rx.sp` |
| div4 | `div4_check`, `div4_highest_clock` | deck's check passes, 1.4 GHz | `div4.sp` |
| deskew_line | `deskew_line_range_`, `_step_`, `_monotonic_` (rise and fall) | 500 ps, 25 ps, 0 ps | `deskew_steps.sp` |
| deser4 | `deser4_check`, `deser4_margin_even`, `_odd` | deck's check passes, no negative margin | `deser_chain.sp` |
| pads | `pad_return_loss_tx`, `_rx` | 10 dB | `rl.sp` |

## Results

All figures are from the schematic. A miss is marked, and the next section gives its cause.

| row | limit | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| `serialiser_budget` | ≤ 0 checks | 0 | 0 | 0 | 0 |
| `serialiser_duty_error` | ≥ -1 and ≤ 1 % | -0.0135 | 0.6954 | 0.4346 | 0.3933 |
| `sst_driver_impedance_high` | ≥ 40 and ≤ 60 ohm | 52.84 | 46.76 | 47.55 | 52.78 |
| `sst_driver_impedance_low` | ≥ 40 and ≤ 60 ohm | 52.33 | 49.11 | 46.59 | 53.08 |
| `sst_driver_rise` | ≤ 100 ps | 23.62 | 21.83 | 25.54 | 14.18 |
| `sst_driver_fall` | ≤ 100 ps | 27.99 | 32.1 | 36.35 | 19.82 |
| `sst_driver_delay_skew` | ≥ -10 and ≤ 10 ps | 4.335 | -9.259 | 3.531 | -8.72 |
| `sst_driver_input_charge` | ≤ 30 fF | 14.07 | 15.99 | 15.22 | 15.22 |
| `term50_resistance` | ≥ 42.5 and ≤ 57.5 ohm | 53.88 | 45.54 | 43.01 | 57.03 |
| `vref_ladder_ratio` | ≥ 0.249 and ≤ 0.251 V/V | 0.25 | 0.25 | 0.25 | 0.25 |
| `vref_ladder_tap_high` | ≥ 2.8 and ≤ 3.2 mV | 2.872 | 3.119 | 2.871 | 3.12 |
| `vref_ladder_tap_low` | ≥ 2.8 and ≤ 3.2 mV | 2.872 | 3.119 | 2.871 | 3.12 |
| `vmid_filter_ripple` | ≤ 0.5 mV | 0.0116 | 0.0186 | 0.0194 | 0.012 |
| `vmid_filter_settling` | ≤ 500 ns | 429.6 | 300.4 | 293.5 | 439.4 |
| `rx_input_on_resistance` | ≤ 300 ohm | 134.1 | 172 | 217.9 | 97.28 |
| `rx_input_pad_capacitance` | ≤ 40 fF | 28.39 | 25.9 | 29.39 | 25.15 |
| `rx_input_routing` | ≤ 0.2 mV | 7.136e-08 | 5.015e-05 | 2.528e-05 | 5.214e-08 |
| `preamp_gain` | ≥ 5 V/V | 7.436 | 4.394, **missed** | 4.861, **missed** | 6.376 |
| `preamp_bandwidth` | ≥ 1.4 GHz | 1.323, **missed** | 1.743 | 1.278, **missed** | 2.276 |
| `preamp_output_cm` | ≥ 0.3 and ≤ 0.45 V | 0.3673 | 0.3739 | 0.3705 | 0.4059 |
| `preamp_span_code0` | ≥ 50 mV | 53.62 | 64.03 | 60.04 | 68.07 |
| `preamp_span_code127` | ≤ -50 mV | -52.78 | -62.47 | -58.65 | -66.66 |
| `preamp_trim_direction` | ≥ 0 mV | 0.8378 | 0.9961 | 0.9346 | 1.061 |
| `preamp_startup_ripple_before` | ≤ 0.01 V | 0.00221 | 0.001054 | 0.000992 | 0.001903 |
| `preamp_startup_ripple_after` | ≤ 0.01 V | 0.002145 | 0.001024 | 0.0009498 | 0.001903 |
| `preamp_mismatch_cm_low` | ≥ 0.3 V | 0.3465 | 0.354 | 0.3499 | 0.3855 |
| `preamp_mismatch_cm_high` | ≤ 0.45 V | 0.3868 | 0.3937 | 0.3902 | 0.4255 |
| `preamp_mismatch_offset` | ≤ 40 mV | 6.203 | 6.448 | 5.91 | 5.697 |
| `slicer_resolve` | ≤ 200 ps | 337, **missed** | 179.8 | 233.6, **missed** | 148 |
| `slicer_wrong_decisions` | ≤ 0 decisions | 0 | 0 | 0 | 0 |
| `slicer_offset_sigma` | ≤ 6 mV | 4.284 | 5.314 | 4.752 | 4.584 |
| `clk_rx_duty` | ≥ 47 and ≤ 53 % | 49.69 | 50.2 | 50.74 | 49.84 |
| `div4_check` | ≤ 0 checks | 0 | 0 | 0 | 0 |
| `div4_highest_clock` | ≥ 1.4 GHz | 3 | 3 | 3 | 3 |
| `deskew_line_range_rise` | ≥ 500 ps | 2792 | 1094 | 1447 | 1707 |
| `deskew_line_step_rise` | ≤ 25 ps | 27.23, **missed** | 9.902 | 12.24 | 15.94 |
| `deskew_line_monotonic_rise` | ≥ 0 ps | 15.17 | 6.38 | 9.176 | 8.721 |
| `deskew_line_range_fall` | ≥ 500 ps | 2820 | 1094 | 1445 | 1712 |
| `deskew_line_step_fall` | ≤ 25 ps | 26.32, **missed** | 9.59 | 11.95 | 15.75 |
| `deskew_line_monotonic_fall` | ≥ 0 ps | 18.53 | 7.599 | 10.35 | 11.19 |
| `deser4_check` | ≤ 0 checks | 0 | 0 | 0 | 0 |
| `deser4_margin_even` | ≥ 0 ps | -5e+11, **missed** | 153.7 | 217.8 | 123.2 |
| `deser4_margin_odd` | ≥ 0 ps | -5e+11, **missed** | 259 | 154.9 | 345.2 |
| `pad_return_loss_tx` | ≥ 10 dB | 27.29 | 27.01 | 26.05 | 27.29 |
| `pad_return_loss_rx` | ≥ 10 dB | 23.73 | 23.03 | 20.54 | 21.6 |

These figures have no budget and are reported only. They come from the same runs.

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| pad_esd diode capacitance at 0.125 V | 80.0 fF | 67.5 fF | 87.7 fF | 61.2 fF |
| clk_rx delay on the rising pad edge, sine and trapezoid pads | 399, 357 ps | 172, 157 ps | 233, 209 ps | 155, 142 ps |
| preamp supply current at code 64 | 2.39 mA | 3.28 mA | 2.31 mA | 5.32 mA |
| return loss, transmitter held high and low | 27.29, 27.68 dB | 27.01, 29.45 dB | 27.74, 26.05 dB | 27.80, 27.29 dB |

Every worst return loss lies at 1 GHz, the top of the sweep.

## What missed and why

Each miss below names its cause. None has a small mend in the leaf that is clearly right and leaves the locked corners alone, so each figure stands as measured, and each cause has its own note in `doc/notes/`.

| block | row | corners missed | cause | note |
|---|---|---|---|---|
| preamp | `preamp_gain` | ff_hot_low 4.39, ss_low_rc 4.86 | At 125 °C the replica holds the pair's overdrive and its current falls, and the sinks' conductance keeps the output resistance down. The locked ss corner meets 5 only because its high resistors raise the loads to 2.7 kohm. | `preamp_gain_hot_low_resistors.md` |
| preamp | `preamp_bandwidth` | ss_cold 1.32 GHz, ss_low_rc 1.28 GHz | The same limit as the pending 1.15 GHz at ss. The sinks load the output, and more tail current brings more sink conductance. | `preamp_bandwidth_sink_conductance.md` |
| slicer | `slicer_resolve` | ss_cold 337 ps, ss_low_rc 234 ps | The latch pfets stack on the input pair and regenerate at low overdrive. At ss_low_rc the figure is the locked ss corner's miss again. At ss_cold the thresholds rise further. The decision still lands inside the 500 ps UI. | `slicer_strongarm_speed.md` |
| deskew_line | `deskew_line_step_rise`, `_fall` | ss_cold 27.2 ps, 26.3 ps | Loads on nodes driven by the weaker pfets cost 26 ps and the others 18 ps, while the mean step is 22 ps. | `deskew_line_cold_step.md` |
| deser4 | `deser4_margin_even`, `_odd` | ss_cold, not measured | The deck's search for the retime flop's sampling instant spans only 150 ps and finds no instant at ss_cold. The words all decode, and the setup windows it measures, 328 ps and more, are wider than the 84 to 143 ps that the retime flop needs at the other crossings. | `deser_chain_cold_sampling_window.md` |

Every other block holds its budget at all four crossings. The closest are the driver's delay skew, -9.3 ps against ±10 ps at ff_hot_low, and the termination, 43.0 ohm at ss_low_rc and 57.0 ohm at ff_high_rc against 42.5 to 57.5 ohm.

## The drawn front end at ss_cold

The figures above come from the schematic. The extracted preamp and slicers of `layout/frontend.py` were also run at ss_cold, through a scratch copy of `signoff/frontend.toml` with only that corner, at commit d3e297c.

| figure | extracted at ss_cold | schematic at ss_cold |
|---|---|---|
| preamp gain | 7.45 | 7.44 |
| preamp bandwidth | 0.85 GHz | 1.32 GHz |
| preamp output common mode | 0.367 V | 0.367 V |
| slicer, slowest of four 5 mV decisions at 0.35 V | 547 ps | 337 ps |
| slicer, wrong decisions | 0 | 0 |

The extracted slicer still decided every 5 mV input right, but its slowest decision comes 47 ps after the end of its 500 ps evaluation phase, so a small input at this corner has no time to spare. The whole lane at ss_cold with the front end extracted carried PRBS7 with 0 errors in 140 compared bits, with an eye of 163.2 mV and 0.96 UI at the receiver pad, at trim code 64 and deskew code 15. That run was `signoff sim` of the lane bench on a scratch copy of `signoff/review.toml` with the layout keys of both cells, at commit d3e297c. `signoff/review.toml` now names both layouts, so its lane simulates the extracted front end in CI.

## Runs

All figures come from the schematic, with the leaves of commit 7802325, through `signoff sim benches/crossed.toml BENCH --corner X`, one bench at a time and two at once, on 2026-12-20.

| figures | run (UTC) |
|---|---|
| `deser_chain`, `div4`, `serialiser` at ff_hot_low, ss_low_rc and ff_high_rc | 16:52 to 17:48 |
| `deskew_steps` at ff_hot_low, ss_low_rc and ff_high_rc | 17:00 to 17:53 |
| the other benches at all four corners, and `preamp_mismatch` | 17:48 to 17:54 |
| `deser_chain`, `div4`, `serialiser` and `deskew_steps` at ss_cold | 17:54 to 18:15 |
| `slicer_offset` at all four corners, `vmid_filter` at ss_cold and `rx_input` at ff_hot_low | 18:12 to 18:30 |

`vmid_filter` and `rx_input` ran a second time after their benches were given `as_printed`, because signoff took their small ripple and routing figures for a missing unit prefix. `signoff run benches/crossed.toml` would start all benches at once and was not used on the shared host, so there is no verdict line for this configuration yet.
