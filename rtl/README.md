# Purlin logic

The logic is synthesisable SystemVerilog, one plain module a file. It builds with Icarus 13 (`iverilog -g2012 -I rtl`), lints clean with Verilator 5 (`--lint-only -Wall`) and reads into Yosys with `read_slang`. This guide gives the two tops and their registers, then the data path (the bit order, the transmit die, and the receive lane inside the lane slice that `purlin_rx` instantiates once for each physical lane), then the lane slice and the receiver's training control.

## The two tops

You build the transmit die from `purlin_tx` and the receive die from `purlin_rx`. Every clock is a plain input port. There is no clock gating, no `initial` block and no delay in the design, so Verilator and Icarus see the same logic. Each reset input is asserted asynchronously and released through a two-flop synchroniser in each clock domain.

### purlin_tx

| port | direction | width | meaning |
|---|---|---|---|
| `clk125` | in | 1 | word clock |
| `clk250` | in | 1 | chunk clock, rising edges aligned with `clk125` rising |
| `rst_n` | in | 1 | reset, active low |
| `psel`, `penable`, `pwrite` | in | 1 each | APB control |
| `paddr` | in | 12 | APB byte address |
| `pwdata` | in | 32 | APB write data |
| `prdata` | out | 32 | APB read data |
| `pready`, `pslverr` | out | 1 each | always ready, error on an unmapped address |
| `tx_data` | in | 256 | logical lane k at [16k +: 16], on `clk125` |
| `ser_d` | out | 144 | physical lane p at [8p +: 8] = d0..d7, on `clk250` |

### purlin_rx

| port | direction | width | meaning |
|---|---|---|---|
| `clk125` | in | 1 | the die's local clock, which runs the control and the registers |
| `rst_n` | in | 1 | power-on reset, active low |
| `rclk250` | in | 1 | forwarded clock divided by four, which runs the data path |
| `lclk` | in | 18 | each lane's divided slicer clock, FIFO write side only |
| `deser_even`, `deser_odd` | in | 72 each | lane p at [4p +: 4] = q0..q3 |
| `trim` | out | 126 | offset trim, lane p at [7p +: 7], raised by SWEEP while deskew training runs, one local cycle behind the offset loop's code |
| `deskew_en` | out | 2286 | thermometer, lane p at [127p +: 127], en[i] = (i < code), shifted one bit with each step of the code |
| `deskew_code` | out | 126 | the same codes in binary, lane p at [7p +: 7] |
| `lane_rst` | out | 18 | each lane's div4 reset, active high |
| `cal`, `swap`, `refsel` | out | 1 each | receiver input mode for the whole slice |
| `replica_code` | out | 7 | code of both series replica lines, for reading back |
| `replica_en` | out | 127 | thermometer of `replica_code` that switches the loads of both series replica lines |
| `replica_rise`, `replica_fall` | in | 1 each | replica output sampled on fclk and on its complement, asynchronous |
| `rx_data` | out | 256 | logical lane k at [16k +: 16], on `rclk250`, zeros while the link is not up |
| `rx_valid` | out | 1 | one `rclk250` cycle in two while the link is up, cleared at once when the link leaves LINK_UP |
| `psel` .. `pslverr` | | | APB, as on `purlin_tx` |

Every control of the front end, `trim`, `deskew_en`, `deskew_code`, `lane_rst`, `cal`, `swap`, `refsel`, `replica_code` and `replica_en`, leaves the logic straight from a flip-flop on `clk125`, so none of them can glitch while a clock edge passes the lines. A decode of the binary code at the outputs could pass through other codes when a tracking step crosses a carry, 63 to 64 for example, and switch dozens of loads while an edge of the forwarded clock is in the line. The thermometers therefore shift by one bit with each step of their code, and a step changes exactly one enable. `tools/netlist_check.py` synthesises the receiver with Yosys and fails unless every bit of those ports is driven by a flip-flop, and `tests/test_netlist_check.py` runs it.

`rx_valid` is cleared asynchronously by the registered LINK_UP of the local clock, so it falls within the clock detector's time-out even when the forwarded clock, and with it `rclk250`, has stopped.

### Transmit registers

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x000 | ID | RO | 0x50524C54 | |
| 0x004 | CTRL | RW | 0x1 | [1:0] MODE: 0 mission data, 1 PRBS7 on every lane, 2 framed pattern |
| 0x100 + 4k | MAP k (k = 0..15) | RW | k | [4:0] physical lane that carries logical lane k |

### Receive registers

Every register answers with zero wait states. An unmapped address, or one whose two low bits are not zero, sets `pslverr`, on both dies. Writes to read-only registers are ignored. Both dies take the read data and the address check at the end of the setup phase and drive `prdata` and `pslverr` from registers in the access phase, so sample them there. A read returns the register as it stood one local cycle before the access phase.

