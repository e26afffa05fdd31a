# Purlin logic hardening

This folder takes the two logic tops, `purlin_rx` and `purlin_tx`, from the RTL in `rtl/` to a routed sky130hd layout with the stock OpenROAD flow in `$FLOW_HOME`, and times each finished layout at the slow and the fast corner. The bench `flow/flow_bench.py` runs both and prints the figures that sign-off judges.

## What it runs

`flow/run.sh DESIGN [TARGET ...]` runs the stock flow's Makefile on one design, by default up to `finish`. It runs make from the design's work folder `build/flow/DESIGN/`, so every result, log and report of the flow lands there and nothing is written into `$FLOW_HOME` or the source tree.

| file | what it holds |
|---|---|
| `run.sh` | the driver that calls the stock flow for one design |
| `common.mk` | settings that both designs share |
| `purlin_rx/config.mk`, `purlin_tx/config.mk` | each design's floorplan and placement density |
| `purlin_rx/purlin_rx.sdc`, `purlin_tx/purlin_tx.sdc` | clocks, derates, port budgets and crossings |
| `post_cts.tcl` | the timing repair after the clock tree |
| `sta_corner.tcl` | the timing session of one corner on the final layout |
| `crossings.tcl`, `purlin_rx/crossings.tcl` | the crossing check and the receiver's list of crossings |
| `flow_bench.py` | the bench |

Yosys reads the RTL with its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`). The RTL carries no settings for the flow, but the flow's timing led to the changes of commit d78f43d.

## Settings

| setting | value | why |
|---|---|---|
| `CORNERS` | `slow fast` | the flow repairs setup and hold at both corners |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | the kit's slow corner |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | the kit's fast corner |
| `HOLD_SLACK_MARGIN` | 0.05 ns | hold repair leaves a small margin for the sign-off timer |
| `SKIP_CTS_REPAIR_TIMING` | 1 | `post_cts.tcl` repairs instead, after reading the SDC again |
| `ABC_CLOCK_PERIOD_IN_PS` | 4000 | the fastest clock, given in ps |
| `NUM_CORES` | 2 for the receiver, 1 for the transmitter, or `FLOW_THREADS_RX` and `FLOW_THREADS_TX` | the bench runs both at once on three cores |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 30 % and 0.40 on the receiver, 25 % and 0.35 on the transmitter | sparse enough to route quickly |
| `GPL_TIMING_DRIVEN` | 0 | its virtual repair cost minutes and 16 % of area on the receiver |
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

It removes and rebuilds `build/flow/purlin_rx/` and `build/flow/purlin_tx/`, runs both designs side by side, times each one at both corners, prints its progress and ends with the figures below. With `--reuse` it skips the flow and times the layouts already in the work folders. A missing or unreadable report, a failed tool or an unlisted crossing ends it with a message and exit code 1.

| figure | what it is |
|---|---|
| `route_violations` | detailed-routing violations left in both designs, from `5_2_route.log` |
| `setup_slack_ns`, `hold_slack_ns` | the worst over both designs and both corners |
| `derate_pct` | the smaller of the early and late derates that the timing sessions wrote back with `write_sdc` |
| `cells_rx`, `cells_tx` | final instances without fill, tap and antenna cells, from `6_report.log` |
| `area_rx_um2`, `area_tx_um2` | the final design area that `report_design_area` gives |
| `cpu_s`, `wall_s` | CPU seconds of every child process and the bench's wall time |

Each timing session is one `openroad` run of `sta_corner.tcl` with only that corner's Liberty loaded. It reads `6_final.odb`, the flow's extracted `6_final.spef` and the design's SDC with its derate, and writes its reports to `build/flow/DESIGN/sta/CORNER/`.

To run one design or one stage by hand, call the driver, for example `flow/run.sh purlin_tx floorplan`.

## Results

No run has yet reached the end of the flow on both designs, so the bench has printed no figures. Three runs are recorded, each on RTL that the run before it led to change (`doc/notes/logic_slow_corner_paths.md`).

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

## Tests

`python3 -m pytest tests/test_flow.py` checks the report readers on the known reports in `tests/cases/flow/`, the choice of the worst value in both orders, and that a missing or garbled report fails.
