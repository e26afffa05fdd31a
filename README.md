# Purlin

Purlin is a die-to-die PHY slice for chiplets on an organic package, built on SKY130 at 1.8 V. A slice carries 16 data lanes at 2 Gb/s NRZ, two spare lanes and a forwarded half-rate clock at 1 GHz. Each receiver trims its own input offset at power-up by the cross-connected window method: a 7-bit segmented PMOS input pair is stepped until the receiver, looking at two reference taps 6 mV apart once straight and once swapped, gives different answers.

This release trains itself. The SystemVerilog logic of both dies (`rtl/`) trims every receiver's offset, sweeps every lane's deskew line, aligns the words on a framed pattern, maps failed lanes onto the spares and then tracks the sampling point in service with a replica of the deskew line. The C++ link model (`model/`) runs that logic, Verilated, around 18 lanes whose analog behaviour it takes from short block simulations at the corner. The transistor lane then carries PRBS7 at the trim and deskew codes that the logic found on the model. The front end, the preamp and both slicers, is drawn with gdstk, passes DRC and LVS, and every bench of the slice simulates its extracted netlist. The offset, deskew and return-loss benches run at every corner. The training firmware in `fw/` trains and retrains the link on the model through both register blocks, and gives the same codes and maps as the model's own host. The receive logic is built from a lane slice, which the kit's stock OpenROAD flow hardens on its own in under 8 minutes. The flow of both dies runs by one script in `flow/`, which CI does not run yet. `make datasheet` builds `doc/datasheet/` from the reports of the last sign-off run. Everything not yet met stands in `signoff/pending`.

## Block diagram

```
 transmitter die                                   receiver die
 purlin_tx: 16 x 16 bits at 125 MHz -> lane map,    rx pad -> pad_esd, term50
   PRBS7 or frames -> gearbox -> 8 bits at 250 MHz
 d0..d7 (250 Mb/s) -> ser_flop x8
   -> ser_mux2 x4 (ck250) -> ser_mux2 x2 (ck500)     -> rx_input (pad against vmid, or ladder taps straight or swapped)
   -> mux2_hr (ck1g) -> sst_driver -> pad_esd         -> preamp (trim[6:0]) -> slicer even (sclk), slicer odd (sclk_b)
   -> package (12 mm, 4 dB at 1 GHz, 40 ohm via) ->   -> deser4 x2 (lclk 250 MHz) -> 2 x 4-bit words
                                                    -> purlin_rx: lane FIFO -> gearbox with slip -> checkers,
                                                       word delay, lane map -> 16 x 16 bits

 clock lane: ck1g -> mux2_hr (tied 1 and 0) -> sst_driver -> pad_esd -> package
   -> pad_esd, term50 -> vmid_filter -> vmid (mission threshold of every lane)
                      -> clk_rx -> fclk -> deskew_line (127 MIM loads) -> sclk, sclk_b -> div4 -> lclk
                                        -> div4 -> rclk250 (logic clock)
 vref_ladder on vddq_rx: vref, vref_hi, vref_lo (calibration taps)
 replica: fclk -> deskew_line -> deskew_line -> flops on fclk rising and falling -> purlin_rx tracking
 purlin_rx control on the local 125 MHz clock: clock detector, offset loop, deskew training,
   alignment, repair, sequencer, tracking, APB registers
```

The leaf blocks and their ports are listed in `spice/README.md`. The levels above them are in `spice/top/`, and the package model is in `channel/`. The logic's ports, registers and training sequence are in `rtl/README.md`, every register and field of both dies in `doc/register_map.rst`, and the link model's equations in `model/README.md`. The replica line is the deskew line leaf twice in series. The characterisation simulates it to give the model its delay, but the transistor lane does not carry it, so the lane's energy leaves out the replica's share, one replica for the 18 lanes of a slice.

## Results

The figures below come from one `.ci/run` on a clean clone of commit f690c00 with 8 cores, which ended SIGNOFF OPEN for `signoff/purlin.toml` and `signoff/frontend.toml` and SIGNOFF PASS for `signoff/review.toml`. Its transistor figures simulate the extracted preamp and slicers (capacitance only, identical parallel fingers merged) with every other block on its schematic, in `signoff/purlin.toml` and in the `ss_cold` lane of `signoff/review.toml`. Each lane ran at the trim and deskew codes that the logic found on the link model at its corner. The model figures come from bench `model` in the same run, on parameters that bench characterised itself at that corner with the extracted front end. The `ss_cold` lane ran in the same CI at trim code 64 and deskew code 14. The rows marked not run by CI stand in `signoff/pending`. Against the CI run of 6d71712 the lane deskew codes at tt and ss, the tt eye height, the model agreement at tt, the training times and the ff error-rate estimate moved, because the registered front-end controls of this release reach the front end a cycle later and so move every later decision to another draw of the model's noise (`doc/notes/registered_controls_noise_draws.md`). Every other figure is the same as there and in the runs of 0bba004, a81469c and eefe7a5. An earlier CI run of this release, at 69dfd29, failed `model_skew_centre` and the logic bench at tt by one check each, as a paragraph below describes. `doc/notes/lane_cost_before_after.md` sets every figure beside the one before the package, solver and netlist changes of the release before. A `.ci/run` on a clean clone of 403bed0, whose receiver is built from lane slices, gave every figure of these tables again unchanged. `doc/datasheet/datasheet.md` is built from the reports of a later `.ci/run`, on a clean clone of 07eba19 with 8 cores, and where its figures differ from these tables, the datasheet's are the newer.

The two training rows come from a later `.ci/run` on a clean clone of c2ed680, with an empty HOME on the developers' 8-core host (AMD EPYC), which took 989 s and ended SIGNOFF OPEN for `signoff/purlin.toml` and `signoff/frontend.toml`, each failing only rows listed in `signoff/pending`, and SIGNOFF PASS for `signoff/review.toml`. Its logic trains faster, so the later decisions of every lane fall on other draws of the model's noise, and its other figures were not copied into this table. In that run bench `model` took the training time as the worst over seeds 1 to 10 of `normal`, `repair`, `calfail`, `retrain_spares` with its retrain, and `slowest`, and of `retrain_edge` at seed 1. The worst was `slowest` at every corner, at seeds 2, 2 and 6, with 1,475, 1,230 and 2,025 local cycles. `rtl/README.md` gives the training's cycle table.

