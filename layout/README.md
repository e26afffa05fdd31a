# Front end layout

`layout/frontend.py` draws the receiver's front end on SKY130 with gdstk: the trimmed preamplifier and the StrongARM slicer as leaf cells, and a `frontend` cell that places the preamp with its two slicers. Each leaf is drawn device for device from its schematic in `spice/`, and its top cell carries the schematic's name and port labels, so Magic and netgen can compare the two.

![Front end layout](../doc/plots/frontend_layout.png)

## Cells

| cell | schematic | size | area | devices drawn |
|---|---|---|---|---|
| `preamp` | `spice/preamp.spice` | 105.1 x 73.2 um | 7692 um² | 99 after LVS merges parallel fingers and series resistor pieces |
| `slicer` | `spice/slicer.spice` | 34.3 x 45.7 um | 1570 um² | 27 |
| `frontend` | none, placement only | 144.2 x 96.4 um | 13911 um² | the preamp and two slicers, not wired to each other |

The areas of the leaves are the figures `preamp.area_um2` and `slicer.area_um2` of the lvs check. The `frontend` cell is there for the picture and the area. Its slicers are not connected to the preamp, so it is not checked.

## How the cells are drawn

Each cell is a stack of rows. A row holds devices side by side, and every terminal leaves its device as a straight met1 stub that rises to a met2 track in the channel above the row. Nets that appear in more than one row are joined by straight met3 columns. There is no router beyond that.

The drawing functions are small and each draws one kind of device.

| function | draws |
|---|---|
| `Row.mos` | a MOSFET of any finger count, sources on the outer strips, gates joined by a poly bar under the diffusion, with its own implant and lvtn where asked |
| `Row.tap` | a p+ tap to the substrate or an n+ tap inside a well |
| `Row.well` | an n-well for the devices that follow, tied to its body net |
| `Row.resistor` | a res_high_po as straight pieces with their contact heads, joined in met1 at alternate ends |
| `Row.mim` | a cap_mim_m3_1 with its met3 bottom plate and met4 top plate brought down to met1 |
| `finish` | the channels, the met3 columns and the port labels |

A few rules keep the wiring light where it matters.

- The slicer is mirrored about its axis, the p side on the left and the n side on the right. A net pair whose nets reach both sides, such as the latch nodes, is split at the axis and crossed over there, one net on met3 and one on met4, so each latch node sees the same neighbours.
- Nets named as sensitive keep the track above theirs empty.
- Strips up to 1.2 um tall are strapped in li alone, and their met1 starts above the diffusion.
- A row's floor net, such as the pair's tail or the ground of an n row, runs on a met2 track under the row, so its stubs never run beside the signal stubs.
- The preamp's outputs are kept short. Each output half of the pair joins its drains on a met1 strap just above the fingers and raises one stub, the second halves sit in a row of their own above the first, the row of switches and sinks lines its devices up at their tops, and the loads are lifted level with the sense resistors.
- The slicer's reset devices and buffer pull-ups take their widths from constants at the top of `layout/frontend.py`, which must match `spice/slicer.spice`.

The layout forced six small changes in the schematics, which `doc/notes/frontend_layout_schematic_changes.md` lists.

## How to run

| step | command | time |
|---|---|---|
| draw the three cells into `build/layout/` | `python3 layout/frontend.py` | 2 s |
| check DRC, LVS, extraction, the rows and the fault | `signoff run signoff/frontend.toml` | about 15 s |
| extract one cell while drawing | `signoff extract signoff/frontend.toml preamp slicer` | 3 s |
| draw the picture above | `$PYTHON_EXE layout/plot_frontend.py` | 2 s |

`signoff extract` writes `build/extracted/preamp.spice` and `build/extracted/slicer.spice` and says whether LVS matches. Draw the GDS first, since `build/` is not committed.

## Results

The figures below come from `python3 layout/frontend.py` followed by `signoff run signoff/frontend.toml` in the `.ci/run` of commit 05d2d8d, which gave the same figures as the run made while drawing. Every check passed but two spec rows, which the last column names as pending. With those two rows in `signoff/pending` the same run ends SIGNOFF OPEN. All simulated figures are from the extracted netlists, the preamp loaded by both extracted slicers.

| check or row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | | | | pass, both cells |
| LVS, Magic and netgen | match | | | | pass, 99 and 27 devices |
| wiring capacitance (`pex`) | | | | | 635 fF in the preamp, 169 fF in the slicer |
| preamp gain at code 64 (`preamp_gain`) | at least 5 | 6.04 | 5.38 | 6.13 | pass |
| preamp -3 dB bandwidth (`preamp_bandwidth`) | at least 1.4 GHz | 1.03 GHz | 0.74 GHz | 1.50 GHz | pending |
| slicer 5 mV decision (`slicer_decision`) | at most 200 ps | 343 ps | 362 ps | 272 ps | pending |
| wrong slicer decisions (`slicer_correct`) | 0 | 0 | 0 | 0 | pass |
| planted fault, trim segment of bit 4 with 3 fingers | caught | | | | caught by `lvs:preamp` |

The schematic gives 1.59, 1.13 and 2.35 GHz for the preamp and 198, 238 and 152 ps for the slicer in the same decks. The drawn wiring costs the preamp its bandwidth, as `doc/notes/preamp_layout_output_capacitance.md` explains. The slicer's reset devices and buffer pull-ups are sized for its drawn loads, so the extracted slicer decides right at every corner but more slowly than the schematic, as `doc/notes/slicer_layout_reset_phase.md` explains.