| address | name | access | reset | fields |
|---|---|---|---|---|
| 0x000 | ID | RO | 0x50524C52 | |
| 0x004 | CTRL | RW | 0x4 | bit0 START, bit1 REFSEL, bit2 TRACK, bit3 FRAMED_READY, bit4 MAP_WRITTEN |
| 0x008 | STATUS | RO | 0 | [3:0] STATE, bit4 BUSY, bit5 LINK_UP, bit6 FAILED, bit7 CLOCK_DEAD, bit8 WANT_FRAMED, bit9 WANT_MAP, bit10 TOO_MANY_BAD, bit11 TIMEOUT, [15:12] state that timed out, bit16 NO_LOCK |
| 0x00C | TRAIN_CYCLES | RO | 0 | local cycles from START to LINK_UP or FAILED |
| 0x010 | FLAGGED | RO | 0 | [17:0] physical lanes with CAL_FAIL, CAL_OPPOSITE, NO_RUN, FRAME_FAIL or WRONG_LANE; those flagged before REPAIR are mapped out |
| 0x014 | REPLICA | RO | 0 | [6:0] R, [14:8] R', [22:16] R0, [30:24] R'0 |
| 0x018 | SWEEP | RW | 24 | [6:0] trim codes added to every trimmed lane while deskew training runs, 0 to sweep at the trimmed threshold |
| 0x040 + 4p | LANE p (p = 0..17) | RO | 0 | [6:0] trim found by the offset loop, without the SWEEP bias, [14:8] deskew code now, [19:16] slip, [21:20] word delay, bit24 CAL_FAIL, bit25 CAL_OPPOSITE, bit26 NO_RUN, bit27 NO_COMPLETE_RUN, bit28 FRAME_FAIL, bit29 WRONG_LANE, bit30 TRAINED |
| 0x0C0 + 4p | LANE_CODES p (p = 0..15) | RO | 0 | [6:0] trained code c0, [14:8] first passing code, [22:16] last passing code, [28:24] received lane number |
| 0x100 + 4k | MAP k (k = 0..15) | RO | k | [4:0] physical lane that carries logical lane k, or 31 when no good lane is left for it |
| 0x140, 0x144 | LANE_CODES 16, 17 | RO | 0 | as LANE_CODES p |

The plan puts LANE_CODES p at 0x0C0 + 4p for all 18 lanes, but for lanes 16 and 17 that is 0x100 and 0x104, the addresses of MAP 0 and MAP 1. MAP keeps its addresses, which match the transmitter's, and you read the two spares' LANE_CODES at 0x140 and 0x144.

CAL_FAIL means the trim reached code 0 or 127 or took 40 steps. TRAINED is set for each lane in use while the link is up. FRAMED_READY and MAP_WRITTEN clear themselves when the sequencer leaves IDLE, so every training waits for your replies afresh. After a retrain the registers show the new training.

## Bit order

`tables/bit_order.csv` is the one bit-order table. Bit k of an 8-bit chunk is the k-th bit in time, and a 16-bit word sends bits [7:0] first. `python3 tools/bit_order.py` writes `rtl/bit_order.svh` and `model/bit_order.h` from it, and `python3 tools/bit_order.py --check` exits with 1 when a committed file differs from what it would write and with 2 when the table is garbled. You include `bit_order.svh` inside a module body. It gives three localparams.

| localparam | entry for chunk bit k |
|---|---|
| `BIT_ORDER_SERIALISER_INPUT[3k +: 3]` | serialiser input d0..d7 that carries it |
| `BIT_ORDER_ODD[k]` | 1 when the odd slicer decides it |
| `BIT_ORDER_DESERIALISER_INDEX[3k +: 3]` | its index in `{deser_odd, deser_even}`, 4 x odd + q |

## Transmit die

`purlin_tx` holds the register block, one PRBS7 generator, a frame word counter shared by all lanes, and for each of the 18 physical lanes a pattern select (`tx_lane_source`, with its own `framed_gen`) and a gearbox (`tx_gearbox`). Its ports are those of the plan. `rst_n` is released by a two-flop synchroniser in each clock domain.

| module | what it does |
|---|---|
| `tx_regs` | APB registers ID, CTRL and MAP 0..15, zero wait states, `pslverr` on any other address |
| `prbs7_word` | combinational, sixteen PRBS7 steps from a 7-bit state |
| `prbs7_gen` | PRBS7 from seed 0x7F, 16 bits a clk125 cycle |
| `framed_gen` | the marker word with the lane number, then seven words of PRBS7 seeded from `{2'b01, lane}` |
| `tx_lane_source` | finds which logical lane within its reach the map puts on this lane and selects mission data, PRBS7 or frames |
| `tx_gearbox` | 16 bits at clk125 to 8 bits at clk250 in the table's d0..d7 order |

A MAP entry k can put logical lane k on physical lane k, k + 1 or k + 2, where a shift repair puts it, or on a spare lane 16 or 17. A data lane therefore selects its mission word from three logical lanes, not from all sixteen. An entry that names any other lane is stored and read back but moves no data. In MODE 0 a lane that a MAP entry names within that reach carries that logical lane's `tx_data`, and any other lane carries PRBS7. MODE 1 sends the same PRBS7 on every lane, and MODE 3 is reserved and does the same. In MODE 2 a lane sends frames with the logical lane number that names it, or with its own physical number when none does. When two MAP entries name one lane, the lower logical lane wins. A new map takes effect one clk125 cycle after its write.

