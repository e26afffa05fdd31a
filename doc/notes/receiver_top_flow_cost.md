# The receiver's top through BLOCKS: what it costs and what it misses

The receiver now goes through the stock flow as a top that places the hardened lane slice 18 times through `BLOCKS`. Three placements of the top were run on the developers' 8-core host (AMD EPYC), each in a clean clone with the slice hardened first on 2 threads, on the RTL of 5aa43c0, which is the slice of 98b2251.

| attempt | floorplan | setup after the tree and its repair, slow | global routing |
|---|---|---|---|
| 1 | 250 um square slices in two rows of nine, 2.37 mm wide, a band of 120 um, density 0.45 | -4.41 ns over 1,561 endpoints | overflowed, stopped |
| 2 | 160 by 400 um slices, 1.56 mm wide, a band of 300 um, timing-driven placement | -3.68 ns over 1,238 endpoints | overflowed over the slices, stopped |
| 3 | as 2, with no rows in the gaps and edge channels, unbuffered ports and a band of 500 um at density 0.30 (49fd291) | -3.98 ns over 1,223 endpoints | routed |

## Routing

In the first two attempts the top's cells sat in the gaps between slices and in the channels at the die's edge, where rows were left, and their wires had to cross slices whose abstracts block met1 to met4. The registers also read each lane's deskew code, which left the slice on its front end edge. Now `tapcell.tcl` cuts the rows around each slice, the ports are unbuffered, the slice gives its deskew code on its logic edge, and the band is 500 um tall, since about 900 wires of the slices' status, terms and words cross its middle on each side.

Attempt 3 routed with no violation. Its detailed routing took 73 minutes of wall time and 11,641 CPU s on 3 threads. The first route began at 17,560 violations and needed 13 passes, and five rounds of antenna repair each ran the whole route again over 1,956 mm of wire. The whole top took 4,896 s of wall time. That alone is beyond CI's 60 minutes on 8 cores, so the flow bench is not yet a bench of `signoff/purlin.toml`.

## Setup

`python3 flow/flow_bench.py --reuse --design purlin_rx` timed attempt 3's finished layout. It loaded the slice's slow and fast views in every session and found no instance without Liberty, and it found 101 crossing starts on the top and 60 on the slice, none unlisted. Routing violations were 0, hold was met by 0.06 ns at worst, and setup missed by 4.42 ns at the slow corner and 0.66 ns at the fast one.

Two kinds of path miss.

- The boundary. The top decodes the measurement strobes and the controllers' steps after their registers, for example `meas_fourth` from the measurement counter through two half adders, and each reaches 18 slices across 1.5 mm. The slice's constraints give these inputs 1.0 ns on `rclk250` and 2.0 ns on `clk125` before its pins, and the slice's timing model then leaves the top about 0.9 ns. The wires alone take more at the slow corner.
- The top's own arithmetic. The rescale's quotient, `fine_limit`, the replica code, the alignment's `latest_held`, the repair's group terms and the register read are 30 to 38 cells deep, as they were in the flat receiver.

## Next

Register the strobes and steps at the slice's inputs, with the controllers a cycle earlier so that training keeps its decisions and its time, and pipeline the top's arithmetic. A smaller top with shorter boundary paths should also route in fewer passes. The slice's own paths, which missed by 1.78 ns here, meet at both corners since f57146d.
