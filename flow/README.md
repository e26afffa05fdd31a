# Purlin logic hardening

This folder takes the two logic tops, `purlin_rx` and `purlin_tx`, and the receiver's lane slice `rx_lane_slice` from the RTL in `rtl/` to a routed sky130hd layout with the stock OpenROAD flow in `$FLOW_HOME`, and times each finished layout at the slow and the fast corner. The bench `flow/flow_bench.py` runs the two tops by default, or the designs you name, and prints the figures that sign-off judges. `flow/size.tcl` measures the slice and the receiver's top in Yosys against their targets.

## What it runs

`flow/run.sh DESIGN [SETTING=VALUE ...] [TARGET ...]` runs the stock flow's Makefile on one design, by default up to `finish`. It runs make from the design's work folder `build/flow/DESIGN/`, so every result, log and report of the flow lands there and nothing is written into `$FLOW_HOME` or the source tree.

| file | what it holds |
|---|---|
| `run.sh` | the driver that calls the stock flow for one design |
| `common.mk` | settings that both designs share |
| `purlin_rx/config.mk`, `purlin_tx/config.mk`, `purlin_rx/rx_lane_slice/config.mk` | each design's floorplan and placement density |
| `purlin_rx/floorplan.tcl`, `macros.tcl`, `pins.tcl`, `tapcell.tcl` | where the receiver's 18 slices stand, its pins and its rows |
| `purlin_rx/rx_lane_slice/pins.tcl`, `pdn.tcl` | the slice's pins and its power grid |
| `purlin_rx/purlin_rx.sdc`, `purlin_tx/purlin_tx.sdc`, `purlin_rx/rx_lane_slice/rx_lane_slice.sdc` | clocks, derates, port budgets and crossings |
| `post_cts.tcl` | the timing repair after the clock tree |
| `sta_corner.tcl` | the timing session of one corner on the final layout |
| `crossings.tcl`, `purlin_rx/crossings.tcl`, `purlin_rx/rx_lane_slice/crossings.tcl` | the crossing check, and the receiver's and the slice's lists of crossings |
| `flow_bench.py` | the bench |
| `size.tcl` | the Yosys script that gives the slice's and the receiver top's cells against their targets |

Yosys reads the RTL with its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`). The RTL carries no settings for the flow, but the flow's timing led to the changes of commit d78f43d.

## Settings

| setting | value | why |
|---|---|---|
| `CORNERS` | `slow fast` | the flow repairs setup and hold at both corners |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` and the blocks' slow views | the kit's slow corner |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` and the blocks' fast views | the kit's fast corner |
| `HOLD_SLACK_MARGIN` | 0.05 ns | hold repair leaves a small margin for the sign-off timer |
| `SKIP_CTS_REPAIR_TIMING` | 1 | `post_cts.tcl` repairs instead, after reading the SDC again |
| `ABC_CLOCK_PERIOD_IN_PS` | 4000 | the fastest clock, given in ps |
| `NUM_CORES` | 2 for the slice and the receiver, 1 for the transmitter, or `FLOW_THREADS_SLICE`, `FLOW_THREADS_RX` and `FLOW_THREADS_TX` | the bench runs the receiver and the transmitter side by side |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | a fixed die at 0.30 on the receiver, a fixed die at 0.55 on the slice, 25 % and 0.35 on the transmitter | sparse enough to route, see the sections below |
| `GPL_TIMING_DRIVEN` | 1 on the receiver and the slice, 0 on the transmitter | the receiver's wires to 18 slices set its paths, and the flat receiver's 16 % of area no longer applies |
| `GPL_ROUTABILITY_DRIVEN` | 0 on the receiver, 1 on the transmitter | it never converged on the receiver, and the transmitter's crossbar overflows global routing without it |
| `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1 | a one-site gap between cells more than halves the time of pin access |
| `TNS_END_PERCENT` | 20 | repair works on the worst fifth of the failing endpoints |
| repair after the tree | at most 300 iterations (`post_cts.tcl`) | the paths that miss are in the RTL, and an unbounded repair churned for 15 minutes |
| `SKIP_INCREMENTAL_REPAIR` | 1 | the repair after global routing is skipped for the same reason |
| `SKIP_REPORT_METRICS` | 1 | the bench times the final layout itself, so the stage reports are left out |

Both SDC files set a 5 % on-chip-variation derate (`set_timing_derate -early 0.95 -late 1.05`), 0.2 ns setup and 0.05 ns hold uncertainty, a `sky130_fd_sc_hd__buf_4` driver on every input and 10 fF on every output. The flow sets no derate of its own.

`post_cts.tcl` follows the recipe of `signoff help closing`. Once the tree is built it sets `::clock_tree_built`, sources the SDC again from `PURLIN_SDC` (ORFS has cleared `SDC_FILE` by then), repairs timing and legalises the placement. The port budgets then count from the registers' mean clock arrival through `/opt/signoff/sdc.tcl`.