| path | latency |
|---|---|
| `tx_data` at a clk125 edge to the lane word | that edge |
| lane word to `ser_d` chunk 0 (word bits [7:0]) | the clk250 edge halfway through the next clk125 cycle |
| lane word to `ser_d` chunk 1 (word bits [15:8]) | the clk250 edge that ends that cycle |
| `tx_data` at a clk125 edge to the serialiser capturing chunk 0 | 8 ns, 12 ns for chunk 1 |

The gearbox finds the halfway edge from a toggle flop on clk125 sampled on clk250, so it needs clk125 and clk250 rising together and nothing else.

## Receive lane

`rx_lane` takes the two deserialiser words of one lane on its `lclk`, passes them through `lane_fifo` to `rclk250`, puts each chunk in time order with the bit-order table, and feeds the gearbox (`rx_gearbox`), the checkers (`frame_check`, `marker_search`, and the PRBS7 and CAL counts inside `rx_lane`) and the word output. Every lane measures over the same window, so the slice's one `rx_measure` times the measurement for all 18 lanes and each `rx_lane` counts and checks in the window it gives.

| port | direction | meaning |
|---|---|---|
| `lclk`, `deser_even[3:0]`, `deser_odd[3:0]` | in | the lane's divided slicer clock and q0..q3 of both deserialisers |
| `rclk`, `rst` | in | `rclk250` and an active-high reset in its domain, which also clears the write side |
| `fifo_restart` | in | one cycle, restarts both FIFO pointers |
| `word_phase`, `frame_count[2:0]` | in | slice-wide word phase and word counter |
| `slip[3:0]`, `word_delay[1:0]`, `expect_lane[4:0]` | in | static settings of the local clock, copied into `rclk` at each `meas_start` |
| `meas_start` | in | one cycle, starts a measurement |
| `mode[1:0]`, `window`, `fourth`, `step`, `hold_first`, `hold` | in | from `rx_measure`: the mode (0 CAL, 1 PRBS, 2 FRAME, 3 SEARCH), the counting window, the last CAL chunk, one word of the window, the cycle that holds the straight CAL result, and the cycle that holds the result |
| `even_straight`, `odd_straight` | out | CAL majorities of the first 15 decisions of each slicer in the straight window |
| `even_major`, `odd_major` | out | the same in the swapped window |
| `prbs_pass` | out | no self-synchronising PRBS7 error in 64 bits, and at least one 1 among them |
| `frame_pass`, `lane_match`, `frame_lane[4:0]`, `marker_phase[2:0]` | out | FRAME results |
| `marker_found`, `marker_slip[3:0]` | out | SEARCH results |
| `word[15:0]` | out | the output word, valid in `word_phase` cycles |

Each mode updates only its own results, and they hold until that mode runs again. `frame_lane` and `marker_phase` come from the first marker in the window even when the frame check fails.

### FIFO

The FIFO has four entries. After `rst` or `fifo_restart` it holds the write side clear for 8 rclk cycles, lets the write side start, and starts reading one entry every rclk cycle as soon as the synchronised Gray write pointer shows the first entry. From then on it reads without looking at the pointers, since `lclk` and `rclk250` run at the same frequency. Every entry is read 8 to 12 ns after it was written, depending on the phase between the two clocks, and 4 to 8 ns before it is written again.

### Gearbox, slip and word delay

The gearbox keeps the last four chunks as a 32-bit stream in time order, whose top byte is the chunk read from the FIFO in this cycle. In a `word_phase` cycle the word with slip s is stream bits s to s + 15, so with slip 0 the word is the chunks read two and three cycles earlier, and each step of slip takes bits one later. Word delay d gives the word of d `word_phase` cycles earlier, 2d rclk cycles. The gearbox slips by whole nibbles and then by bits and registers the slipped word in every cycle. At the end of the cycle after each `word_phase` cycle that word joins a line of the three words before it, and `word` takes the one that the word delay selects, with a flag for a word that starts with the marker. `word` then holds for two cycles from the next `word_phase` cycle, in which the checkers and `rx_data` take it. The slip select, the delay select and the frame check's compare did not fit one rclk cycle together at the slow corner, and the two selects alone did not fit either.

| path | latency |
|---|---|
| deserialiser output register loaded on `lclk` to the FIFO write | the next `lclk` edge |
| FIFO write to the chunk at the top of the stream | 8 to 12 ns, then one rclk cycle |
| chunk to `word` with slip 0 and word delay 0 | 4 to 5 rclk cycles, ending in a `word_phase` cycle |

### Measurements