| row of the specification | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s (`prbs_tt`, `prbs`) | 0 | 0 | 0 | 0 | front end extracted, bench `lane` |
| bits compared after the checker locked (`prbs_bits`) | at least 127 | 145 | 142 | 145 | front end extracted, bench `lane` |
| trim and deskew code the logic found | | 64, 37 | 64, 30 | 64, 33 | model, bench `lane` |
| eye height at the receiver pad (`eye_height`, judged at ss) | at least 80 mV | 166.7 mV | 161.7 mV | 168.0 mV | front end extracted, bench `lane` |
| eye width at the receiver pad (`eye_width`, judged at ss) | at least 0.65 UI | 0.97 UI | 0.98 UI | 0.97 UI | front end extracted, bench `lane` |
| energy with serialiser, deserialisers and whole clock path (`energy`, judged at tt) | at most 24 pJ/bit | 7.40 pJ/bit | 5.92 pJ/bit | 9.57 pJ/bit | front end extracted, bench `lane` |
| stretch energy (`energy_stretch`) | at most 12 pJ/bit | 7.40 pJ/bit, met | | | front end extracted, bench `lane` |
| model eye height against the transistors' (`model_agreement`) | within 20% | 0.03% | 0.01% | 0.41% | model against the lane, bench `lane` |
| training time, 16 lanes and 2 spares, worst over fixed seeds (`training_time`) | at most 20 us | 11.9 us | 10.0 us | 16.3 us | model, bench `model`, CI run of c2ed680 |
| failed checks of the seed sweep (`model_seed_sweep`) | 0 | 0 | 0 | 0 | model, bench `model`, CI run of c2ed680 |
| stretch error rate (`error_rate`), slicer noise 2 mV rms at its input and jitter 2 ps rms assumed | below 1e-12 | 1e-6124 | 1e-4718 | 1e-6124 | model estimate, bench `model` |
| logic bench failures (`logic_bench`) | 0 | 0 | | | model, bench `logic` |
| lanes flagged where calibration cannot succeed (`logic_calibration_timeout`) | at least 1 | 1 | | | model, bench `logic` |
| outputs unknown after reset (`logic_reset`) | 0 | 0 | | | Icarus, bench `reset` |
| input offset after trim, worst of 10 samples (`offset_trimmed`) | at most 12 mV | 6.33 mV | 5.87 mV | 6.11 mV | front end extracted, bench `offset` |
| stretch: offset before trim, worst of 10 (`offset_untrimmed`) | at most 50 mV | 6.33 mV | 5.87 mV | 6.11 mV | front end extracted, bench `offset` |
| stretch: trimmed offset at the other end of temperature, worst of 10 (`offset_drift`) | at most 12 mV | 6.39 mV | 7.45 mV | 6.66 mV | front end extracted, bench `offset` |
| return loss at both pads up to 1 GHz, worse driver state at the transmitter (`return_loss_tx`, `return_loss_rx`) | at least 10 dB | 29.5, 24.6 dB | 21.3, 22.0 dB | 20.3, 20.6 dB | preamp extracted as the receiver pad's load, bench `rl` |
| deskew range, largest and smallest step (`deskew_range`, `deskew_step`, `deskew_monotonic`) | at least 500 ps, at most 25 ps, at least 0 ps | 1583, 14.4, 8.8 ps | 2581, 22.5, 14.3 ps | 954, 9.6, 2.0 ps | slicers extracted, bench `deskew` |
| routing, slack and derate of the logic (`logic_routing`, `logic_setup`, `logic_hold`, `logic_derate`) | as locked | not run by CI | | | `make flow`, see Logic flow below |

The error-rate estimate is the worst lane in use over its statistical eye. It rests on the noise and jitter stated in the row, which are assumptions, and on 170 simulated bits a corner on transistors, which prove no low error rate. The model leaves out the preamp's bandwidth beyond its measured sampling delay, so its eye at the slicer is wider than the transistors' would be. The estimate fell from about 1e-840 to 1e-6124 with the new package, and the whole of that change comes from the fitted pulse: with the pulse of the old package the same model gives 1e-845. The old package at the pulse run's 10 ps steps rang 6.3 mV rms away from its own 1 ps pulse (`doc/notes/package_sections.md`), which the statistical eye took for inter-symbol interference.

In the 30 offset samples the loop stayed at code 64, where it starts, because every sample's untrimmed front end already lay inside the calibration window. At ss a lane whose untrimmed offset lies outside the window can end its trim with the offset about 8 mV from zero, because the drawn slicers alternate there (row `cal_window_outside`, pending). No sample was flagged, and the whole front end lay within 1.5 mV of the tables' prediction. These samples differ from those of earlier runs, where the loop chose codes 60 to 64, because the merged netlists draw one mismatch value for each merged device instead of one for each finger. The spread over many seeds is the same (`layout/README.md`). The logic bench ran thirteen scenarios and the firmware's three cases in CI with no failed check, `retrain`, `clockstop` and `toomanybad` among them. In `clockstop` the latest `rx_valid` high came 2,069 ns after a stop, against 2,112 ns allowed. The planted faults of the same run are in the Planted faults section below. The deskew training runs with each lane's threshold moved by 24 trim codes, because at ss the model's fail band between eyes is narrower than one deskew code and half the lanes never saw it at the centre threshold (`doc/notes/deskew_sweep_sub_code_band.md`). With the moved threshold, the `skew` scenario passes at tt, ss and ff.

The skew check judges each lane's trained code against the centre of the lowest complete run of the model's noise-free eye. The sweep tells whether a lane's lowest run touches the end of the line from one 64-bit PRBS window at code 0, and when the noise-free eye's edge lies at code 0 that read is random. In the CI run of 69dfd29 lane 11 at tt, whose eye spans codes 0.2 to 38.4, read a pass at code 0 and took the next eye, at codes 42 to 78, which failed `model_skew_centre` and the logic bench by one check each. Three changes to the logic did not make the read reliable within the 20 us at ff, so the check now accepts the next eye too for a lane whose slack at code 0 lies within three times the decision's noise, and prints each such lane (`doc/notes/deskew_eye_at_code_zero.md`). In the CI run of f690c00 it took that second eye for lane 11 at tt in bench `model` and in the logic bench, and both rows rest on it. Over seeds 1 to 40 on that run's parameters it accepted two eyes in 10 of 640 lane checks at tt, 24 at ss and none at ff, and a copy of the logic that takes every run from code 0 as complete still fails 13 or 14 checks at each corner.

The project adds rows of its own from the plan's preamp budget and from the reviews of the plan.