### Clocks

| design | clock | period | runs |
|---|---|---|---|
| `purlin_tx` | `clk125` | 8 ns | registers, pattern select, gearbox input |
| `purlin_tx` | `clk250` | 4 ns | gearbox output, synchronous with `clk125` |
| `purlin_rx` | `clk125` | 8 ns | control, registers, outputs to the front end |
| `purlin_rx` | `rclk250` | 4 ns | FIFO read sides, lanes, `rx_data` |
| `purlin_rx` | `lclk0` to `lclk17` | 4 ns each | each lane's FIFO write side |

All paths between the two transmitter clocks are timed as synchronous. In the receiver, `clk125` and `rclk250` are asynchronous, and each `lclk` has a phase that deskew training sets, so every path between two receiver clocks gets a one-period bound on its data path (`set_max_delay 4.0 -ignore_clock_latency`) and no hold check.

The receiver's SDC bounds whole clock pairs, and `purlin_rx/crossings.tcl` lists the registers that may launch a path across each pair. The bench runs the check on the final layout at each corner and fails when a register that the list does not name launches a crossing path, or when two clocks that the list does not pair have a path between them.

| launch | capture | registers that may launch |
|---|---|---|
| `clk125` | `rclk250` | handshake request toggle and held command, data path reset, the registered LINK_UP `link_up_local` (into `u_link_sync` and the clear of `rx_valid`), slip, word delay, expected lane and each logical lane's map shift (each into its rclk250 copy) |
| `rclk250` | `clk125` | handshake acknowledge toggle, clock detector divider bit, lane results |
| `lclkN` | `rclk250` | lane N's FIFO entries and write pointer |
| `rclk250` | `lclkN` | lane N's FIFO write-side reset |

`tests/test_netlist_check.py` checks the same list without the flow. It synthesises the receiver with Yosys through `tools/netlist_check.py`, fails on any register that starts a crossing and that the list does not name, and on any pattern that names no such register, and it requires the slip, word delay, expected lane and map shift to reach their `rclk250` copies with no gate between.

### Port budgets

| design | ports | clock | max | min | what the budget is |
|---|---|---|---|---|---|
| both | APB inputs | `clk125` | 2.0 ns | 0.1 ns | the die's host logic, a quarter period |
| both | `prdata`, `pready`, `pslverr` | `clk125` | 2.0 ns | 0.0 ns | the die's host logic, a quarter period |
| `purlin_tx` | `tx_data` | `clk125` | 2.0 ns | 0.1 ns | the die's core logic, a quarter period |
| `purlin_tx` | `ser_d` | `clk250` | 1.0 ns | -0.05 ns | wires and the serialiser flop's setup and hold |
| `purlin_rx` | `deser_even`, `deser_odd` of lane N | `lclkN` | 1.0 ns | 0.1 ns | the deserialiser's output register, a quarter period |
| `purlin_rx` | `trim`, `deskew_en`, `deskew_code`, `lane_rst`, `cal`, `swap`, `refsel`, `replica_code`, `replica_en` | `clk125` | 2.0 ns | 0.0 ns | the front end's controls, a quarter period |
| `purlin_rx` | `rx_data`, `rx_valid` | `rclk250` | 1.0 ns | 0.0 ns | the die's core logic, a quarter period |
| both | `rst_n`, and `replica_rise`, `replica_fall` on the receiver | none | 4.0 ns | no hold check | asynchronous inputs into synchronisers |

## How to run

You run the bench from the project's root.

    python3 flow/flow_bench.py

It removes and rebuilds `build/flow/purlin_rx/` and `build/flow/purlin_tx/`, runs the two dies side by side, hardens the lane slice before the receiver that places it, times each layout at both corners, prints its progress and ends with the figures below. `--design rx_lane_slice` hardens the slice alone, in the receiver's work folder. With `--reuse` it skips the flow and times the layouts already in the work folders. A missing or unreadable report, a failed tool or an unlisted crossing ends it with a message and exit code 1.

| figure | what it is |
|---|---|
| `route_violations` | detailed-routing violations left in the slice and both dies, from `5_2_route.log` |
| `setup_slack_ns`, `hold_slack_ns` | the worst over the slice, both dies and both corners |
| `derate_pct` | the smaller of the early and late derates that the timing sessions wrote back with `write_sdc` |
| `cells_slice`, `cells_rx`, `cells_tx` | final instances without fill, tap and antenna cells, from `6_report.log` |
| `area_rx_um2`, `area_tx_um2` | the final design area that `report_design_area` gives |
| `cpu_s`, `wall_s` | CPU seconds of every child process and the bench's wall time |

