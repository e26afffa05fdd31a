# Slicer too slow to reset after extraction

The drawn slicer passes DRC and LVS, and its extracted netlist decides 5 mV at 0.35 V common mode at tt and ff, but it takes 425 ps at tt and 282 ps at ff in `benches/slicer_decision.sp`, against 198 ps and 147 ps for the schematic. At ss it keeps q low through every edge, so it prints `wrong_decisions = 4` and no `decision_ps`. At tt it also fails with 3 mV, where the schematic decides 1 mV. The figures come from `signoff run signoff/frontend.toml`, bench `slicer`, with the slicer extracted.

## Cause

The low half of the clock no longer resets the slicer in time. The wiring adds 33 fF to `clock_bar`, 20 fF to each latch node and 7 fF to each buffer output. At tt the latch node that won the last decision reaches ground about 100 ps later than in the schematic, and the 0.5 um pull-up of the buffer that fell has only brought its output back to 0.98 V when the next edge comes, and to 0.28 V at ss. The set pfet on that side is still partly on, and the buffer output, rising at the moment of the edge, pushes charge into its own latch node through the wiring between them. The next decision then leans the way of the last one.

Three checks on extracted netlists support this. Without its wiring capacitance the slicer decides in 197 ps at tt. In an earlier drawing that failed at tt, wiring made exactly symmetric in simulation still gave wrong decisions, so this is no mismatch, while moving only the 1.25 fF between each latch node and its buffer output to ground made every decision right. At ss, a quarter less capacitance on the two latch nodes alone is enough for correct decisions in the present drawing, in 441 ps.

## What was done

| step | result, at tt unless the row says |
|---|---|
| first drawing, one channel per row, tracks in order of first use | wrong; 20 to 40 mV needed, latch nodes at 34 fF |
| mirrored placement about the clock inverter, pairs sharing tracks | wrong; couplings to clk and clock_bar differ by up to 0.7 fF between sides |
| latch, buffer and output nets split at the axis and crossed over, one net on met3 and one on met4 | couplings equal within 0.3 fF, still wrong |
| output stage on rows of its own, supplies taken down to tracks under the rows, columns kept near the axis | wrong at 10 mV, right at 20 mV |
| buffers placed away from the gates of their own latch node, the buffer outputs' columns moved out | wrong at 5 mV with 0.37 fF left between latch node and buffer output |
| the whole clock inverter moved into the p row, so that clk stays inside one row | right at 5 mV at tt and ff, wrong at ss |

Three further drawings were tried and set aside. With the clock inverter at the ends of the p row the slicer did no better, and with the p row first it lost tt again. With the output stage moved into the two core rows at their outer ends, so that the latch nodes reach only two channels, it decided right at tt in 546 ps and at ss in 556 ps but wrong at ff, where the buffer outputs then couple into the latch and middle nodes. Moving the buffer outputs' tracks above all others made that drawing lose tt as well. The block keeps the last row of the table, which passes at two corners and decides faster.

## What is left

Keep the slicer's schematic in the lane until the extracted slicer decides 5 mV at ss. You can draw the latch, its reset devices and the buffers as one tight group so that the latch nodes lose a quarter of their wiring, which the drawing's channel per row does not allow. Or the slicer's owner can size the latch reset and the buffer pull-ups for the drawn loads, and check hysteresis again with `benches/blocks/slicer_offset.sp`. The rows `slicer_decision` and `slicer_correct` of `signoff/frontend.toml` stay pending until then.