`meas_start` is taken on an rclk edge. `rx_measure` then waits 8 cycles, so only bits sampled after the last control change count, and opens its window. The PRBS7 check predicts each bit from the seven before it and fills that history during the wait. A SEARCH window of 9 words tests every bit position once, and `marker_slip` is the slip that puts the marker's first bit at word bit 0, whatever the current slip. A FRAME window of 24 output words takes the first marker at word bit 0, then needs seven PRBS7 words from `{2'b01, lane}`, a second marker with the same lane 8 words after the first and seven more PRBS7 words. `marker_phase` is `frame_count` in the cycle the first marker is output. A SEARCH takes its results two cycles later than the other modes, because the marker search passes its hits through two registered stages before it keeps them. CAL and PRBS register each chunk's counts and check a cycle before they add them, so the last chunk's are not yet in the sums in the cycle of `hold`, and the lane decides on the sums with them added. The frame check likewise registers a word that differs a cycle before it adds it to its error, and its pass takes that word in.

| mode | window | `rx_measure`'s `meas_done` rises at the rclk edge after the one that takes `meas_start` |
|---|---|---|
| CAL | 4 chunks straight, 8 cycles, 4 chunks swapped | 26th |
| PRBS | 8 chunks | 17th |
| FRAME | 24 words | 57th or 58th |
| SEARCH | 9 words | 29th or 30th |

## Lane slice

`rx_lane_slice` holds everything the receiver runs once a physical lane, and `purlin_rx` instantiates it 18 times. The slice is one block for the flow, hardened once and placed for every lane. It holds the lane's data path (`rx_lane`), its offset trim (`rx_offset_lane`), its deskew training (`rx_deskew_lane`) and its word alignment (`rx_align_lane`), each with its own state, decision arithmetic and one-code-a-cycle stepper, and the registered controls of its front end. The top keeps what the lanes share. Its controllers `rx_offset_loop`, `rx_deskew_train` and `rx_align` run the steps of each training for every slice at once, and each step reaches the slices as a one-cycle strobe. The slices answer with the terms of the reductions that the controllers need, such as each lane's arrival at its deskew target, and the controllers reduce them over the 18 lanes.

| port group | direction | clock | what it carries |
|---|---|---|---|
| `clk125`, `rst_n`, `rclk250`, `rclk_rst`, `lclk` | in | | the three clocks, the local reset released by the top's synchroniser, and the data path's synchronous reset |
| `deser_even`, `deser_odd` | in | `lclk` | the lane's deserialiser words |
| `trim`, `deskew_en`, `deskew_code`, `lane_rst` | out | `clk125` | the lane's front-end controls, each straight from a flip-flop |
| `fifo_restart`, `word_phase`, `frame_count`, `meas_start`, `meas_mode`, `meas_window`, `meas_fourth`, `meas_step`, `meas_hold_first`, `meas_hold` | in | `rclk250` | the handshake's strobes and `rx_measure`'s window |
| `word` | out | `rclk250` | the lane's word for `rx_data` |
| `expect_lane`, `lane_hold` | in | `clk125` | the sequencer's expected lane number and divider hold |
| `offset_start`, `offset_decide`, `sweep_biased`, `sweep_bias` | in | `clk125` | steps of the offset loop and the SWEEP bias |
| `trim_code`, `cal_fail`, `cal_opposite`, `offset_finished` | out | `clk125` | the loop's code, flags, and whether the lane has nothing left to step |
| `fine_run`, `fine_limit`, `track_target`, `deskew_abort`, `deskew_start`, `sweep_record` .. `follow`, `below_step` | in | `clk125` | the replica's run lengths, the tracking target, and the steps of the deskew training |
| `no_run`, `no_complete_run`, `first_pass`, `last_pass`, `trained_code`, `deskew_arriving`, `deskew_finished`, `deskew_finishing`, `trying_lower`, `high_needed` | out | `clk125` | the lane's deskew results and the terms of the controller's reductions |
| `align_mask`, `align_start`, `search_record`, `frame_record`, `align_choose`, `confirm_record`, `chosen` | in | `clk125` | the lanes that take part and the steps of the alignment |
| `slip`, `word_delay`, `frame_fail`, `wrong_lane`, `received_lane`, `align_good`, `align_fits`, `align_hit` | out | `clk125` | the lane's alignment, its flags, and whether it allows and hits each of the eight word cycles |

The slice was split out of the flat receiver of c96ebe2 without changing what it does. `python3 tools/compare_training.py --base c96ebe2` builds the link model at both commits and trains it on the hand-made tt link of `tests/cases/tt_hand.txt` with every scenario, both hosts and seed 1. On the RTL of 98b2251 all 23 runs wrote the same training record, trace and report as at c96ebe2, every register and every code at every logged step alike, and so did they on the RTL of f57146d, whose slice holds its slow-corner paths in more registers. The training times below therefore hold for the slice too.

`make size` runs `flow/size.tcl` in Yosys. It synthesises the slice alone and the top with its 18 slices left as black boxes, each with `read_slang` and the kit's typical Liberty, and prints both sizes against their targets of 2,300 and 10,000 cells. `flow/README.md` gives the figures.

## Receiver control

The control runs on the local `clk125`, so a dead forwarded clock cannot stop it. It talks to the data path through one toggle handshake. A request carries a command, 0 to 3 for a CAL, PRBS, FRAME or SEARCH measurement in every lane and 4 for a restart of every lane FIFO. The data path pulses `meas_start`, waits until `rx_measure` shows `meas_done` and toggles the acknowledge back. Each toggle crosses through a two-flop synchroniser, and the results stay stable until the next request, so the control reads them after the acknowledge without synchronising them. The acknowledge reaches the controllers straight from its synchroniser, and a request in the acknowledge's own cycle is taken at once. The offset loop and the deskew sweep use that to record a reading and request the next in one cycle, with the new trim, swap or code leaving its flop at the same edge as the request toggle. The measurement's settle of 8 `rclk250` cycles then starts at least 8 ns after the toggle, and its window opens at least 36 ns after the last control change, which covers the front end, the deserialiser, the FIFO and the gearbox (about 28 ns). A PRBS measurement then takes 12 to 13 local cycles from request to acknowledge, and a CAL measurement, which reads straight and swapped, about 18. Slip, word delay, the expected lane number and the map cross as static settings. The control changes them only between measurements, and they stand still from before its request toggles until after the acknowledge, so each lane loads an `rclk250` copy of its slip, word delay and expected lane at every `meas_start`, and each `rx_data` word loads a copy of its map shift there too. Every crossing of a setting is then register to register, and the measurement's 8-cycle settle covers the cycle the copy takes. In the other direction each slice copies its lane's results into `clk125` flops in every local cycle. The results change only at the end of a measurement, an `rclk250` cycle before the acknowledge toggles, and the toggle then passes two synchroniser flops. The copies therefore hold the results from the local edge before the acknowledge's cycle, and a flop that decides from a copy, such as the offset lane's held decision, holds its value in the acknowledge's cycle. Each result crosses register to register as well.

| module | what it does |
|---|---|
| `rx_sync2`, `rx_reset_sync` | two-flop synchroniser, reset synchroniser |
| `rx_clock_detect` | forwarded-clock detector on the local clock |
| `rx_handshake` | request and acknowledge toggles between the two domains |
| `rx_measure` | one measurement window for every lane, on `rclk250` |
| `rx_offset_loop` | steps of the offset trim for every lane, with `rx_offset_lane` in each slice deciding and stepping its own code |
| `rx_deskew_train` | steps of the deskew sweep, run choice, ramp, divider and FIFO restart, and tracking in service, with `rx_deskew_lane` in each slice keeping its own code, thermometer, runs and decisions |
| `rx_replica_track` | replica lock at R and R', with `rx_rescale` |
| `rx_rescale` | each lane's tracking code, one lane at a time through a shared multiplier and divider |
| `rx_align` | steps of the marker search, framed checks and word delays, with the common marker cycle found in a cycle of its own, and `rx_align_lane` in each slice keeping its slip, delay and flags |
| `rx_repair` | shift repair map |
| `rx_sequencer` | training states and time-outs |
| `rx_registers` | APB registers |

### Training sequence

You set START in CTRL to train, and clear it and set it again to retrain as the section on retraining below describes. The sequencer walks through the states below. Each state from CLOCK to RECHECK has its own time-out in local cycles, and when it runs out, TIMEOUT and FAILED are set and STATUS[15:12] records the state. A dead clock in any state sets CLOCK_DEAD and FAILED.

| STATE | name | what happens | ends when | time-out |
|---|---|---|---|---|
| 0 | IDLE | data path in reset, `lane_rst` high, any step under way aborted | START is set | none |
| 1 | CLOCK | counts `rclk250` through a divide-by-eight toggle | 64 clean cycles, then 8 cycles for the data path to leave reset and restart its FIFOs | 1,024 |
| 2 | TRIM | `cal` = 1, offset loop, replica lock starts | every lane done or flagged, and the replica locked or its scan ended at code 127 without a lock | 4,096 |
| 3 | DESKEW | `cal` = 0, sweep, refine, ramp, `lane_rst`, FIFO restart | every lane restarted | 8,192 |
| 4 | WAIT_FRAMED | WANT_FRAMED | you set FRAMED_READY | 65,535 |
| 5 | ALIGN | search, framed check, word delays, confirm | alignment done | 2,048 |
| 6 | REPAIR | map latched, WANT_MAP, or TOO_MANY_BAD and FAILED | you set MAP_WRITTEN | 65,535 |
| 7 | RECHECK | alignment again on the lanes in use with their logical numbers | every lane in use passes, or FAILED | 2,048 |
| 8 | LINK_UP | `rx_valid`, tracking while TRACK is set | START is cleared | none |
| 9 | FAILED | registers keep the results | START is cleared | none |

**Clock.** The data path counts `rclk250` into a three-bit divider whose top bit changes every 16 ns. The local clock samples it through a synchroniser and counts the intervals between changes. Sixteen intervals in a row, none longer than 7 local cycles, make 64 clean cycles. The first change only starts the count, because the interval before it may be partial. No change for 256 local cycles is a dead clock.

**Trim.** Every lane starts at code 64. The loop takes a CAL measurement with `swap` = 0 and one with `swap` = 1, then decides each lane. When both majorities of a slicer are 0 the offset is too positive and the code goes up, and when both are 1 it goes down. When both slicers read different majorities the lane is done. When one slicer wants up and the other down, the lane gets CAL_OPPOSITE at once. Otherwise the lane steps for the saturated slicer by 4 codes, and by 1 code after any reversal. Reaching code 0 or 127, or needing a 41st step, sets CAL_FAIL. Flagged lanes keep their code.

One CAL measurement reads both. `rx_measure` counts a straight window of 4 chunks after its 8-cycle settle, holds its majorities, settles 8 cycles more and counts a swapped window. The loop raises `swap` 8 local cycles after its request toggles (64 ns). The straight window's last counted decision was sampled at most 52 ns after the toggle, since the request reaches `rx_measure` 12 to 20 ns after it and the receive pipeline takes at least 16 ns, and the swapped window's first decision at least 68 ns after it, since the pipeline takes at most 28 ns. Neither window therefore sees the other's inputs whatever the phase between the clocks, with 12 ns to spare before the swap and 4 ns after it for the input switch and the preamp to settle. The acknowledge steps every lane, lowers `swap` and requests the next reading in the same cycle, so a step takes one measurement, about 18 local cycles. Each lane holds its decision a cycle ahead from its `clk125` copies, and the loop ends at the acknowledge whose decisions leave no lane anything to step.

TRIM also waits for the replica lock, because the deskew sweep takes its stretch of single codes and its UI from R and R'. A lock that does not come within one scan to code 127 lets DESKEW start on the fallback of 40 codes a UI and sets NO_LOCK.

**Deskew.** The deskew training runs with every trimmed lane's threshold moved by SWEEP trim codes, about 24 mV from reset, and the trimmed codes return when it ends. At the centre threshold the model's eye at ss is 0.98 UI wide, so the fail band between two eyes is about 11 ps, narrower than one 20 ps code, and half the lanes never see it. At the moved threshold the eye is narrower and the band spans several codes. Codes move one code a cycle toward their targets. The sweep's first measurement, and every measurement after it ends, starts only when every lane sits at its target, which the arrival check over all lanes, registered a cycle ahead from every code within one step of its target, tells. Inside the sweep each acknowledge records the reading, moves each lane's target on by one or two codes and requests the next reading in the same cycle, because the measurement's settle covers both steps. Each lane works out its next code and whether it stops for a pass and for a fail while the reading is under way, and the record only selects one, so a tested code costs about 12.5 local cycles. Each lane also holds whether the reading just copied stops it, so the acknowledge that stops the last lane requests nothing more. Each lane sweeps its own codes from 0, testing every second code, and every code while its current run is 0.75 to 1.1 UI long, so that a fail band between two eyes one code wide cannot hide between two tested codes. The control takes one UI as 2(R' - R) lane codes from the replica, or 40 codes when the replica is not locked. A lane stops once it has a complete run (it starts after a fail and ends at a fail, so it touches neither end), once it has tested code 126, or once its run is about 2.2 UI long, which no eye can be. The sweep ends when every lane has stopped.

A run from code 0 can hide a one-code band below the eye it ends in. When such a run ends at L below a complete run [a, b], the eye it ends in is the same eye one band period (b - L) earlier, so the control tests the codes from a - b + L + 1 down to a - b + L - 2, and the first that fails starts the lowest complete run. When none fails, [a, b] stays.

Each lane then takes its lowest complete run, or else its longest run with NO_COMPLETE_RUN, or NO_RUN and a flag when nothing passed. One measurement tests every lane's code below its first pass and one tests the code above its last pass. The second is skipped when the fail that closed every lane's run lies right above its last pass, which the single codes near the end of an eye's run usually give.

A retrain keeps each lane in the eye that holds its last trained code while that eye is complete, so that its latency does not move by a UI. At ff the line is only 1.9 UI long, and a lane whose eye edge lies at code 0 or at code 126 reads that end at random, which used to decide between its two eyes. The lane sweeps on past a lower complete run until it has seen the eye that holds the kept code. A run that touches an end of the line counts as that eye when the last training's eye also came within two codes of the same end, and the lane then keeps the last training's NO_COMPLETE_RUN with it. A lane whose kept eye is not complete takes the lowest complete run as before. The first training after power-up has no eye to keep. Each lane ramps to (first + last) / 2, its `lane_rst` is held for 4 cycles, and 8 cycles later every FIFO restarts.

**Alignment.** A SEARCH gives each lane its slip. A FRAME check with word delay 0 flags FRAME_FAIL or WRONG_LANE and gives the word cycle of each lane's marker. The control picks the latest of those cycles that lies at most three words after every other, delays each lane by the difference, and a second FRAME check confirms that every marker now comes out in that one cycle. In ALIGN every lane expects its physical number, and in RECHECK each lane in use expects its logical number and the word delays are worked out again, so markers still leave in one word cycle after repair. A failure in RECHECK flags the lane and ends in FAILED, so a wrong transmitter map cannot reach LINK_UP.

**Repair.** Logical lanes 0 to 15 take the unflagged physical lanes in order. The repair map follows the flags through three registered stages, so the sequencer takes it in its fourth cycle in REPAIR, and WANT_MAP rises the cycle after. More than two flagged lanes set TOO_MANY_BAD and FAILED. The logical lanes that no good lane is left for then read 31 in MAP, so no physical lane appears twice. `rx_data` carries logical lane k from physical lane MAP k, which is lane k, k + 1 or k + 2, so each logical lane takes a 3-to-1 select. `rx_data` carries zeros whenever the synchronised LINK_UP is low, so after TOO_MANY_BAD every logical lane carries zeros, whatever its MAP entry.

### Tracking

The replica lock starts with TRIM. The lock scans the replica code up from 14, holding each code for two cycles, and reads each code's samples two cycles after it left it. The first synchroniser flop took such a sample at least two local edges after its code was set, so the sample belongs to that code whatever the phase of the forwarded clock, and the scan takes two cycles a code. R is the first code from 15 up where the rising-sampled flop reads 1 above a code that reads 0, and R' is the next code above R where the falling-sampled flop does the same. A scan that reaches code 127 without both starts again from 14 and tells the sequencer, which then leaves TRIM with NO_LOCK. After the lock the replica code moves one step a cycle between probe points, waits 6 cycles at each and reads one sample. Starting at 15 leaves room for the insertion delay to grow in service. Once locked, the loop probes R, R - 1, R' and R' - 1 for 16 rounds and moves a point by one code only when all 16 samples agree, so a point whose sample flickers holds still instead of moving every lane. A round takes about 75 cycles, so a point follows drift at about one code in 1,200 cycles (10 us). R0 and R'0 are taken when deskew training ends, or zeros when the replica never locked.

In LINK_UP with TRACK set, each lane steps one code a cycle toward c = R + (c0 - R0)(R' - R)/(R'0 - R0), rounded half away from zero and clamped to 0..126. One shift-and-add multiplier and one shift-and-subtract divider serve all lanes, 29 cycles a lane. When R'0 is not above R0 every lane stays at c0.

### Retraining

You can retrain from any state, LINK_UP and FAILED included, in four register writes.

| step | die | write |
|---|---|---|
| 1 | receive | CTRL with START clear |
| 2 | transmit | CTRL with MODE 1, PRBS7 on every lane |
| 3 | transmit | MAP k = k for k = 0 to 15 |
| 4 | receive | CTRL with START set |

You then answer WANT_FRAMED and WANT_MAP as in the first training. The receive die's map needs no write, because the sequencer sets it back to the identity when it leaves IDLE.

Clearing START returns the sequencer to IDLE, which holds the data path in reset. The reset aborts a deskew sweep or an alignment check under way and removes the SWEEP bias from the `trim` outputs, so the next TRIM trims against unbiased thresholds and its acknowledges reach the offset loop alone. When the sequencer leaves IDLE it also clears FRAMED_READY and MAP_WRITTEN, so you may write CTRL read-modify-write without the replies of the last training passing WAIT_FRAMED or REPAIR early.

The two transmit steps matter as much. The deskew sweep checks PRBS7 on every lane, and ALIGN expects each lane to send frames with its physical number, which the transmitter sends only while no MAP entry moves a logical lane. A transmitter left in mission mode gives the sweep nothing to check, and one left with the repair map of the last training sends logical numbers, so the lanes that the map moved end with WRONG_LANE and the link fails.

A retrain gives the first training's results within the noise of the calibration. In the link model's `retrain` scenario every lane in use ends with its trim within one offset-loop stride (4 codes) and its trained deskew code within one code of the first training, with the same repair map.

### Training time

The figures below are local cycles at 8 ns, measured on the link model, which runs the logic Verilated with a host that answers at once. The parameters are the ones that the model bench characterised from the schematic blocks at each corner on the developers' 8-core host, and the RTL is that of e5345e1.

| step | cost | count in the slowest training |
|---|---|---|
| CLOCK | 42 cycles | once |
| TRIM, one CAL measurement (straight and swapped) and a decision a step | about 18 cycles a step | up to 40 steps, 16 for a lane beyond the trim range |
| replica lock, in parallel with TRIM | 2 cycles a code from code 14 to R' | up to 240 cycles |
| DESKEW sweep | about 12.5 cycles a tested code | the 64 even codes of the line and two stretches of single codes |
| search below a run from code 0, refinement, ramp to the centre, restart | 1 cycle a code of ramp and about 16 a measurement | up to 6 measurements |
| ALIGN and RECHECK | about 100 cycles each | once each |

The `slowest` scenario of the link model builds the slowest training that still ends in LINK_UP. Lane 5 is stuck and lane 9 lies beyond the trim range, so both spares carry data. Lane 3 trims toward code 118 with slicers 11 mV apart, whose common window is only 1 mV wide, so it overshoots and reverses. Lane 13 is skewed so that its lowest complete run ends as high in the line as the corner allows, and the replica's delay is shifted so that R' lies at its highest code below 121. The model bench runs it with seeds 1 to 10 at every corner, and its worst seed at each corner gave the times below, from the host's reads of STATUS.

| corner, seed | TRIM | DESKEW | WAIT_FRAMED to LINK_UP, with the host's replies | TRAIN_CYCLES | training, from reset release |
|---|---|---|---|---|---|
| tt, 7 | 310 | 840 | 283 | 1,475 | 11.9 us |
| ss, 2 | 310 | 595 | 283 | 1,230 | 10.0 us |
| ff, 6 | 345 | 1,355 | 283 | 2,025 | 16.3 us |

A lane can creep through all 40 trim steps only by dithering at the edge of a common window narrower than one code. Such a training takes (41 - 19) x 18, about 400 cycles, more than the ff row, about 2,430 cycles or 19.4 us, and 15.3 and 13.4 us at tt and ss. At ff the UI is about 66 codes, so the sweep covers the most codes there.

The model bench of the CI run of c2ed680, on the parameters it characterised with the extracted front end, found the same worst trainings to within 0.01 us, `slowest` at seeds 2, 2 and 6 at tt, ss and ff. The `normal` training at seed 1 takes 970 cycles (7.9 us) at tt and 1,550 cycles (12.5 us) at ff. Over seeds 1 to 10 the worst trainings of `normal`, `repair`, `calfail` and `retrain_spares` at ff take 14.6, 14.6, 16.1 and 16.1 us, and the retrain of `retrain_spares` 14.7 us.

## Tests

`tests/test_rtl_datapath.py` compiles the benches in `rtl/tb/` with Icarus, runs them, lints both tops with Verilator and reads them into Yosys.

| bench | what it checks |
|---|---|
| `tb_tx_gearbox` | each word bit on the table's serialiser input and in the right clk250 cycle, and 200 random words |
| `tb_purlin_tx` | registers, `pslverr`, PRBS7 on every lane, frames with lane numbers 0 to 17, the map in framed and mission modes, a shift map and an entry beyond its lane's reach |
| `tb_lane_fifo` | order, time in the FIFO and the Gray pointer at nine phases of `rclk` against `lclk`, and a restart |
| `tb_rx_lane_cal` | CAL majorities at 7 and 8 ones of 15 per slicer in both orders in the straight window and in the swapped window, each from its own pattern, and the settle |
| `tb_round_trip` | `purlin_tx` through a bit-serial serialiser, slicer and deserialiser model to `rx_lane`, at 16 channel offsets: the marker at every slip, frames at every word delay, a slip one bit off, wrong lane numbers, PRBS7 and single flipped bits |

The round trip's serialiser and deserialiser models follow the circuits, not the table, so a regenerated table with two rows swapped makes it fail, and the tests show that for whole rows and for single columns.

`tests/test_rtl_control.py` runs the control benches with Icarus. Each bench prints its progress and `errors = N`, and for each one the test also plants a bug in a copy of the module and checks that the bench then reports errors.

| bench | what it checks | planted bug it catches |
|---|---|---|
| `tb_offset_loop` | behavioural slicers, decision = (input - offset(code)) > 0, residues 4 mV apart in both orders: every step's direction, strides of 4 then 1 after a reversal, both slicers end inside; opposite saturation flagged by the first decision; code 0 and 127 flagged; `swap` low through the straight window and high through the swapped one | reversed step, late opposite flag, swap raised after 4 cycles |
| `tb_deskew_train` | a run touching code 0 skipped, the lowest complete run taken, the longest run with NO_COMPLETE_RUN, NO_RUN, a one-code fail band, a band hidden under a run from code 0, a lane passing everywhere stopped at code 91, refined edges, one step a cycle, codes still during measurements, early stop at code 42, a skipped lane, an abort in the middle of a sweep followed by a stray acknowledge, a retrain after the abort that keeps every eye, eyes whose ends touch code 0 or code 126 retrained with those ends read the other way, and in every cycle each lane's enables the thermometer of its code. Codes may move in the two cycles after a request and must then stand still | bottom run accepted, missing status bit, no single steps, no search below a run from code 0, abort ignored, enables that never step down, the high refinement skipped after a coarse step, a retrain that forgets the eye, a choice while a reading is in flight |
| `tb_repair` | known maps by hand, among them lanes 5, 9 and 11 flagged with logical 15 reading 31, then every pattern of up to four flagged lanes and 5,000 random patterns against a walk over the lanes in order, and no physical lane twice in any map | a count that takes 17 lanes, a count that includes the lane itself, an unfilled entry reading lane 0 |
| `tb_rescale` | the formula in both orders (span grown and shrunk, c0 above and below R0), halves, clamps, an unlocked replica, 200 random cases | the wrong span multiplied, no shift in the multiply, no rounding |
| `tb_replica_track` | lock at the first transition from code 15 within two cycles a code, with each sample passing a two-flop synchroniser that may take the last code or the one before, no movement under a flickering sample, R and R' and the lane targets following a 150 ps growth, and in every cycle the lines' enables the thermometer of the code | lock from code 1, no vote, a sample taken for the code being scanned, enables that never step down |
| `tb_clock_detect` | clean after 64 to 80 `rclk250` cycles, dead 256 local cycles after the last edge, dead from the start, a slow clock neither clean nor dead | dead count of 128 |
| `tb_rx_dead_clock` | `purlin_rx` with no forwarded clock: ID and reset values, `pslverr`, FAILED with CLOCK_DEAD after 257 cycles, back to IDLE | |

`python3 benches/reset_test.py [--seed N] [--cycles N]` compiles `purlin_rx` and `purlin_tx` with `rtl/tb/tb_reset.sv`. The bench holds reset with every input unknown, runs the clocks with seeded random inputs, releases reset, runs 400 local cycles and counts every output bit of both tops that is still x or z. The script prints `unknown_outputs = N` and exits with 1 when the compile or the run fails. The design gives 0, and a copy with the reset of `replica_code` removed gives 7 or more, which `tests/test_rtl_control.py` checks.

Icarus prints "sorry: constant selects in always_* processes are not fully supported" for some of the control modules. The note only says that those processes wake on every bit of the vector, which changes nothing in the result.
