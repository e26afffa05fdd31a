# Netlist check

`tools/netlist_check.py` synthesises the receive logic with Yosys, writes the flat netlist as JSON and checks two things in it before the flow runs. It checks that the front end's controls leave the logic straight from flip-flops, and that every clock-domain crossing starts at a register that `flow/purlin_rx/crossings.tcl` lists. You run it from the project root, and it prints its progress and a verdict for each check.

## The receiver

The receiver must pass all four of these commands. Each one synthesises `purlin_rx` afresh from every `rtl/*.sv`.

```
python3 tools/netlist_check.py --registered trim deskew_en deskew_code replica_code replica_en lane_rst cal swap refsel
python3 tools/netlist_check.py --crossings flow/purlin_rx/crossings.tcl
python3 tools/netlist_check.py --direct clk125 rclk250 'g_lane\[*\].u_slice.u_align.slip*' \
    'g_lane\[*\].u_slice.u_align.word_delay*' 'u_sequencer.expect_lane*' 'lane_shift*'
python3 tools/netlist_check.py --direct rclk250 clk125 'g_lane\[*\].u_slice.u_lane.even_major*' \
    'g_lane\[*\].u_slice.u_lane.odd_major*' 'g_lane\[*\].u_slice.u_lane.prbs_pass*' ...
```

The last command names all nine results of each lane, which `tests/test_netlist_check.py` lists. You can give all the options to one command, which synthesises once. To check a netlist more than once, write it with `--write-netlist FILE` and then pass `--netlist FILE`. `tests/test_netlist_check.py` runs the four checks on the receiver in this way, besides the checker's own cases in `tests/cases/netlist/`.

| option | meaning |
|---|---|
| `--rtl DIR` | folder whose `.sv` files are read, `rtl` by default |
| `--top NAME` | top module, `purlin_rx` by default |
| `--registered PORT ...` | output ports whose every bit must be a flip-flop's Q |
| `--crossings TCL` | Tcl file that sets `crossing_list` |
| `--direct LAUNCH CAPTURE PATTERN ...` | settings that must cross register to register, and you may repeat it |
| `--netlist FILE` | check this JSON netlist instead of synthesising |
| `--write-netlist FILE` | keep the synthesised netlist and its Yosys log |
| `--timeout SECONDS` | limit for Yosys and for tclsh, 900 s by default |

The command exits with 0 when every check passes, 1 when a check fails and 2 when a check cannot run. A missing tool, folder or file, a netlist that cannot be parsed, a Tcl error in the list, a latch, a gated clock or a time-out all give 2.

## Synthesis

The checker reads every `.sv` file of the folder with `read_slang -I DIR` and runs a word-level script that keeps the flip-flops as cells. It marks each register variable before any optimisation, flattens, folds enables and synchronous resets into the flip-flops, maps the memories to flip-flops, and then splits the flip-flops into single bits so that identical bits merge as they do in the flow.

| script on `purlin_rx`, one core of the developers' 8-core host, at 93047b9 | time | peak memory |
|---|---|---|
| `synth -flatten -top purlin_rx` | 118 s | 1.1 GB |
| the checker's script | 37 to 42 s | 0.23 GB |

The lighter script gives the same crossing starts as full synthesis, plus ten bits of `u_sequencer.expect_lane` that full synthesis finds constant. It merges the top bit of each lane FIFO's `write_binary` with `write_gray`, as the flow does, so the list's `write_binary*` patterns stay in use.

## Registered outputs

For each port you name, the checker counts the bits that are the Q of a flip-flop cell of any kind. A bit driven by a gate, a constant, an input port or nothing fails, and so does a port that does not exist or is an input. The table gives each port's width and its registered bits, and below a failing port the first four bits and what drives them.

```
  port          bits  registered  result
  deskew_code    126         126  pass
  lane_rst        18           0  FAIL
      lane_rst[0] is driven by $or cell $17041 at rtl/purlin_rx.sv:419.21-419.48
```

## Crossings

The checker names each flip-flop's clock after the input port its clock pin comes from, a one-bit port by its name and bit N of a bus by the bus name and N, so `lclk[3]` is `lclk3` as in the SDC. It then follows every input of every flip-flop but its clock, which includes D, the enable, and the synchronous and asynchronous resets, back through the combinational cells to the flip-flops and ports that start those paths. A flip-flop of one clock that reaches a flip-flop of another is a crossing start.

A start is named after the register it was declared as, with its bit, such as `u_sequencer.expect_lane[5]` or `g_lane[3].u_slice.u_lane.fifo.write_gray[0]`. A generate block appears as `g_lane[3]`, so a pattern escapes its brackets, `g_lane\[3\]`. A mapped memory word is named after the memory, such as `g_lane[3].u_slice.u_lane.fifo.entries[2][7]`. When synthesis merges two identical flip-flops, the start carries both names and an entry that names either lists it.

The checker evaluates the crossing list with `tclsh` and matches the clocks and patterns of each entry with Tcl's `string match`, as `report_crossings` in `flow/crossings.tcl` does. It prints one line for each wire of each clock pair.

| line | meaning | verdict |
|---|---|---|
| `listed` | an entry of the pair names the start | pass |
| `UNLISTED` | no entry of the pair names it, with the flip-flop it reaches first | fail |
| `STALE` | a pattern names no start of its pair, whether or not it names flip-flops | fail |

The last line counts the starts, the unlisted starts and the stale patterns.

## Settings register to register

`--direct LAUNCH CAPTURE PATTERN ...` takes the flip-flops of the launch clock that match each pattern and follows them into every flip-flop of the capture clock that they reach. Each of those must take the setting on D with no cell between, and an enable or a synchronous reset folded into the capture flip-flop is allowed. A pattern fails when one of its bits reaches a capture input through a cell or on another pin, when it names no flip-flop of the launch clock, or when its flip-flops reach no flip-flop of the capture clock.