Each timing session is one `openroad` run of `sta_corner.tcl` with only that corner's Liberty loaded, and on the receiver the slice's view of that corner. It reads `6_final.odb`, the flow's extracted `6_final.spef` and the design's SDC with its derate, and writes its reports to `build/flow/WORK/sta/DESIGN/CORNER/`. It lists every instance without a Liberty cell in `liberty.rpt`, and the bench fails on any, since its paths would go untimed.

To run one design or one stage by hand, call the driver, for example `flow/run.sh purlin_tx floorplan`.

## Lane slice

The receiver is 18 lane slices under a top (`rtl/README.md`). The slice is the block that the flow hardens once, so that the receiver's flow places it 18 times instead of routing 18 copies of its logic flat.

### Size

`make size` runs `yosys -q -c flow/size.tcl`. The script synthesises `rx_lane_slice` alone, then `purlin_rx` with its 18 slices left as black boxes, each with `read_slang`, `synth -flatten`, `dfflibmap` and `abc` on the kit's `tt_025C_1v80` Liberty, and prints the cells, flip-flops and area of each against its target. `tests/test_size.py` runs it and fails when either block passes its target. On the RTL of f57146d on the developers' 8-core host it printed the lines below, in about 25 s. At 98b2251, before the slice's slow-corner paths gained their registers, it printed 2,286 cells (551 flip-flops) for the slice and 8,554 for the top. ABC moves the slice's count by about 20 cells from one small change of the RTL to the next.

    size: rx_lane_slice 2240 cells (609 flip-flops), 25776 um^2, target 2300, within
    size: purlin_rx top without its slices 8774 cells (1552 flip-flops), 78593 um^2, target 10000, within
    size: purlin_rx whole 49094 cells, 542560 um^2

The whole receiver is larger than the 46,998 cells of 93047b9 (measured module by module), because each slice now holds its 127 registered deskew enables, which that commit decoded from the code at the outputs, and because 18 copies of a slice cannot share logic across lanes. Within the slice the deskew lane holds about 1,040 cells, of which 127 flip-flops and 127 gates are its thermometer. The gearbox holds about 180, the offset lane 150, the frame check 150, the marker search 140 and the FIFO 120. The gearbox shrank by 60 cells when it came to slip by whole nibbles and then by bits, which pays for most of the 58 flip-flops that the slow-corner paths gained. The slice has no reset on data registers that nothing reads before the training writes them, such as the deskew runs, the offset loop's held decision and the frame check's position, and it steps each code with one comparison and each enable with one gate.

### Settings and budgets

`purlin_rx/rx_lane_slice/config.mk` takes the settings of `common.mk` with a die of 160 by 400 um, a placement density of 0.55 and timing-driven placement. Its folder lies inside the receiver's, where the stock flow's `BLOCKS` rule looks for it, and its results carry the name `purlin_rx_rx_lane_slice`. `pins.tcl` puts the front end's ports on the top edge and every other port on the bottom edge, a pin on every track. `pdn.tcl` ends the slice's grid in met4 straps, and the slice routes on met1 to met4, so that the receiver's met5 straps cross it. The abstract step writes a typical view beside the slow and fast ones, since the stock rule names the block's Liberty `rx_lane_slice_typ.lib` and the receiver's synthesis reads it to black-box the slice. Before 5aa43c0 the slice had a core of 45% of its own choosing, and the runs of 98b2251 below used it.

`purlin_rx/rx_lane_slice/rx_lane_slice.sdc` has the receiver's clocks, uncertainty, 5% derate, drivers, loads and crossing bounds, with `lclk` for the slice's one lane. Its port budgets follow where each port comes from or goes to in the top.

| ports | clock | max | what the budget is |
|---|---|---|---|
| settings and codes from the top's registers (`expect_lane`, `lane_hold`, `sweep_bias`, `fine_run`, `fine_limit`, `track_target`, `below_step`, `align_mask`, `chosen`, `rst_n`) | `clk125` | 1.5 ns in | a register and at most one select |
| steps that the controllers decode from their state and the acknowledge | `clk125` | 2.0 ns in | a few gates after a register |
| steps that also take a reduction over the slices (`centre_capture`, `align_choose`), and the slices' terms of those reductions | `clk125` | 4.0 ns in, 4.0 ns out | half the period on each side of a path that leaves one slice, crosses the top and ends in another |
| results, flags and codes for the registers and the sequencer | `clk125` | 4.0 ns out | each leaves a flop |
| `trim`, `deskew_en`, `deskew_code`, `lane_rst` | `clk125` | 2.5 ns out | the receiver's 2.0 ns and 0.5 ns of wiring to its ports |
| measurement strobes from `rx_measure` and the handshake | `rclk250` | 1.0 ns in | a flop or one gate after one |
| `word` to `rx_data` | `rclk250` | 1.5 ns out | the top's select before its register |
| `deser_even`, `deser_odd` | `lclk` | 1.0 ns in | as in the receiver |

