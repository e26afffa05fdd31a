# Lane results crossed into the slice's decisions through logic

A flow run of the lane slice alone at b7d63fe, with the 5% derate and the 45% core, on 3 threads of the developers' 8-core host, still missed setup at the slow corner by 2.23 ns on 168 endpoints after the repair that follows the clock tree, as its `4_1_cts.log` gave it. A timing session on that placed design, with the slow Liberty and parasitics estimated from placement, found the worst paths. They started at a lane result on `rclk250`, `even_major`, and ran through the offset loop's decision and its step arithmetic into `next_held` on `clk125`, 6.0 ns against the crossing's 4.0 ns bound. The same result reached the slice's `offset_finished` output through the decision. The deskew sweep's `prbs_pass` reached `last_pass` with 0.11 ns to spare.

## Cause

The flat receiver decided on the lane results where they stood. The handshake holds them still from the end of a measurement until the next request, so the decisions were always right, but every path from a result to a decision is a clock crossing. The SDC bounds each crossing to one `rclk250` period, and the decision arithmetic does not fit in it at the slow corner. The flat receiver had the same paths, since its offset loop decided on `even_major` in the same way.

## Fix

Each slice now copies its lane's nine results into `clk125` flops in every local cycle (1c65eb0), and the offset trim, the deskew sweep and the alignment take the copies. A result changes at the end of a measurement, and the acknowledge reaches the control at least three local cycles later, so the copies hold the same values in every cycle in which the training reads them. The offset lane also holds its term of the loop's reduction in a flop, and the loop reduces the held terms instead of holding the reduction, which gives the same value in the same cycle.

`tools/compare_training.py --base c96ebe2` then found all 23 trainings of the link model on `tests/cases/tt_hand.txt` the same as before, record, trace and report. `tests/test_netlist_check.py` now requires every result to reach its `clk125` copy with no gate between. On the RTL of b7d63fe, before the copies, that check failed for `even_major` and `prbs_pass`.
