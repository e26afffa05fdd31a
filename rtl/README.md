# Purlin logic

The logic is synthesisable SystemVerilog, one plain module a file. It builds with Icarus 13 (`iverilog -g2012 -I rtl`), lints clean with Verilator 5 (`--lint-only -Wall`) and reads into Yosys with `read_slang`. This section covers the data path: the bit order, the transmit die and the receive lane that `purlin_rx` instantiates once for each physical lane.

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
| `tx_lane_source` | finds which logical lane the map puts on this lane and selects mission data, PRBS7 or frames |
| `tx_gearbox` | 16 bits at clk125 to 8 bits at clk250 in the table's d0..d7 order |

In MODE 0 a lane that a MAP entry names carries that logical lane's `tx_data`, and any other lane carries PRBS7. MODE 1 sends the same PRBS7 on every lane, and MODE 3 is reserved and does the same. In MODE 2 a lane sends frames with the logical lane number that names it, or with its own physical number when none does. When two MAP entries name one lane, the lower logical lane wins.

| path | latency |
|---|---|
| `tx_data` at a clk125 edge to the lane word | that edge |
| lane word to `ser_d` chunk 0 (word bits [7:0]) | the clk250 edge halfway through the next clk125 cycle |
| lane word to `ser_d` chunk 1 (word bits [15:8]) | the clk250 edge that ends that cycle |
| `tx_data` at a clk125 edge to the serialiser capturing chunk 0 | 8 ns, 12 ns for chunk 1 |

The gearbox finds the halfway edge from a toggle flop on clk125 sampled on clk250, so it needs clk125 and clk250 rising together and nothing else.

## Receive lane

`rx_lane` takes the two deserialiser words of one lane on its `lclk`, passes them through `lane_fifo` to `rclk250`, puts each chunk in time order with the bit-order table, and feeds the gearbox (`rx_gearbox`), the checkers (`frame_check`, `marker_search`, and the PRBS7 and CAL counts inside `rx_lane`) and the word output.

| port | direction | meaning |
|---|---|---|
| `lclk`, `deser_even[3:0]`, `deser_odd[3:0]` | in | the lane's divided slicer clock and q0..q3 of both deserialisers |
| `rclk`, `rst` | in | `rclk250` and an active-high reset in its domain, which also clears the write side |
| `fifo_restart` | in | one cycle, restarts both FIFO pointers |
| `word_phase`, `frame_count[2:0]` | in | slice-wide word phase and word counter |
| `slip[3:0]`, `word_delay[1:0]`, `expect_lane[4:0]` | in | static settings |
| `meas_start`, `meas_mode[1:0]` | in | one-cycle request, mode 0 CAL, 1 PRBS, 2 FRAME, 3 SEARCH |
| `meas_done` | out | results valid, cleared by the next `meas_start` |
| `even_major`, `odd_major` | out | CAL majorities of the first 15 decisions of each slicer |
| `prbs_pass` | out | no self-synchronising PRBS7 error in 128 bits |
| `frame_pass`, `lane_match`, `frame_lane[4:0]`, `marker_phase[2:0]` | out | FRAME results |
| `marker_found`, `marker_slip[3:0]` | out | SEARCH results |
| `word[15:0]` | out | the output word, valid in `word_phase` cycles |

Each mode updates only its own results, and they hold until that mode runs again. `frame_lane` and `marker_phase` come from the first marker in the window even when the frame check fails.

### FIFO

The FIFO has four entries. After `rst` or `fifo_restart` it holds the write side clear for 8 rclk cycles, lets the write side start, and starts reading one entry every rclk cycle as soon as the synchronised Gray write pointer shows the first entry. From then on it reads without looking at the pointers, since `lclk` and `rclk250` run at the same frequency. Every entry is read 8 to 12 ns after it was written, depending on the phase between the two clocks, and 4 to 8 ns before it is written again.

### Gearbox, slip and word delay

The gearbox keeps the last four chunks as a 32-bit stream in time order, whose top byte is the chunk read from the FIFO in this cycle. In a `word_phase` cycle the word with slip s is stream bits s to s + 15, so with slip 0 the word is the chunks read two and three cycles earlier, and each step of slip takes bits one later. Word delay d gives the word of d `word_phase` cycles earlier, 2d rclk cycles. `word` is combinational from registers.

| path | latency |
|---|---|
| deserialiser output register loaded on `lclk` to the FIFO write | the next `lclk` edge |
| FIFO write to the chunk at the top of the stream | 8 to 12 ns, then one rclk cycle |
| chunk to `word` with slip 0 and word delay 0 | 2 to 3 rclk cycles |

### Measurements

`meas_start` is taken on an rclk edge. The lane then waits 8 cycles, so only bits sampled after the last control change count, and opens its window. The PRBS7 check predicts each bit from the seven before it and fills that history during the wait. A SEARCH window of 9 words tests every bit position once, and `marker_slip` is the slip that puts the marker's first bit at word bit 0, whatever the current slip. A FRAME window of 24 output words takes the first marker at word bit 0, then needs seven PRBS7 words from `{2'b01, lane}`, a second marker with the same lane 8 words after the first and seven more PRBS7 words. `marker_phase` is `frame_count` in the cycle the first marker is output.

| mode | window | `meas_done` rises at the rclk edge after the one that takes `meas_start` |
|---|---|---|
| CAL | 4 chunks | 13th |
| PRBS | 16 chunks | 25th |
| FRAME | 24 words | 57th or 58th |
| SEARCH | 9 words | 27th or 28th |

## Tests

`tests/test_rtl_datapath.py` compiles the benches in `rtl/tb/` with Icarus, runs them, lints both tops with Verilator and reads them into Yosys.

| bench | what it checks |
|---|---|
| `tb_tx_gearbox` | each word bit on the table's serialiser input and in the right clk250 cycle, and 200 random words |
| `tb_purlin_tx` | registers, `pslverr`, PRBS7 on every lane, frames with lane numbers 0 to 17, the map in framed and mission modes |
| `tb_lane_fifo` | order, time in the FIFO and the Gray pointer at nine phases of `rclk` against `lclk`, and a restart |
| `tb_rx_lane_cal` | CAL majorities at 7 and 8 ones of 15 per slicer in both orders, and the settle |
| `tb_round_trip` | `purlin_tx` through a bit-serial serialiser, slicer and deserialiser model to `rx_lane`, at 16 channel offsets: the marker at every slip, frames at every word delay, a slip one bit off, wrong lane numbers, PRBS7 and single flipped bits |

The round trip's serialiser and deserialiser models follow the circuits, not the table, so a regenerated table with two rows swapped makes it fail, and the tests show that for whole rows and for single columns.