`purlin_rx/rx_lane_slice/crossings.tcl` lists the slip and word delay into their `rclk250` copies, the nine lane results into their `clk125` copies, and the FIFO's entries, write pointer and write-side reset.

### Runs

The bench hardened the slice twice at each of two settings, each pair side by side on 3 threads each on the developers' 8-core host (AMD EPYC) with nothing else heavy running. Each run started from a clean clone of its commit, since the flow reads `rtl/` and reruns every stage when a source is newer than its results. The first pair, at 1c65eb0, had every `clk125` input at a 4.0 ns budget, and its fast-corner misses were feed-through paths from an input to an output of the slice that the budgets above then gave their real share. The second pair, at 98b2251, is the one to read. Cells and area are the final layout's, without fill and tap cells.

| figure | 45%, density 0.55, timing-driven, 98b2251 | 30%, density 0.40, not timing-driven, 98b2251 | 45%, 1c65eb0 | 30%, 1c65eb0 |
|---|---|---|---|---|
| core area | 58,908 um^2 | 88,375 um^2 | | |
| cells, area | 3,080, 34,049 um^2 | 2,927, 33,552 um^2 | 3,087, 33,959 um^2 | 2,905, 33,416 um^2 |
| detailed-routing violations, by pass | 905, 440, 328, 24, 0 | 1,097, 310, 290, 10, 0 | 0 at the end | 0 at the end |
| worst setup slack, slow and fast | -1.85 ns, +1.51 ns | -2.21 ns, +1.47 ns | -1.86 ns, -0.74 ns | -2.30 ns, -0.72 ns |
| worst hold slack, slow and fast | +0.43 ns, +0.14 ns | +0.46 ns, +0.13 ns | +0.41 ns, +0.11 ns | +0.45 ns, +0.13 ns |
| unlisted crossings | 0 of 60 starts | 0 of 60 starts | 0 | 0 |
| CPU, wall | 1,070 s, 472 s | 1,068 s, 467 s | 1,095 s, 504 s | 1,513 s, 643 s |

Wall and CPU time by stage, at 98b2251, as the bench read them from the stage logs:

| stage | 45%, timing-driven | 30% |
|---|---|---|
| synthesis | 11 s, 11 s CPU | 12 s, 12 s CPU |
| floorplan | 10 s, 12 s CPU | 10 s, 12 s CPU |
| placement | 25 s, 39 s CPU | 17 s, 25 s CPU |
| clock tree and repair | 15 s, 24 s CPU | 17 s, 31 s CPU |
| global routing | 90 s, 255 s CPU | 101 s, 291 s CPU |
| detailed routing | 271 s, 673 s CPU | 255 s, 636 s CPU |
| finishing | 16 s, 17 s CPU | 17 s, 18 s CPU |

Both settings route with no violation in four passes and under 8 minutes. At 98b2251 they took the same time within 1%, and at 1c65eb0 the 30% core took 28% longer, so neither is reliably faster. The 45% core with timing-driven placement is two thirds of the area and misses setup by 0.36 ns less, so it stays the slice's setting, and 18 slices of it cover about 1.06 mm^2 of core. Global routing costs more than its share, about 90 s for 3,000 cells, and 78 s of it go to pin access, which the stock flow runs before the global route and which took 226 CPU s on 3 threads.

Two more runs hardened the slice while its slow-corner paths were shortened, each on 2 threads on the same host beside other flow runs, and each from a clean clone of its commit. The first, at 0e24fec with the 250 um square, ran `flow/run.sh purlin_rx/rx_lane_slice finish` and `sta_corner.tcl` at each corner by hand, since the bench of that commit still looked for the slice in `flow/rx_lane_slice/`. The second is the bench's run of 1864c7f, which holds the RTL of f57146d and the slice's 160 by 400 um floorplan of 5aa43c0. Its reports are in `build/flow/purlin_rx/sta/rx_lane_slice/`.

| figure | 0e24fec, 250 um square, by hand | 1864c7f, 160 by 400 um, bench |
|---|---|---|
| cells, area | 3,045, 34,382 um^2 | 2,788, 32,492 um^2 |
| detailed-routing violations | 0 at the end | 0 at the end |
| worst setup slack, slow and fast | -0.63 ns, +1.59 ns | +0.03 ns, +1.60 ns |
| worst hold slack, slow and fast | +0.44 ns, +0.12 ns | +0.12 ns, +0.04 ns |
| unlisted crossings | 0 of 60 starts | 0 of 60 starts |
| CPU, wall | 1,208 s, 716 s | 960 s, 563 s |
| global routing, detailed routing | 125 s, 460 s wall | 111 s, 314 s wall |

### Slow-corner timing