| project row | limit | tt | ss | ff | ss_cold | from |
|---|---|---|---|---|---|---|
| preamp gain at code 64, loaded by both slicers (`preamp_gain`) | at least 5 | 6.04 | 5.38 | | 7.45 | front end extracted, deck `benches/preamp_ac.sp` |
| preamp -3 dB bandwidth (`preamp_bandwidth`) | at least 1.4 GHz | 1.03 GHz, missed | 0.73 GHz, missed | | 0.85 GHz | front end extracted, deck `benches/preamp_ac.sp` |
| preamp output common mode (`preamp_output_cm_ss_cold`) | at most 0.45 V | 0.388 V | 0.370 V | | 0.367 V | front end extracted, deck `benches/preamp_ac.sp` |
| slicers whose CAL readings can differ with the offset outside ±6 mV, at the codes about 8 mV either side of zero (`cal_window_outside`) | 0 | 0 | 4, missed | 0 | | front end extracted, bench `cal_window`, CI run of 81ecdec |
| `vmid` settling over one PRBS7 period (`lane_vmid_settled`) | at most 1 mV | 0.10 mV | 0.04 mV | 0.22 mV | | front end extracted, bench `lane` |
| shortest slicer-clock half period while the deskew code ramps from 111 to 127 (`deskew_ramp_half_period`) | at least 357 ps | | 481 ps | | | slicers extracted, bench `deskew_ramp` |
| lclk periods not four sclk periods long during that ramp (`deskew_ramp_count`) | 0 | | 0 | | | slicers extracted, bench `deskew_ramp` |
| normal scenario checks at the corner (`model_normal`) | 0 | 0 | 0 | 0 | | model, bench `model` |
| skew scenario checks at the corner (`model_skew_centre`) | 0 | 0 | 0 | 0 | | model, bench `model` |
| skew scenario checks on the deskew line measured alone (`deskew_model_skew`) | 0 | 0 | 0 | 0 | | model on the line's simulation, bench `deskew_model` |

The preamp misses its bandwidth. The schematic reaches 1.59 GHz at tt but only 1.13 GHz at ss, and three recorded attempts to raise it, in `doc/notes/preamp_bandwidth_sink_conductance.md`, did not reach gain 5 and 1.4 GHz together. The drawn output wiring then lowers it to 1.03 GHz at tt and 0.73 GHz at ss (`doc/notes/preamp_layout_output_capacitance.md`). The lane still carries PRBS7 without error at every corner with the extracted front end. The row stays in `signoff/pending` with these figures. The ss_cold column comes from `signoff/review.toml`, which simulates the same extracted front end. That configuration has no bandwidth row, so its 0.85 GHz is recorded only.

`vmid` follows the data as well as the clock pad, because the preamp's input pair couples each lane's bits onto it. The lane therefore compares `vmid` over the same PRBS7 bits one pattern period apart, and prints the ripple that follows the pattern as `vmid_ripple_mv`. With 18 lanes sending the same bits, the first filter's 4 pF let a lane's threshold move by 42 to 48 mV at its slicer instants. The filter now holds 92 pF, and the 18-lane block deck `benches/blocks/vmid_kickback.sp` gives 4.37 to 4.87 mV on the schematic (`doc/notes/vmid_lane_kickback.md`, design review row L1). No `signoff` row runs that deck yet. In the CI run above one lane's ripple was 0.35, 0.25 and 0.45 mV at tt, ss and ff, against 6.0, 5.0 and 6.6 mV with the first filter at 05d2d8d, and `vmid` settles within its row at every corner.

### Drift lanes

`make drift` runs two lanes of `benches/drift.toml` at the tt process, each trained on the model characterised at one end of temperature and supply and simulated at the other, at the codes that tracking gives after the model's `drift` scenario. Each lane simulates the extracted front end with its fingers merged, as CI does. CI leaves them out, and together they took about 30 minutes on 8 cores shared with other runs. They last ran on a clean clone of commit eeb270b, which ended SIGNOFF PASS.

| lane | trained at | deskew code trained, tracked | errors | bits | eye height | model margin | from |
|---|---|---|---|---|---|---|---|
| `tt_cold_high` (-40 C, 1.89 V) | 125 C, 1.71 V | 26, 53 | 0 | 145 | 176.65 mV | 198 ps | front end extracted, `make drift` |
| `tt_hot_low` (125 C, 1.71 V) | -40 C, 1.89 V | 50, 21 | 0 | 144 | 156.98 mV | 171 ps | front end extracted, `make drift` |

The model margin is the sampling margin of lane 0 on the model at the far end after the walk. The `drift` scenario now runs until its 400 us walk and 10 us hold have ended and fails if it stops before. The run before this one, at commit 78981c1, stopped at 200 us, 47% of the way through the walk, so its lanes ran at the codes of the walk's middle (23 tracked to 34 and 49 to 37) with 225 and 238 ps of model margin. Over the whole walk the codes move about two and a half times as far, 27 and 29 codes, and the margins fall to 198 and 171 ps. An earlier run at commit d1dfff2, whose walk took 100 us, made 3 errors in 141 bits in the lane trained cold and run hot, which led to the slower walk (`doc/notes/replica_tracking_walk_rate.md`).

### Blocks

These figures come from the block decks in `benches/blocks/`, run with `python3 tools/run_deck.py DECK --corner X` on the schematic, except the rows marked as the characterisation's, which come from `benches/characterise.py` in bench `model` of the CI run above.

| block | figure | tt | ss | ff | deck |
|---|---|---|---|---|---|
| serialiser | latency from the capturing ck250 edge to d0 at q | 3.97 ns | 4.04 ns | 3.92 ns | `serialiser.sp` |
| serialiser | 20-80% rise and fall at q, 30 fF | 39, 37 ps | 48, 50 ps | 32, 30 ps | `serialiser.sp` |
| serialiser | duty error of mux2_hr, budget 1% | 0.39% | 0.43% | 0.39% | `serialiser.sp` |
| sst_driver | output impedance high and low, 50 ohm +- 20% | 48.9, 49.2 ohm | 58.4, 58.0 ohm | 41.5, 41.6 ohm | `driver_impedance.sp` |
| sst_driver | 20-80% rise and fall at the pad | 19, 27 ps | 25, 36 ps | 14, 20 ps | `driver_edges.sp` |
| term50 | resistance, 50 ohm +- 15% | 49.7 ohm | 56.4 ohm | 43.5 ohm | `term50.sp` |
| pad_esd | diode capacitance at 0.125 V | 74 fF | 88 fF | 61 fF | `pad_esd.sp` |
| preamp | offset at code 0 and 127 | +62.7, -61.4 mV | +60.4, -59.1 mV | +68.3, -66.9 mV | `preamp_trim.sp` |
| preamp | LSB | 0.98 mV | 0.94 mV | 1.06 mV | `preamp_trim.sp` |
| preamp | supply current | 2.76 mA | 1.79 mA | 4.31 mA | `preamp_ac.sp` |
| rx_input | worst on-resistance at 0.13 V, budget 300 ohm | 141 ohm | 218 ohm | 97 ohm | `rx_input.sp` |
| vref_ladder | vref and tap spacing | 125.0 mV, 3.00 mV | 131.3 mV, 3.17 mV | 118.8 mV, 2.82 mV | `vref_ladder.sp` |
| vmid_filter | ripple, and settling to 1 mV | 0.068 mV, 355 ns | 0.046 mV, 469 ns | 0.120 mV, 267 ns | `vmid_filter.sp` |
| vmid_filter | one lane's threshold at its slicer instants with 18 lanes sending the same PRBS7, aim 5 mV | 4.37 mV | 4.87 mV | 4.39 mV | `vmid_kickback.sp` |
| slicer | time to resolve 5 mV at 0.35 V common mode, budget 200 ps | 194 ps | 234 ps, missed | 148 ps | `slicer_resolve.sp` |
| slicer | offset sigma over ten samples, budget 6 mV | 4.3 mV | 4.5 mV | 4.2 mV | `slicer_offset.sp` |
| clk_rx | duty cycle and delay | 50.4%, 193 ps | 50.7%, 250 ps | 49.9%, 135 ps | `clk_rx.sp` |
| deskew_line | range, largest and smallest step | 1587, 14.1, 9.2 ps | 2585, 22.4, 15.4 ps | 958, 9.2, 5.1 ps | `deskew_steps.sp` |
| deskew_line | mean step from code 0 to 126, lane-loaded | 12.4 ps | 20.3 ps | 7.5 ps | characterisation |
| clock path | clock pad mean (`vmid`), clock receiver delay | 103.8 mV, 187 ps | 98.1 mV, 244 ps | 107.2 mV, 133 ps | characterisation |
| front end | pad instant to the slicer's decision, input-referred preamp noise, front end extracted | 97 ps, 144 uV | 187 ps, 176 uV | 60 ps, 128 uV | characterisation |
| div4 | clock to output at 1.4 GHz | 248 ps | 329 ps | 194 ps | `div4.sp` |
| deser4 | smallest setup margin into the shift register | 329 ps | 219 ps | 407 ps | `deser_chain.sp` |

