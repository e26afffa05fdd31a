# Drawn slicer alternates at ss and the calibration window reads inside

The drawn slicer remembers its last decision at ss. When its input keeps one sign and is smaller than about 15 mV, each decision leans against the one before, so the slicer reads 1, 0, 1, 0. In CAL mode at trim codes 55 and 73 the front end lies about 8 mV either side of zero, and the preamp gives the slicers only about 9 mV on the taps nearer the threshold. Both slicers then alternate there, and a reading of 8 or more ones in 15 decisions depends on where its window starts. The straight and swapped readings can differ with the offset 8 mV outside the ±6 mV window that the specification promises. Bench `cal_window` of `signoff/purlin.toml` shows it as row `cal_window_outside`, and the held run of `benches/slicer_decision.sp` shows it as row `slicer_held` of `signoff/frontend.toml`.

The slicer is left as it was, because each repair found makes the 5 mV decision at ss more than a tenth slower than the 362 ps recorded for row `slicer_decision`. Both rows stay in `signoff/pending`.

## What the benches give

These figures come from one `.ci/run` on a clean clone of 81ecdec, with the present drawing extracted: bench `cal_window` of `signoff/purlin.toml` and bench `slicer` of `signoff/frontend.toml`. That run took 1498 s on an 8-core Intel Xeon host at 2.6 GHz with an empty HOME and exited 0.

| corner | codes and offsets | `outside_differ` | held run wrong | alternating 5 mV decision |
|---|---|---|---|---|
| tt | 56 at +7.82 mV, 73 at -8.36 mV | 0 | 0 | 343 ps |
| ss | 55 at +8.05 mV, 73 at -8.04 mV | 4 | 4 | 362 ps |
| ff | 56 at +8.49 mV, 72 at -7.82 mV | 0 | 0 | 272 ps |

At ss code 55 both slicers read 1, 0, 1, 0 on the straight taps, giving both readings, and all zeros swapped. At code 73 they read all ones straight and alternate swapped.

## Cause

The slicer's reset does not finish within the low half of the slicer clock at ss.

- The clock inverter is skewed for a fast falling `clock_bar`, and its 6 um pfet raises `clock_bar` slowly. In the lane deck driven by an ideal fclk, the slicer clocks leave the deskew line with 20 to 80% edges of about 135 ps, and `sclk_b`'s low phase lasts 484 ps. The tail then shuts late, and its charge keeps flowing through the input pair into the middle nodes for the whole low phase.
- The 0.6 um middle resets fight that current, so the middle nodes reach only 0.2 to 0.4 V by the next edge. The node on the side that won also drains through its latch node's reset, so it ends lower, and the next decision leans the other way.
- Each decision kicks about 9 mV into a 2.5 kohm source through the input pair. The kick reverses only when the middle nodes are reset, late in the low phase, so a residue against the last decision is still on the input at the next edge.

The alternating inputs of the decision bench hid the fault, because a slicer that leans against its last decision decides an alternating input faster. With a low phase of 2.5 ns, long enough to reset every node, the same extracted slicer takes 446 ps at ss for 5 mV, against the 362 ps it shows at 1 GHz. That figure comes from a scratch deck run with `tools/run_deck.py`, with the same 2.5 kohm source as the decision bench and a clock period of 3 ns.

## Attempts

Each attempt was drawn in `layout/frontend.py` and `spice/slicer.spice`, extracted by `signoff extract`, merged and run in a scratch copy of the tree. Attempt 3 also passed the lvs check of `signoff run signoff/frontend.toml --only lvs`. The decision times come from `benches/slicer_decision.sp`, and the calibration readings come from bench `cal_window` or from the same lane deck driven by an ideal 1 GHz fclk.

| attempt | change | readings that can differ at ss | held run wrong at ss | 5 mV decision at tt, ss, ff |
|---|---|---|---|---|
| 1 | clock pfet 6 to 9 um, a 0.5 um equaliser between the middle nodes on each side | 2, the odd slicer alternates at both codes (ideal fclk) | 2 | 365, 416, 286 ps |
| 2 | clock pfet 12 um, the same equaliser | 0 (ideal fclk) | 0 | 369, 429, 288 ps |
| 3 | clock pfet 15 um, equaliser 1 um a side, cross-coupled pfets 15 um, tail 50 um, cross-coupled nfets 1.5 um, set pfets 4 um | 0 (bench `cal_window`) | 0 | 348, 412, 274 ps |

Attempt 3 mends the fault and keeps tt and ff within 2%, but at ss it decides in 412 ps, 14% slower than 362 ps, so it is left out. About 60 further sizings, scaled in the extracted netlists of attempts 2 and 3 and not drawn, never came below 404 ps at ss while their same-sign decisions held right from 4 mV with the slow clock edges of the lane. Every sizing that was faster alternated again, because a faster latch integrates its input for less time and leans more on what the reset leaves.

## What would mend it

The reset needs a `clock_bar` that rises early and fast in the low phase, and a memory-free slicer at ss then needs about 15% more speed than the present drawing gives. Halving the wiring between q, qb, the buffer outputs and the latch nodes took 40 to 45 ps off in the scaled netlists, so the compact redrawing of the slicer that design review row C6 asks for is where the speed lies. Draw it with the clock pfet and the middle equaliser of attempt 3.