The hardened slice meets setup and hold at both corners from f57146d on. At 98b2251 it missed setup at the slow corner by 1.85 ns on three of its own paths. Registers between their steps removed those misses in 0e24fec, and the next paths behind them, which had missed by up to 0.63 ns, were shortened in f57146d. No training decision and no cycle of any training moved: `tools/compare_training.py --base c96ebe2` found all 23 runs alike at both commits.

| path at 98b2251 | slack then | change |
|---|---|---|
| deskew `bottom_last`, `complete_first`, `complete_last` to `first_pass` and `target` | -1.85 ns | the sum of the three codes is held in `lower_first`, which the sweep's last record reaches two cycles before the choice |
| FIFO read word to `even_ones`, `odd_ones` | -1.78 ns | each chunk's counts are held a cycle before they are added, and the CAL decision takes the last chunk's counts into its sums |
| `slip_held` to the gearbox's `word` | -1.32 ns | the slipped word is held in a flop without an enable, and `word` takes the selected word one cycle later, still before the next `word_phase` cycle |

| path at 0e24fec | slack then | change |
|---|---|---|
| deskew `code` to `deskew_arriving` | -0.63 ns | each lane holds its arrival in a flop, and `rx_deskew_train` reduces the held terms without a register of its own, so the cycles are the same |
| deskew `target`, `run_first` to `next_held`, `stop_held` | -0.61 ns | the open run's length is held, starting at 0 when a record opens a run |
| deskew `run_first` to `first_pass`, `last_pass`, `longest_first`, `longest_last` | -0.52 ns | whether the open run is the longest is held |
| marker search hits to `lowest_held` | -0.43 ns | the first hit is found after the hits' register, and a second hit is looked for only ten or more bits above a hit at 0 to 5 |
| frame check `state` to `error` | -0.29 ns | the expected word and a word that differs are each held a cycle, and the gearbox flags a marker word as it registers it |
| `below_move` to deskew `target` | -0.29 ns | `below_move` no longer takes the reduction over the slices, and the late moves of the target sit nearest its flop |
| chunk to `prbs_error`, `even_major`, step to the frame check | -0.17 ns to -0.01 ns | the PRBS check of each chunk and the measurement mode are held a cycle |

With `centre_capture` now after the reduction of the arrivals, the slice's SDC gives it the 4.0 ns of the reduced steps, and `below_move` the 2.0 ns of a plain step.

The margins are thin. At f57146d the slowest paths at the slow corner met setup by 0.03 ns: the slip select into `words`, the frame check's step into `lane` and `marker_phase`, and the longest-run comparison into `longer_held`. The repair after the tree brings paths to zero slack and no further, so a change of the RTL or the floorplan can leave one of them a few tens of picoseconds short, as the partial runs to the clock tree did while these changes were made.

The faster training added to the slice the deskew lane's outcomes of a reading worked out in advance, the eye it keeps for a retrain and the CAL measurement's straight majorities. Its first version missed setup at the slow corner by 0.20 ns from `run_first` to the next code held for a pass (`doc/notes/slice_deskew_next_code.md`). The runs below each hardened the slice alone with `FLOW_THREADS_SLICE=3 python3 flow/flow_bench.py --design rx_lane_slice` on a clean clone of its commit, on the developers' 8-core host (AMD EPYC) beside model runs and the test suite.

| commit | cells | setup slow, fast | hold slow, fast | CPU s, wall s |
|---|---|---|---|---|
| a41fbfe | 2,990 | -0.20, +1.58 ns | +0.34, +0.14 ns | 618, 286 |
| d09a030 | 3,036 | +0.02, +1.55 ns | +0.30, +0.12 ns | 757, 342 |
| 2f2b764 | 3,041 | -0.12, +1.54 ns | +0.29, +0.12 ns | 874, 393 |
| 83a2007 | 2,892 | +0.06, +1.56 ns | +0.29, +0.12 ns | 657, 304 |

Every run routed with no violation. The miss at 2f2b764 lay on the frame check, from the gearbox's word to `differed`, which the change did not touch. At 83a2007 detailed routing took 485 CPU s of the 657.

## Receiver through BLOCKS

`purlin_rx/config.mk` names the slice in `BLOCKS`, so the stock flow hardens it from `purlin_rx/rx_lane_slice/config.mk` in the receiver's work folder and places its abstract 18 times. `common.mk` adds the slice's slow and fast views, which the stock rule gathers in `ADDITIONAL_SLOW_LIBS` and `ADDITIONAL_FAST_LIBS` but reads at no corner, to `SLOW_LIB_FILES` and `FAST_LIB_FILES`. Every stage of the receiver and every timing session of the bench thus times the slices through their models, and the bench fails on any instance without Liberty.

| file | what it sets |
|---|---|
| `floorplan.tcl` | slices 20 um in from the die's edges and 15 um apart |
| `macros.tcl` | lanes 0 to 8 along the bottom, mirrored, and lanes 9 to 17 along the top, each with its front end ports toward the die's edge |
| `pins.tcl` | each lane's front end ports on the die's edge beside its slice, the host's ports on the left and the data and replica ports on the right, both beside the band |
| `tapcell.tcl` | rows only in the band between the two rows of slices |