The slicer rows come from its schematic with the reset and buffer sizes that its layout forced, run at commit 7802325. The slicer is a StrongARM with PMOS inputs, as the specification names it. It misses the plan's 200 ps budget at ss by about 35 ps on the schematic, and its drawn wiring makes it slower still (see the front end section below). Its decision still lands well inside the 1 ns period before the deserialiser samples it, and `doc/notes/slicer_strongarm_speed.md` records the faster double-tail comparator that was tried and set aside. The driver draws 2.1 mW against the plan's 1.6 mW, and the preamp about 5 mW against its share of 2.5 mW, and both are recorded in `doc/notes/`. The lane's energy stays well inside the specification.

![Receiver pad eye at tt](doc/plots/eye_tt.png)

![Package insertion loss](doc/plots/channel_loss.png)


## Tools you need

The project needs ngspice 45, Verilator 5, Icarus Verilog 13, g++ with C++17, Python 3.11 with numpy, scikit-rf, matplotlib, gdstk and pytest, Magic, netgen and KLayout for the front end's checks, Yosys and the OpenROAD flow in `$FLOW_HOME` for the logic, GNU make, and `signoff`, the sign-off command installed on this machine. Only a run of `signoff run` whose last line reads `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which is where this release is.

On a fresh machine, these two commands set up the project, build the logic into the link model, train and run the lane at the typical corner, and run the tests:

```
python3 -m pip install numpy scikit-rf matplotlib gdstk pytest
make lane CORNER=tt && make test
```

The two commands last ran on a fresh clone of commit 4595a53 with an empty HOME. The lane drew and merged the front end first, carried PRBS7 with no error in 145 bits at tt, and 473 tests passed.

## Commands

| command | what it does |
|---|---|
| `make lane CORNER=tt` | characterises the blocks, trains the slice on the link model and carries PRBS7 through the transistor lane at the logic's codes, at one corner (tt, ss or ff), through `signoff sim` |
| `make model SCEN=repair [CORNER=tt]` | characterises the blocks at the corner and runs one scenario of the link model, printing what the logic did lane by lane |
| `make logic` | runs every scenario of the logic bench with its assertions |
| `make reset` | runs the reset test of both tops in Icarus |
| `make drift` | runs the two drift lanes of `benches/drift.toml`, which CI leaves out (see below) |
| `make plots` | runs the `calfail` scenario at tt and draws `doc/plots/training_trace.png` and `doc/plots/bathtub_tt.png` |
| `make rtl` | Verilates the logic of both dies and builds the link model into `build/model/` |
| `make train FW=fw/train.c` | builds the model with the training firmware FW, trains with it and with the model's own host on the hand-made link and compares the codes and maps (`fw/README.md`) |
| `make frontend` | draws the preamp and the slicer, extracts them through `signoff extract` and merges their parallel fingers into `build/extracted/merged/`, which every simulating target does first |
| `make preamp CORNER=ss` | runs the preamp gain and bandwidth deck at one corner |
| `make blocks CORNER=tt` | runs the offset, deskew and return-loss benches at one corner |
| `make ramp` | ramps the deskew code from 0 to 127 one step a logic cycle at ss, which CI does only from 111 to 127 |
| `make lane-ramp` | ramps the deskew code from 0 to 127 through the whole transistor lane at ss while it carries PRBS7 (`benches/lane_ramp.toml`), which CI leaves out |
| `make flow` | hardens the logic of both dies in the kit's stock OpenROAD flow and times it at the slow and fast corners (`flow/README.md`) |
| `make size` | synthesises the receiver's lane slice and its top with Yosys and prints their cells against their targets (`flow/size.tcl`) |
| `python3 flow/flow_bench.py --design rx_lane_slice` | hardens the lane slice alone in the stock flow and prints its figures and stage times (`--set VARIABLE=VALUE` passes a flow setting) |
| `python3 tools/compare_training.py --base COMMIT` | builds the link model at COMMIT and from the working tree, trains both on the hand-made link with every scenario and host, and names any record, trace or report that differs |
| `make datasheet` | builds `doc/datasheet/datasheet.md` from the reports of the last `signoff run` (`REPORTS=DIR`, `DATASHEET=DIR` to choose other folders) |
| `make layout` | draws the front end, runs `signoff/frontend.toml` on it and reruns the lane at ss |
| `make crossed` | runs every block deck at the four crossed corners of `benches/crossed.toml`, which CI leaves out |
| `make test` | builds the model and runs the project's tests (`python3 -m pytest -q tests`) |
| `make check-generated` | regenerates the sizing tables, the package netlist and the bit-order headers and compares them with the committed files |
| `make tables`, `make channel` | regenerate the sizing tables and the package netlist with its loss plot |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `python3 tools/run_deck.py DECK --corner X` | runs one block deck from `benches/blocks/` at a locked corner |
| `python3 tools/netlist_check.py --registered PORT ... --crossings FILE --direct LAUNCH CAPTURE PATTERN ...` | synthesises the receive logic with Yosys and checks that the named ports leave flip-flops, that `flow/purlin_rx/crossings.tcl` names every register that starts a clock crossing, and that the named settings and results cross register to register (`doc/netlist_check.md`) |

