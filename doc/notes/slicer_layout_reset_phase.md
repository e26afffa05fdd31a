# Slicer too slow to reset after extraction

The drawn slicer passes DRC and LVS. With its first sizes its extracted netlist decided 5 mV at 0.35 V common mode at tt and ff, but it took 425 ps at tt and 282 ps at ff in `benches/slicer_decision.sp`, against 198 ps and 147 ps for the schematic. At ss it kept q low through every edge, so it printed `wrong_decisions = 4` and no `decision_ps`. At tt it also failed with 3 mV, where the schematic decides 1 mV. The section on sizing for the drawn loads below shows how three pairs of widths fixed this. The figures come from `signoff run signoff/frontend.toml`, bench `slicer`, with the slicer extracted.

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

## Sizing for the drawn loads

The drawing above keeps its placement. Three pairs of widths, changed alike in `spice/slicer.spice` and in `layout/frontend.py`, now fit the slicer to its drawn loads, and the extracted slicer decides every 5 mV and 2 mV input right at tt, ss and ff while the input changes sign at every edge. At ss it leans against its last decision, so an input that keeps its sign and lies below about 15 mV is read 1, 0, 1, 0 (`slicer_memory_calibration_window.md`).

| device | before | now | why |
|---|---|---|---|
| `xreset_lp`, `xreset_ln` | 0.7 um | 1.4 um | At ss the latch node that won still sat at 0.25 V 50 ps before the next edge. |
| `xbuffer_pp`, `xbuffer_np` | 0.5 um | 1 um | Even with the wider latch reset, the buffer output that fell was back at only 1.2 V at the next edge at tt, and its rise pushed the next decision the way of the last. |
| `xreset_mp`, `xreset_mn` | 1 um | 0.6 um | The lighter middle nodes decide about 70 ps sooner at ss once drawn. 0.5 um was 10 ps faster still, but it raised the hysteresis at ss from 0.9 to 1.5 mV. |

Each attempt below ran `benches/slicer_decision.sp` on an extracted netlist, at 5 mV and again with the inputs cut to 2 mV. The first row is the drawing as it was. In the next four rows the widths were scaled in its extracted netlist, and in the others the variant was drawn, extracted and checked by LVS. Widths are in um, and a dash means the row was not run at 2 mV.

| latch reset | buffer pull-ups | clock pfet | middle reset | 5 mV at tt, ss, ff | 2 mV at tt, ss, ff |
|---|---|---|---|---|---|
| 0.7 | 0.5 | 6 | 1 | 425, wrong, 282 ps | - |
| 1.4 | 0.5 | 6 | 1 | 371, 431, 277 ps | wrong at tt |
| 0.7 | 1 | 6 | 1 | 363, wrong, 277 ps | - |
| 0.7 | 0.5 | 12 | 1 | 373, wrong, 278 ps | - |
| 1.4 | 1 | 6 | 1 | 356, 430, 276 ps | 377, 466, 297 ps |
| 1.4 | 0.7 | 6 | 1 | 360, 437, 275 ps | wrong at ss |
| 1.4 | 0.5 | 9 | 1 | 365, 453, 277 ps | wrong at ss |
| 2 | 0.7 | 9 | 1 | 359, 436, 277 ps | 379, 470, 299 ps |
| 1.4 | 1 | 6 | 0.7 | 349, 376, 273 ps | 365, 384, 291 ps |
| 1.4 | 1 | 6 | 0.5 | 336, 353, 271 ps | 346, 359, 286 ps |
| 1.4 | 1 | 6 | 0.6, kept | 343, 362, 272 ps | 356, 368, 289 ps |

A wider clock pfet did not help. With 9 um the clock pin grew by 4 fF and the schematic lost 5 ps at ss, so it stays at 6 um. Drawing the p row below the n row took only 0.4 fF off each latch node and made the slicer slower, at 348, 365 and 278 ps, so the rows keep their order. The wider buffer pull-ups raise the buffers' threshold and cost the schematic about 3 ps. The lighter middle nodes win most of it back, so the schematic decides 3 ps sooner at ss and up to 3 ps later at tt and ff than before, at every common mode of the resolve bench. The clock pin, the supply current and the kickback stay within 1 fF, 1% and 1 mV of their earlier values. With the sign alternating, the extracted slicer also decides 1 mV right at every corner, in 362, 372 and 302 ps.

## Results

The extracted figures come from `signoff run signoff/frontend.toml` with the slicer extracted. The schematic figures come from `python3 tools/run_deck.py` on `benches/blocks/slicer_resolve.sp` and `benches/blocks/slicer_offset.sp`, with the figures before the change in brackets.

| corner | extracted 5 mV decision | wrong decisions | schematic 5 mV decision at 0.35 V | offset sigma | largest hysteresis |
|---|---|---|---|---|---|
| tt | 343 ps | 0 | 194 ps (193 ps) | 4.3 mV (4.5 mV) | 0.6 mV (0.6 mV) |
| ss | 362 ps | 0 | 234 ps (237 ps) | 4.5 mV (4.8 mV) | 0.8 mV (0.9 mV) |
| ff | 272 ps | 0 | 148 ps (147 ps) | 4.2 mV (4.4 mV) | 2.2 mV (2.3 mV) |

## What is left

The extracted slicer decides alternating inputs right at every corner, but it still takes 272 to 362 ps against the 200 ps of the row `slicer_decision`, which stays pending. Without its wiring it decides in about 197 ps at tt, so the rest is the 20 fF on each latch node and the 16 fF on each middle node. To go further you can draw the latch, its reset devices and the buffers as one tight group so that the latch nodes reach fewer channels, which the drawing's channel per row does not allow. The lane can take the slicer's extracted netlist, since its data at the slicer are far larger than the slicer's memory and the deserialiser samples q a whole clock period after the edge.