The die is 1.60 by 1.34 mm, with a band of 500 um for the top's logic. The ports are unbuffered, since a front end port joins its slice's pin across a channel with no rows. The slice gives its deskew code on its logic edge, because the registers read it back. `doc/notes/receiver_top_flow_cost.md` gives the three floorplans that led here.

### Runs

The receiver of attempt 3 ran in a clean clone of 5aa43c0 with the settings of 49fd291, so its slice is the RTL of 98b2251, without the registers of f57146d. It ran on the developers' 8-core host (AMD EPYC), the slice on 2 threads and the top on 3, beside the transmitter's runs. `python3 flow/flow_bench.py --reuse --design purlin_rx` then timed both layouts.

| figure | slice | receiver's top |
|---|---|---|
| routing violations | 0 | 0 |
| setup slack, slow and fast | -1.78 ns, +1.49 ns | -4.42 ns, -0.66 ns |
| hold slack, slow and fast | +0.40 ns, +0.14 ns | +0.21 ns, +0.06 ns |
| cells, area | 3,099, 34,217 um^2 | 11,449 and 18 slices, 1,272,255 um^2 |
| crossing starts, unlisted | 60, 0 | 101, 0 |
| instances without Liberty | 0 | 0 of 106,591 |
| derate read back | 5% | 5% |

| stage of the top | wall | CPU |
|---|---|---|
| synthesis | 44 s | 45 s |
| floorplan | 24 s | 26 s |
| placement | 1 min 55 s | 177 s |
| clock tree and repair | 1 min 6 s | 109 s |
| global routing | 3 min 8 s | 487 s |
| detailed routing | 73 min 25 s | 11,646 s |
| finishing | 59 s | 63 s |

Detailed routing sets the cost. Its first route began at 17,560 violations and took 13 passes, and five rounds of antenna repair each ran the whole route again over 1,956 mm of wire. The top alone took 4,896 s of wall time, so the flow of both dies cannot run within CI's 60 minutes on 8 cores, and the bench is not yet a bench of `signoff/purlin.toml`. On a 2-core host the receiver's top alone would take at least 1.7 hours, its 12,550 CPU s with both cores busy throughout, which no measured run has shown.

## Transmitter

`purlin_tx/config.mk` hardens the transmitter on a 25% core at a placement density of 0.35, with routability-driven placement. Four settings were measured on one host to choose it.

    FLOW_THREADS_TX=2 python3 flow/flow_bench.py --design purlin_tx --set CORE_UTILIZATION=45 --set PLACE_DENSITY=0.55 --set GPL_TIMING_DRIVEN=1 Each run started from a clean clone of its commit and ran on 2 threads (`FLOW_THREADS_TX=2`) on the developers' 8-core host (AMD EPYC, under KVM), two runs side by side. Receiver flows and Verilator builds shared the host at a load average of 3.5 to 8, so the CPU times compare better than the wall times.

| run | commit | core | density | placement | port buffers | pins |
|---|---|---|---|---|---|---|
| A | 058a059 | 25% | 0.35 | routability-driven | stock | stock |
| B | 058a059 | 45% | 0.55 | timing- and routability-driven | stock | stock |
| C | 2490bb8 | 25% | 0.35 | routability-driven | `sky130_fd_sc_hd__buf_4` | by lane |
| D | e9d76bb | 25% | 0.35 | routability-driven | `sky130_fd_sc_hd__buf_4` | stock |

Runs A and B set the core with `--set`. The commits between 058a059 and the branch point 5aa43c0 change nothing that the transmitter's flow reads. They add block views that the transmitter does not have, and `common.mk` now finds the SDC beside the configuration, where it already was.

### Results

Slack is the bench's own, from one timing session a corner on the final layout with its SPEF. Cells and area are the final layout's without fill, tap and antenna cells.

| figure | A | B | C | D |
|---|---|---|---|---|
| routing violations at the end | 0 | 0 | 0 | 0 |
| worst setup slack, slow, ns | -0.120 | +0.070 | -0.610 | -0.270 |
| worst hold slack, slow, ns | +0.220 | +0.290 | +0.300 | +0.250 |
| worst setup slack, fast, ns | +2.310 | +2.270 | +2.350 | +2.370 |
| worst hold slack, fast, ns | +0.070 | +0.110 | +0.110 | +0.090 |
| cells | 5,804 | 5,688 | 5,785 | 5,792 |
| area, um^2 | 64,071 | 62,024 | 62,892 | 63,157 |
| antenna diodes | 41 | 30 | 284 | 39 |
| rounds of antenna repair after detailed routing | 2 | 2 | 4 | 2 |
| CPU, min | 41.5 | 82.5 | 57.1 | 42.0 |
| wall, min | 22.8 | 44.6 | 31.0 | 22.9 |