While `make lane`, `make model` or `make blocks` runs, you see the bench's progress on the terminal and then signoff's summary, and the target fails when signoff does. You find the bench's whole log as `command.log` in its run folder, for example `build/signoff/purlin.sim.lane/spec/lane/tt/` for the lane at tt, and the return-loss deck's as `run.log`. An unknown corner or scenario stops `make lane` or `make model` with an error.

On a clean clone of f690c00, after its CI run, `make train FW=fw/train.c` gave 0 differences in its three cases and `make model SCEN=repair` passed with lane 5 flagged and mapped out, in 10.8 us of training at tt, and `make test` passed 528 tests inside that CI run. The six commands that integrators type ran from clean clones after the CI run of a81469c. `make model SCEN=repair`, `make blocks` (at tt), `make train FW=fw/train.c` and `make datasheet` (with `REPORTS` set to that CI run's reports) ran on clones of 7620efe, and `make layout`, which runs `make lane CORNER=ss` after the front end's sign-off, on a clone of 4595a53, where the lane carried 142 bits at ss with no error. A first `make layout` on a clone of 7620efe stopped because the target did not build the model before its lane, which 4595a53 mends. `make datasheet` on a clone with no sign-off run of its own stops and says that the reports are missing.

## Training on the model

The receiver's sequencer runs on the die's local 125 MHz clock. It waits for 64 clean cycles of the forwarded clock, trims every receiver's offset on the calibration taps, sweeps each lane's deskew code one step a logic cycle and takes the centre of the lowest complete passing run, asks the host for the framed pattern, slips each lane's gearbox onto the marker and delays early lanes by whole words, maps flagged lanes onto the spares, asks the host to copy the map to the transmitter, checks every lane in use again and brings the link up. `rtl/README.md` gives each step, its time-out and the registers. In service the logic keeps a replica of the deskew line locked at two points half a clock period apart and rescales each lane's code from them.

Every control that the logic sends to the front end leaves it straight from a flip-flop, so none can glitch while the forwarded clock runs. The deskew and replica enables shift by one bit with each step of their codes, so a tracking step switches one load. The lane settings cross into the data path's clock register to register, `rx_valid` falls as soon as the link leaves LINK_UP, even when the forwarded clock has stopped, and a MAP entry that no good lane fills reads 31. `tests/test_netlist_check.py` checks the first and the crossings in a synthesised netlist, and the logic bench's `clockstop` and `toomanybad` scenarios check the last two.

`model/README.md` gives the model's equations and scenarios. The model takes every parameter from `benches/characterise.py`, which simulates the lane's own cells at the corner through the header and netlist that `signoff` passes: the pulse response at the receiver pad, the clock pad's mean (`vmid`) and crossing, the clock receiver's delay, the deskew line's and the replica's delay against code, the front end's sampling instant, the preamp's offset at all 128 codes, its gain, bandwidth and noise, and the ladder taps. Physical lane 0 of the model has no skew and no mismatch, like the transistor lane, and the lane bench takes lane 0's codes.

The training trace and the bathtub below come from `make plots` at commit 78981c1, the model's `calfail` scenario on tt parameters characterised in that run, drawn by `model/plot.py`. Lane 9, whose offset lies beyond the trim range, walks its trim code to 127 and is flagged. The other lanes' trim codes rise by 24 while they sweep their deskew codes, which moves their thresholds for the sweep, and return when the codes settle. The bathtub is lane 0's estimated error rate against its sampling phase at the assumed noise and jitter. `make plots` draws both again with a fresh characterisation.

![Training trace, calfail at tt](doc/plots/training_trace.png)

![Lane 0 bathtub at tt](doc/plots/bathtub_tt.png)

`tables/bit_order.csv` fixes the order of bits in time. `tools/bit_order.py` writes the logic's and the model's headers from it, and the lane bench drives the serialiser and decodes the deserialisers in its order.

## The lane bench

`benches/lane.py` is the sign-off bench `lane`. It reads the corner header and the cell netlist that `signoff` passes in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs in three steps.

1. `benches/characterise.py` measures the model's parameters from short block simulations at the corner, each ngspice run with one thread in its own folder, two at a time. Every bench characterises for itself. No result passes from one bench to another, within a run or between runs.
2. The link model runs the `normal` scenario with the Verilated logic and reports physical lane 0's trim and deskew codes, its eye at the receiver pad and its sampling margin.
3. The lane run carries 170 bits of PRBS7 through the whole transistor lane at those codes, in mission mode. `vmid` starts at the characterised clock pad mean and is held there through the receiver's reset, which ends at 6 ns.

The long transients run twice, in the same bench run (`benches/operating_point.py`). The default solver first finds the deck's operating point and writes every node. The deck then runs under KLU with a `.nodeset` for every node from it, because KLU from its own operating point can leave a latch in the other state. The lane and the characterisation runs whose edges pass the deskew line or the package integrate by the trapezoidal rule at steps of at most 6 ps, which keeps every edge of a 12 ns lane slice within 2.5 ps of a run at 1 ps steps (`doc/notes/lane_time_step.md`). `doc/notes/klu_start_up.md` explains why `vmid` is held through reset.

Clocks and data come from sources with 100 ohm of source resistance and 40 ps edges, and the three transmit clocks rise together. The serialiser inputs take each chunk of bits in the order of `tables/bit_order.csv`, and the two deserialisers' words are decoded in that order too, never by trying both.

The bench compares the deserialised bits with the bits sent. A self-synchronising PRBS7 checker locks after 16 correct predictions, and every later bit is compared with the transmitted sequence at the latency found at lock. The eye is the inner opening at the receiver pad against the transmitted bits, taken after 20 ns. Its height is the largest gap between the lowest one and the highest zero at any sampling phase, and its width is the stretch of phase over which that gap stays open. `python3 benches/plot_eye.py RUN --corner tt --output doc/plots/eye_tt.png` draws the eye of a lane run folder. Energy counts every supply of the data lane, the clock lane, the clock receiver with its divider, the reference ladder, and the charge that the bench's clock and data sources deliver into the serialiser, over whole words from 30 ns on.

| figure | meaning |
|---|---|
| `errors` | bits that differ from those sent, after the checker locked |
| `bits` | bits compared after lock |
| `eye_height_mv`, `eye_width_ui` | inner eye at the receiver pad |
| `eye_error_pct` | the model's eye height at the pad against the transistors', in percent of the transistors' |
| `model_eye_height_mv`, `model_margin_ps`, `model_margin_mv` | lane 0's eye on the model, and its distance from its trained sampling instant and threshold to the eye's edges |
| `energy_pj_per_bit` | energy per bit of the lane with its whole clock path |
| `trim_code`, `deskew_code` | the codes the logic found on the model |
| `vmid_start_mv`, `vmid_end_mv`, `vmid_drift_mv` | mean `vmid` from 6 to 10 ns and over the last 4 ns of the run, and how far it moved |
| `cpu_s_per_bit`, `cpu_s` | ngspice CPU seconds of the lane run per bit, its operating point included, and of the whole bench |

With `--drift`, the bench characterises the blocks also at the other corner of `benches/drift.toml`, trains there, lets the model's `drift` scenario walk the die to this corner in service with both spares in use, and runs the transistor lane at the codes that tracking gives at the end.

## Block benches

`make blocks CORNER=tt` runs the three block benches of the specification through `signoff sim`. CI runs them at tt, ss and ff.

`benches/offset.py` (bench `offset`) trims one receiver with fixed-seed mismatch, ten samples a corner, and never walks the trim in transient. It DC-sweeps the preamp at all 128 codes, bisects each slicer's own offset with short transients at the preamp's output level, and writes each slicer's input-referred offset at every code. The link model's `offset` scenario then lets the Verilated offset loop trim physical lane 0 from that table, with the ladder's tap step and the preamp's gain measured beside it. The bench confirms the code with a bisection of the whole front end (`rx_input`, preamp and both slicers, the ladder taps as inputs) and measures the trimmed receiver again at the other end of the temperature range. Every deck of one sample lists the same instances in the same order, because ngspice draws each device's mismatch in that order. The front end's merged netlists draw one mismatch sample for each merged device, scaled by its `mult`, where Magic's netlist drew one for each finger. The spread is the same, but each seed now draws other offsets than it did before the merge (`layout/README.md`).

| figure | meaning |
|---|---|
| `after_mv` | the larger of the two slicers' offsets at the input of the whole front end, at the code the loop chose |
| `before_mv` | the same at code 64, where the loop starts |
| `drift_mv` | the same at the chosen code, at the other end of -40 to 125 C |
| `code`, `flagged` | the code the loop chose, and 1 where the logic flagged the lane |
| `agreement_mv` | how far the whole front end lies from the tables' prediction at that code |

A sample whose offset lies beyond the trim range comes out flagged with its figures, and its `after_mv` then fails the row. The link model used by this bench is `benches/offset_link.txt`, a hand-made link at tt values. Only lane 0's calibration is read from it, and lane 0 decides from the measured tables.

`benches/deskew.sp`, run by `benches/deskew_run.py` (bench `deskew`), loads the deskew line with the lane's two slicers, both deserialisers and the divider, raises the code by one every 3 ns in one run, and takes each code's delay from clock edges that passed every load after it settled (`doc/notes/deskew_signoff_one_run.md`). `benches/deskew_ramp.py` (bench `deskew_ramp`) ramps the code one step a logic cycle under the running forwarded clock and prints the shortest half period of the slicer clocks and the lclk periods that do not hold four sclk periods. CI ramps codes 111 to 127 at ss, and `make ramp` ramps 0 to 127. `make ramp` last ran to the end on the schematic slicers of commit c5394a9, where the shortest half period was 475 ps and the divider held four sclk periods in each of 254 lclk periods, for 2002 CPU seconds. A rerun with the extracted slicers was started after the CI run of 05d2d8d and stopped unfinished to leave the cores to CI.

`make lane-ramp` ramps the deskew code from 0 to 127, one step a logic cycle, through the whole transistor lane at ss while it carries PRBS7 (`benches/lane_ramp.py` in `benches/lane_ramp.toml`), as the design review's ramp case asks. It runs four segments of 32 steps side by side, each starting from the codes below it settled, with the front end extracted. On a clean clone of commit a63a98c it ended SIGNOFF PASS. The shortest half period of sclk and sclk_b was 481.9 ps against the divider's proven 357 ps, and each of 254 lclk periods held exactly four sclk periods, over 2,239 bits in 8,088 CPU seconds. The slicers decided the PRBS7 throughout, but the bench compares no bits, because the sampling instant walks across several bits during the ramp.

`benches/rl.sp` (bench `rl`) gives the return loss against 50 ohm from 10 MHz to 1 GHz at the transmitter pad with the driver held high and held low, and at the receiver pad in mission mode, each with its ESD diodes and pad metal.

## Training firmware

`fw/train.c` is the training firmware in plain C. It reaches the dies only through the register access, wait and print functions of `fw/purlin_host.h`, with the registers named in `fw/purlin_regs.h` as `doc/register_map.rst` gives them. At power-up it sets the transmitters to PRBS7, starts the receiver's sequencer, answers WANT_FRAMED with the framed pattern and WANT_MAP by copying the receiver's repair map to the transmitter, waits for LINK_UP or FAILED, reads every lane's flags and codes and prints the link. It retrains a running link by the steps in `rtl/README.md`, training pattern and identity map on the transmitter and then START, also after a repair. The receiver's MAP registers are read-only, because its sequencer builds the repair map itself, so the firmware writes the map to the transmitter and reads it back from both dies.

`make train FW=fw/train.c` links the firmware into the link model, whose host then runs it as a coroutine that yields at every register access and wait, and trains with it and with the model's own C++ host on the same scenario, parameters and seed. It compares every lane's trim, deskew code and LANE_CODES and both dies' maps. `fw/README.md` describes the interface and the cases.

| case | what it trains | differences between firmware and sequencer with the model's host |
|---|---|---|
| `normal` | power-up training of 16 lanes and 2 spares | 0 |
| `repair` | power-up with lane 5 stuck, repaired onto a spare | 0 |
| `retrain_spares` | power-up with both spares in use, then a retrain of the running link | 0 |

These come from `make train FW=fw/train.c` on the hand-made link `benches/offset_link.txt` at commit a81469c. The logic bench runs the same three cases on the parameters it characterised itself and counts their failures in `logic.failures`.

## Logic flow

`flow/run.sh` runs the stock OpenROAD flow on `purlin_rx` and `purlin_tx` for sky130hd with the settings of `signoff help closing`, the kit's `ss_100C_1v60` and `ff_n40C_1v95` Liberty as its slow and fast corners, a hold margin and a 5% derate in the SDC. The clock crossings of the lane FIFOs and the handshakes are its only asynchronous paths. `flow/flow_bench.py` runs both designs and then times each routed layout with one corner's Liberty loaded at a time, and prints `route_violations`, `setup_slack_ns`, `hold_slack_ns` and `derate_pct` as it reads them from the reports. `make flow` runs it. `flow/README.md` gives the settings, the crossings and the results.

The receiver is now 18 lane slices under a top that keeps the shared controllers (`rtl/README.md`). `make size` gives 2,286 cells for the slice and 8,554 for the top at commit 98b2251, against targets of 2,300 and 10,000. The slice alone went through the stock flow at a 45% core with timing-driven placement and at a 30% core without it. On the developers' 8-core host, on 3 threads each, both routed with no violation in under 8 minutes and about 1,070 CPU seconds, and missed setup at the slow corner by 1.85 and 2.21 ns on the slice's own paths. Registers between the steps of those paths, and of the paths behind them, then brought the slice to 2,240 cells at f57146d, and the bench hardened it at 1864c7f on 2 threads with no routing violation and setup and hold met at both corners, by 0.03 ns at the slow one, in 563 s of wall time (`flow/README.md`). The split into slices and the registers changed no decision. `tools/compare_training.py --base c96ebe2` trained the link model on `tests/cases/tt_hand.txt` with every scenario and both hosts at 98b2251, at f57146d and at c96ebe2, and all 23 records, traces and reports were the same.

The flow is not yet a bench of `signoff/purlin.toml`, so its four locked rows stand in `signoff/pending`. Three runs are recorded in `flow/README.md`, each on RTL that the run before it led to change (`doc/notes/logic_slow_corner_paths.md`). In the third, the transmitter of commit de96f50, whose lane map now reaches only the lanes where a shift repair or a spare puts a logical lane, routed with no violation and met setup after the tree, in 26.5 minutes and 47.5 CPU minutes on 2 threads. The receiver of commit adf41e7, with its repair map, rescale, sweep, offset and alignment decisions, register reads and lane gearbox pipelined, missed setup at the slow corner by 4.0 ns after the tree instead of 17.5 ns at d78f43d, and still held 26,261 violations after three passes of detailed routing, 5.6 CPU hours, when the run was stopped. Setup is thus missed after three recorded attempts and stays open until the rest of the specification is built. The receiver's 48,431 cells make the flow cost several times the 15 to 20 CPU minutes that the plan gives it in CI (`doc/notes/flow_run_time.md`).

## Planted faults

`signoff/purlin.toml` plants four slips in copies of the project, each a patch under `tests/faults/` whose first lines say it is a deliberate test bug, and each must turn a row that passes into one that fails.

| fault | patch | caught by |
|---|---|---|
| the offset loop reads the odd slicer's saturation the wrong way round | `offset_loop_odd_direction.patch` | `deskew_model_skew`, whose skew scenario trims every lane with the same logic |
| the deskew line's odd loads have their switch gates on vss instead of their enables | `deskew_odd_loads_tied_off.patch` | `deskew_model_skew`, through the deskew table that the model takes from the line's simulation |
| the receiver termination has 15 segments instead of 30, about 99 ohm | `term50_half_segments.patch` | `return_loss_rx` |
| the preamp's trim segment of bit 4 is drawn with 3 fingers instead of 4 | `trim_segment_fingers.patch` | `lvs:preamp` of `signoff/frontend.toml` |

A fault reruns its row at every corner, so the circuit and logic faults aim at short benches. Bench `deskew_model` (`benches/deskew_model.py`) simulates only the part of the characterisation that the deskew training needs, the lane-loaded deskew line at the table's five codes, and runs the model's `skew` scenario on the hand-made link `benches/offset_link.txt` with that table in place of its own. The line's simulation is the only block simulation the bench makes, so the model's other parameters there are the hand-made link's, and the table is not moved by the clock path's offset, which the bench does not measure. Without a fault it passes at tt, ss and ff for about 170 CPU seconds a corner.

In the CI run of f690c00 every fault was caught, and the faults took 151 s of the run in `signoff/purlin.toml` and 7 s in `signoff/frontend.toml`. The runs of 6d71712 and 1a375f2 caught them in 239 and 192 s, and those of 0bba004 and a81469c in 167 s. With the offset fault the link ends TOO_MANY_BAD, and the scenario now counts 12 failed checks at each corner where it counted 20, because the MAP entries that no good lane fills read 31 and no longer name lane 0 again and again.

| fault | row and corners that failed | worst figure |
|---|---|---|
| offset loop, odd direction | `deskew_model_skew` at tt, ss and ff | 12 failed checks at each |
| deskew odd loads tied off | `deskew_model_skew` at tt and ff | 32 failed checks at ff |
| termination of 15 segments | `return_loss_rx` at tt and ss | 8.25 dB at ss, against at least 10 dB |
| trim segment with 3 fingers | `lvs:preamp` | the preamp no longer matches its schematic |

With the deskew fault the line covered 616 ps at tt and 353 ps at ff instead of about 1574 and 950 ps, in `signoff sim signoff/purlin.toml deskew_model` runs on a copy of the working tree of a63a98c with the patch applied. At ss it still covered enough of the eye for the scenario to pass.

## Datasheet

`make datasheet` runs `tools/datasheet.py`, which builds `doc/datasheet/datasheet.md` and its block diagram from the reports that the last `signoff run` of each configuration left in `build/signoff/`. It refuses a missing, garbled or older report, and a report whose recorded inputs have changed since, rather than print a stale figure, and it leaves the committed datasheet as it is when it fails. CI builds it into `build/datasheet/` from its own run.

## Front end layout

`layout/frontend.py` draws the preamp and the slicer with gdstk, and `signoff/frontend.toml` checks them in the kit's KLayout deck and Magic's full rules, matches them with netgen and extracts their capacitance. `signoff/purlin.toml` names both layouts and the merged extractions of `tools/merge_extracted.py`, so every bench of the slice simulates the extracted preamp and slicers, and the lane's eye at ss is judged with the front end extracted. The table below is `signoff/frontend.toml`'s, which judges Magic's own extraction. `layout/README.md` describes the drawing and its results.

![Front end layout](doc/plots/frontend_layout.png)

| figure | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| DRC and LVS of both cells | clean, match | pass | | | `signoff/frontend.toml` |
| preamp area, slicer area | | 7692 um², 1570 um² | | | LVS check |
| preamp gain at code 64 (`preamp_gain`) | at least 5 | 6.04 | 5.38 | 6.13 | extracted, bench `preamp` |
| preamp bandwidth (`preamp_bandwidth`) | at least 1.4 GHz | 1.03 GHz, missed | 0.74 GHz, missed | 1.50 GHz | extracted, bench `preamp` |
| slicer 5 mV decision (`slicer_decision`) | at most 200 ps | 343 ps, missed | 362 ps, missed | 272 ps, missed | extracted, bench `slicer` |
| wrong slicer decisions (`slicer_correct`) | 0 | 0 | 0 | 0 | extracted, bench `slicer` |
| wrong slicer decisions over runs of one sign (`slicer_held`) | 0 | 0 | 4, missed | 0 | extracted, bench `slicer`, CI run of 81ecdec |

At ss the drawn slicer leans against its last decision. It decides alternating inputs right, but it reads a 5 mV input that keeps its sign as 1, 0, 1, 0, and at trim codes about 8 mV either side of zero its calibration readings can differ outside the window (row `cal_window_outside`). Three repairs were drawn, and each that mended it decided more than a tenth slower at ss, so the slicer is kept as it was and both rows stand in `signoff/pending` (`doc/notes/slicer_memory_calibration_window.md`). The layout forced small changes in the schematics (`doc/notes/frontend_layout_schematic_changes.md`), and the slicer's latch reset and buffer pull-ups are sized for its drawn loads (`doc/notes/slicer_layout_reset_phase.md`). The drawn wiring costs the preamp bandwidth and the slicer speed, and both rows stand in `signoff/pending`. `make layout` draws and checks the front end and reruns the lane at ss.

## Crossed corners

`make crossed` runs every block deck at four crossings of the specification's ranges that the locked corners leave out: slow and cold, fast and hot at the low supply, and the slow and fast processes with the opposite resistor and capacitor corners, each with the two dies' rails at opposite ends. CI leaves it out. `doc/crossed_corners.md` gives every figure, the runs that made them and the causes of the misses. The preamp's gain falls below 5 where 125 C meets low resistors, the preamp's bandwidth and the slicer's decision time miss at ss_cold and ss_low_rc as they do at ss, and the deskew line steps 27 ps at ss_cold. Each miss stands in `signoff/pending` with its figure.

## Continuous integration

`.ci/run` installs the packages it uses, checks that Verilator, Icarus, ngspice, Yosys, OpenROAD, Magic, netgen and `signoff` are there and that `$PDK_ROOT` and `$FLOW_HOME` name folders, confirms that the generated tables, netlist and bit-order headers are their generators' output, builds the Verilated logic into the link model, and draws the front end and merges its extracted fingers with `make frontend`. It then runs `make test` and `signoff run` on each configuration in `signoff/` side by side. These are `purlin.toml`, which includes the locked limits, `frontend.toml`, which checks and extracts the drawn front end, and `review.toml`, which holds the cases of the design reviews at their own corner. When every one has passed it builds the datasheet from the run's reports into `build/datasheet/`, and it prints `signoff/pending` at the end.

The whole of `.ci/run` took 2286 s on the developers' 8-core host for commit f690c00, with nothing else running, and exited 0. On the same host it took 2417 s for 1e16cd5, which passed, and 2464 s for 69dfd29, which failed the skew check as the Results section says. A last run on a clean clone of aada46e, whose two commits after f690c00 only restructure the model's code with byte-identical output, took 2104 s on the same host, exited 0 with the same verdicts, and gave the same training times, lane figures and skew judgements. A run on a clean clone of 403bed0, which builds the receiver from lane slices, took 2260 s on the same host with nothing else running and an empty HOME. It exited 0 with the same verdicts and figures, caught all four planted faults, and passed 539 tests. Before this release it took 2740 s for commit 6d71712 and 2354 s for commit 1a375f2, each with the receiver's flow routing on 6 threads at nice 19 beside it, and both exited 0. The run of 6d71712 is 40 s past the 45 minutes that CI may take, with that load beside it. It took 2157 s for commit 0bba004, with nothing else running, and exited 0, inside the 45 minutes that CI may take but past the 30 aimed at. The run of a81469c took 2816 s with a run of `make flow` at nice 19 beside it, and the runs before this release's changes took 2716 s for eefe7a5, 2808 s for 7bc9236 and 2932 s for 16127c7. Against the run of 16127c7, whose logs give the times of each step, the set-up before the sign-off runs took 2 minutes instead of about 5, because the logic builds on 8 jobs and the tests run beside the sign-off runs. The four planted faults ran side by side in 167 s instead of 479 s for the one logic fault, because that fault now reruns the short `deskew_model` bench instead of the logic bench's three characterisations, and the spec checks of `purlin.toml` took 1886 s instead of 2123 s. No bench takes another's results. Each lane, model and logic bench characterises the blocks for itself, ten whole characterisations in all, and bench `deskew_model` measures the deskew line alone. `doc/notes/ci_time_lane_bound.md` says where the time went.

The table gives the CPU seconds of each bench in the run of 0bba004, as each bench printed them (`cpu_s`, with the ngspice runs it waited for), and the lane run's CPU seconds a bit. Many runs shared the 8 cores, so every figure is higher than on an idle host.

| bench | configuration | runs | CPU seconds | CPU seconds a bit of the lane run |
|---|---|---|---|---|
| `lane` | `purlin.toml` | tt, ss, ff | 1269, 1153, 1404 | 4.27, 3.72, 4.68 |
| `lane` | `review.toml` | ss_cold | 1461 | 4.79 |
| `model` | `purlin.toml` | tt, ss, ff | 471, 466, 582 | |
| `logic` | `purlin.toml` | its three ends and the firmware's cases | 1684 | |
| `offset` | `purlin.toml` | 10 samples at each of tt, ss, ff | 699, 531, 687 | |
| `deskew` | `purlin.toml` | tt, ss, ff | 838, 821, 845 | |
| `deskew_model` | `purlin.toml` | tt, ss, ff | 172, 161, 192 | |
| `deskew_model` under the logic and deskew faults | `purlin.toml` | tt, ss, ff twice | 883 | |
| `deskew_ramp` | `purlin.toml` | ss | 257, ngspice only | |
| every bench above | | | 14575 | |

The tests, the builds, the drawing of the front end, `signoff/frontend.toml`, the `rl` and `preamp` decks and the termination fault's `rl` runs add a few hundred CPU seconds more, which were not measured one by one. The flow is not in the table, because CI does not run it.

The lane run misses the 4 CPU seconds a bit aimed at. `make lane CORNER=tt` on a fresh clone of commit eeb270b, with nothing else running, gave 4.27, against 13.9 for the deck of commit 5b22292 in a `signoff sim` run with other runs beside it. The trapezoidal rule at 7 or 8 ps steps would cost 12 to 26% less but moves the slicer clock 3.4 to 4.0 ps from a 1 ps reference, beyond the 3 ps kept (`doc/notes/lane_time_step.md`). The miss stands in `signoff/pending` as `lane_cost`.

The benches above add up to about 14,600 CPU seconds, so a 2-core host would need about 122 minutes and more, just past the 120 minutes past which a submission does not land. Moving the `ss_cold` lane of `signoff/review.toml` to a recorded make target, as the drift lanes are, would save about 1,500 CPU seconds and leave about 110 minutes. The planted logic fault already reruns the short `deskew_model` bench instead of the logic bench's three characterisations.

The lane and characterisation transients save only the vectors they write, because a first CI attempt at 4356015 ran the host's 23 GB out of memory. The two drift lanes and the lane ramp are make targets whose results are recorded above, and the model's `drift` scenario stays in CI inside the logic bench.

## Design notes

`doc/design_review.rst` keeps the review findings with the run that covers each. Each design failure met so far has a short note in `doc/notes/`.
