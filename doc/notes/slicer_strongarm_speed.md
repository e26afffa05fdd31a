# StrongARM slicer too slow at ss

The slicer in `spice/slicer.spice` is the StrongARM comparator that the specification names. A PMOS input pair under a clocked PMOS tail drives two middle nodes, a cross-coupled pair of inverters sits on top of them, and reset devices return the middle nodes and both latch nodes to vss while clk is low. A buffered set-reset stage holds q and qb for the whole period. At ss it resolves 5 mV in 232 ps at 0.25 V and 236 ps at 0.35 V common mode, which misses the plan's 200 ps budget by about 35 ps. The lane keeps its margin, because the deserialiser samples q one clock period after the slicer's edge.

## What was tried

| version | 5 mV decision at ss | kept |
|---|---|---|
| first StrongARM, 16/0.25 um pair, nfet_01v8_lvt latch, NAND output latch | 313 to 358 ps | no |
| double-tail comparator | 198 ps at 0.35 V | no, not the specified topology |
| present StrongARM | 232 ps at 0.25 V, 236 ps at 0.35 V | yes |

The first StrongARM resolved 5 mV in 586 to 628 ps in an early version of `benches/blocks/slicer_resolve.sp` with a 1 kOhm source at 0.25 V. A 4/8 um clock inverter, nfet_01v8_lvt cross-coupled devices and a 16/0.25 um pair brought it to 313 to 358 ps.

The double-tail comparator then met the budget with 198 ps at ss and 0.35 V behind 2.5 kOhm, because its latch sits between the rails with no pfet stacked on the pair. It was replaced by the present StrongARM because the specification and the architecture name a StrongARM.

## Cause

The latch pfets are stacked on the input pair. After the reset the middle nodes start from vss, and they must rise by a pfet threshold before the latch pfets conduct. The latch then regenerates around 0.75 V, where the lvt nfets have about 0.2 V of overdrive and the pfets draw their current through the tail and the pair.

A transient of the 0.35 V case of the resolve bench at ss, with the internal nodes probed, shows where the time goes. Times count from clk at mid-rail.

| event | time |
|---|---|
| clock_bar at mid-rail | 20 ps |
| tail at 1.5 V | 46 ps |
| latch nodes at 0.3 V | 90 ps |
| latch nodes 200 mV apart | 188 ps |
| q at mid-rail | 230 ps |

Regeneration alone takes about 100 ps.

## What the present StrongARM does

Each size was swept at ss with the others held, and the fastest set that keeps the offset sigma and the capacitances in bounds was kept. The latch nfets, the latch buffers and the q pull-downs are nfet_01v8_lvt. The latch pfets have the shortest gate for the lowest threshold. The 40 um tail keeps the pair sources within 40 mV of vdd, and the clock inverter is skewed so that clock_bar falls fast. The pair is 22.2/0.18 um, 4 um2 as in the double-tail. In an earlier sizing a 0.15 um pair of the same area decided about 10 ps sooner, but `benches/blocks/slicer_offset.sp` gave it 6.2 mV of offset sigma at ss.

You may try these changes again. They were measured and left out.

| change | effect at ss |
|---|---|
| pair bulk on the tail, latch pfets in their own wells | 6 ps sooner, the common-mode dip at the inputs during the reset almost doubled |
| middle nodes only equalised, not grounded | one wrong 5 mV decision at 0.25 V in the resolve bench, and about 8 mV of the last decision left on the inputs at the next edge |
| 2 um lvt q pull-downs instead of 1.5 um | 5 ps sooner, 4 mV of hysteresis at ff |

## Results

Decision times are the slowest 5 mV decision from `benches/blocks/slicer_resolve.sp`. The offset sigma and the largest hysteresis come from ten mismatch samples in `benches/blocks/slicer_offset.sp`. Kickback is the largest input disturbance within 240 ps of the edge for a 5 mV input at 0.35 V.

| corner | 0.25 V | 0.35 V | 0.55 V | offset sigma | hysteresis | kickback differential | kickback common | supply current |
|---|---|---|---|---|---|---|---|---|
| tt | 187 ps | 193 ps | 225 ps | 4.5 mV | 0.6 mV | 23 mV | 121 mV | 333 uA |
| ss | 232 ps | 236 ps | 265 ps | 4.8 mV | 0.9 mV | 12 mV | 115 mV | 338 uA |
| ff | 145 ps | 147 ps | 170 ps | 4.4 mV | 2.3 mV | 25 mV | 134 mV | 343 uA |
| ss_cold | 324 ps | 341 ps | 586 ps | 4.1 mV | 0.4 mV | 3 mV | 66 mV | 271 uA |

The input capacitance is 12 fF with clk low and 34 to 35 fF with clk high at every corner. The clock pin is 20 to 21 fF with clk low and 25 to 26 fF with clk high, and draws the charge of 27 to 28 fF on a rising edge.

The differential kickback is larger than the double-tail's, because the middle nodes swing from rail to rail under the pair. Most of it comes after the decision, and behind 2.5 kOhm and 50 fF about 1 mV of it is left at the other slicer's edge half a period later.

## Decision

The slicer stays a StrongARM as the specification names it, and the 236 ps at ss stands as a missed plan budget rather than a lane failure. At ss_cold it decides within a 500 ps UI at 0.25 V and 0.35 V. At 0.55 V, above the preamp's output common mode, it takes 586 ps there, so keep the preamp's output within its design range of 0.36 to 0.43 V.