Each stage took the wall and CPU seconds below on its 2 threads. Detailed routing includes the fill cells. The two timing sessions take the rest of the total, under a minute.

| stage | A | B | C | D |
|---|---|---|---|---|
| synthesis | 17, 17 | 17, 18 | 18, 19 | 20, 20 |
| floorplan | 11, 12 | 12, 12 | 13, 13 | 12, 13 |
| placement | 29, 42 | 45, 66 | 34, 51 | 33, 49 |
| clock tree and repair | 13, 18 | 14, 17 | 14, 19 | 15, 19 |
| global routing | 104, 199 | 123, 236 | 125, 240 | 115, 220 |
| detailed routing | 1109, 2110 | 2393, 4523 | 1574, 2998 | 1101, 2116 |
| finishing | 39, 39 | 28, 30 | 32, 34 | 30, 32 |

### Detailed routing

The router's passes left these violations. After each complete route the flow checks antennas, inserts diodes and runs the whole detailed route again, pin access included.

| route | A | B | C | D |
|---|---|---|---|---|
| first | 4161, 2183, 1855, 91, 0 | 4741, 2848, 2581, 381, 76, 54, 54, 0 | 3950, 2275, 2017, 203, 6, 0 | 4155, 2171, 2057, 180, 10, 0 |
| antenna violations, diodes | 22, 27 | 22, 24 | 30, 40 | 26, 30 |
| second | 630, 116, 92, 0 | 1134, 338, 299, 26, 15, 0 | 1414, 521, 425, 42, 5, 5, 0 | 632, 173, 133, 7, 0 |
| antenna violations, diodes | 4, 5 | 1, 2 | 6, 7 | 1, 1 |
| third | 124, 8, 10, 0 | 124, 48, 49, 3, 0 | 271, 70, 69, 0 | 64, 30, 12, 0 |
| antenna violations, diodes | none | none | 2, 2 | none |
| fourth and fifth | | | 47, 0 and 28, 1, 0 | |

Three things set the time.

1. Every first route starts at about 4,000 violations, mostly shorts on met1. The routes lie mostly on met1 and met2, 158 and 173 mm of A's 391 mm, with little on met3 and met4. The passes of A's first route took 18.5 CPU minutes.
2. Global routing repairs every antenna that its estimate finds, but the detailed routes differ and leave 22 to 30 more. Each further round costs 2.6 to 3.4 CPU minutes of pin access on the whole design and 2.5 to 7 of routing. The two rounds of A took 12 CPU minutes, a third of its detailed routing. The repaired nets are mostly the `tx_data` port buffers, each of which reaches three data lanes and both spares, and the clock inputs.
3. In B the last 54 violations sat in one spot of about 35 by 6 um among the spare lanes' selects, where the frame words of lanes 16 and 17 cross `mode`. The router's last pass took 1057 CPU seconds on them alone.

The stock flow gives the antenna repair only its round limits, `MAX_REPAIR_ANTENNAS_ITER_GRT` and `MAX_REPAIR_ANTENNAS_ITER_DRT` (5 each), and switches to skip it. No setting asks global routing for a margin, and `SKIP_ANTENNA_REPAIR_PRE_GRT` is read by no script of this ORFS. A lower round limit would only end the repair before the check passes, so the transmitter keeps the stock values.

### Pins

The stock pin placer puts each pin where the placement without pins wants it, so each lane's `tx_data` and `ser_d` end up side by side in a ring round all four edges. Run C placed them as the die will, `tx_data` along the top edge and `ser_d` along the bottom, each lane in its eighteenth of the edge, with the register bus, clocks and reset on the left. The pins' nets then doubled in length (178,773 um against 89,101 um), global routing found 127 antenna violations instead of 61, and detailed routing needed four rounds of repair. The spare lanes' selects drew from the whole width of the top edge and missed setup by 0.61 ns. Constrain the pins only when the die's floorplan needs them, and expect these costs when it does.

### Port buffers

The stock port buffering inserts `sky130_fd_sc_hd__clkdlybuf4s15_1`, a delay cell, on all 276 inputs and 159 outputs, and the repair after the tree leaves most of them, 235 inputs and all outputs in A. At the slow corner one of them takes 1.2 to 1.4 ns, and the worst setup path of A and of B runs from `tx_data` through one into a spare lane's word register. Run D buffered the ports with `sky130_fd_sc_hd__buf_4` (`BUFFER_PORTS_ARGS`), which cleared those paths. The spare lane's select from its own `logical` register then missed by 0.27 ns after routing, against +0.005 ns estimated after the tree.

### Choice

