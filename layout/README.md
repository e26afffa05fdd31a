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
| extract both cells and merge their parallel fingers for the lane's benches | `python3 tools/merge_extracted.py` | 4 s |
| draw the picture above | `$PYTHON_EXE layout/plot_frontend.py` | 2 s |

`signoff extract` writes `build/extracted/preamp.spice` and `build/extracted/slicer.spice` and says whether LVS matches. Draw the GDS first, since `build/` is not committed.

## Merged netlists

Magic extracts one transistor a finger. The preamp comes out of `signoff extract` with 378 transistors where its schematic has 61, and the slicer with 44 where its schematic has 27. Each of the kit's transistor cards adds internal nodes of its own, so a bench that simulates the front end finger by finger solves a far larger matrix than the circuit needs. `tools/merge_extracted.py` runs `signoff extract signoff/frontend.toml preamp slicer`, merges each netlist and writes it to `build/extracted/merged/`. `signoff/purlin.toml` and `signoff/review.toml` name the merged netlists with the `extracted` key of each `[[cell]]`, so every bench of theirs that lists the preamp or the slicer simulates them. `signoff/frontend.toml` still judges Magic's own extraction.

The script merges devices that share their model, their four terminals and every instance parameter into one device whose `m` is the sum of theirs. A transistor that Magic extracted with drain and source the other way round joins its twins once its drain and source parameters are exchanged too, because the kit's transistor models are symmetric. The script sums `mult` beside `m`. The kit divides each device's mismatch by the square root of its `mult`, so a merged device keeps the spread of its fingers' average. Wiring capacitors between the same two nets are summed into one, and every other line stays as Magic wrote it. A device that differs in any parameter stays apart, such as an edge finger with its larger drain area.

| cell | devices from Magic | devices merged | transistors from Magic | transistors merged | capacitors |
|---|---|---|---|---|---|
| `preamp` | 416 | 115 | 378 | 77 | 708, none in parallel |
| `slicer` | 44 | 29 | 44 | 29 | 76, none in parallel |

signoff matches each merged netlist against its schematic as it matches Magic's, and it wants the merged netlist to hold at least half of the capacitance that Magic extracts from the layout. `make frontend` draws the cells and runs the script, and every make target that simulates the front end depends on it, so a merged netlist is made again whenever `layout/frontend.py` or a cell's schematic changes. The script stops with an error and writes nothing when a netlist is missing, a device line is garbled or a cell is not listed in `signoff/frontend.toml`.

Merging leaves the figures as they were and makes the benches faster. Under mismatch a seed draws other values from a merged netlist, since it has fewer devices to draw for, but the spread over many seeds stays the same. The table compares the `preamp` bench of `signoff/purlin.toml` at tt on both netlists, run with `signoff sim signoff/purlin.toml preamp --corner tt` with and without the `extracted` key on the layout that commit 0e57101 draws, and the same deck over 60 mismatch seeds at tt. All of it is the extracted layout, capacitance only.

| figure | Magic's netlist | merged netlist |
|---|---|---|
| gain at code 64 | 6.04176 | 6.04176 |
| -3 dB bandwidth | 1.0253 GHz | 1.0253 GHz |
| output common mode | 0.38821 V | 0.38821 V |
| ngspice CPU time of `benches/preamp_ac.sp`, one thread | 3.3 to 3.4 s | 1.2 to 1.4 s |
| gain over 60 mismatch seeds, mean and sigma | 6.01 and 0.22 | 6.06 and 0.19 |
| bandwidth over 60 mismatch seeds, mean and sigma | 1.03 and 0.07 GHz | 1.02 and 0.07 GHz |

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