The transmitter keeps run A's setting. Run B is the only one that routes clean and meets setup and hold at both corners, but it costs 82.5 CPU minutes and 44.6 minutes of wall time on 2 threads, twice run A, because the dense core makes the first route slower and leaves the knot of violations above. Run A misses setup at the slow corner by 0.12 ns through a port buffer that the stock flow made a delay cell, and the receiver misses by far more, so the setup row stays open either way. When the flow joins CI, its time matters more than those 0.12 ns. A 25% core with `buf_4` port buffers and the repair after global routing may meet setup at run A's cost, and has not yet been run.

## Earlier flat runs

Before the lane slice the receiver went through the flow flat. Three runs are recorded, each on RTL that the run before it led to change (`doc/notes/logic_slow_corner_paths.md`). None reached the end of the receiver's flow.

| run | RTL | host | how far |
|---|---|---|---|
| first | e75896a | receiver on 2 threads, transmitter on 1, shared 8-core machine | stopped in global routing |
| second | d78f43d | receiver on 4 threads, transmitter on 2, at nice 19 beside a CI run | stopped in the receiver's global routing and at 90% of the transmitter's detailed routing |
| third | transmitter de96f50, receiver adf41e7 | transmitter on 2 threads, receiver on 6, the receiver's detailed routing mostly at nice 19 beside three CI runs | transmitter finished, receiver stopped in its fourth pass of detailed routing |

Slack here is the flow's own after the tree and its repair, with both corners loaded, and cells and area are the synthesised netlist's. The transmitter of the third run is the same RTL as at adf41e7 and after, since later commits change only the receiver.

| figure | `purlin_rx` e75896a | `purlin_tx` e75896a | `purlin_rx` d78f43d | `purlin_tx` d78f43d | `purlin_rx` adf41e7 | `purlin_tx` de96f50 |
|---|---|---|---|---|---|---|
| synthesised cells | 51,754 | 10,693 | 48,194 | 6,999 | 48,431 | 4,993 |
| synthesised area, um^2 | 482,574 | 89,013 | 456,244 | 83,546 | 471,676 | 52,883 |
| worst setup slack after the tree, before and after repair | -23.61 after | -0.32 after | -27.87, -17.53 | -0.68, -0.37 | -6.87, -4.03 | -0.97, +0.001 |
| endpoints missing setup after repair | | | 6,370 | 223 | 7,156 | 0 |
| hold after the tree | 85 endpoints repaired | no violation | 88 endpoints repaired | no violation | no violation after repair | no violation |
| detailed-routing violations | not reached | not reached | not reached | 7,952 at 90% | 44,560, 27,865 and 26,261 after the first three passes | 0 |

The transmitter of de96f50 finished the flow in 26.5 minutes of wall time and 47.5 CPU minutes on 2 threads on an otherwise idle host. Its shift and spare selects removed the crossbar that had crowded its routing, so it now has 4,993 cells instead of 6,999 and routes clean. Detailed routing took 21 of those minutes, 12 in the router's own passes and the rest in three rounds of antenna repair, each of which runs pin access and routing again.

| stage | `purlin_tx` de96f50, 2 threads | `purlin_rx` adf41e7, 6 threads |
|---|---|---|
| synthesis | 19 s | 4 min 38 s |
| floorplan | 14 s | 48 s |
| placement | 38 s | 3 min 46 s |
| clock tree and repair | 20 s | 7 min 16 s |
| global routing | 2 min 9 s | 5 min 30 s |
| detailed routing | 21 min 27 s | three passes in 2 h 27 min and 4.7 CPU hours, stopped in the fourth after 2 h 42 min and 5.6 CPU hours in all |
| finishing | 45 s | not reached |

The receiver still misses setup at the slow corner after the tree, by 4.0 ns over 7,156 endpoints, down from 17.5 ns at d78f43d. Its detailed routing started with 44,560 violations, ten times the transmitter's 4,161, and each pass cost about 1.5 CPU hours but removed fewer, so the run was stopped after 2 h 42 min and 5.6 CPU hours of detailed routing with 26,261 left. The receiver's size sets its run time, and at 48,431 cells the flow of both dies costs several times the 15 to 20 CPU minutes that the plan gives it in CI (`doc/notes/flow_run_time.md`).

## Cost

CI ran on a clean clone of 39f6d83 with an empty HOME in 1928 s on the developers' 8-core host, without the flow. The flow of both dies would add about 1,000 CPU s for the slice, 12,550 for the receiver's top and 2,500 for the transmitter at run A's setting, and the receiver's top alone took 82 minutes of wall time on 3 threads. Cutting its detailed routing, by a smaller top with registered slice inputs and fewer antenna rounds, is the first step to bring the flow into CI.

## Tests

`python3 -m pytest tests/test_flow.py` checks the report readers on the known reports in `tests/cases/flow/`, the choice of the worst value in both orders, and that a missing or garbled report fails.
