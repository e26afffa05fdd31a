# Front end schematic changes that the layout forced

The front end layout in `layout/frontend.py` draws the preamp and the slicer device for device from `spice/preamp.spice` and `spice/slicer.spice`. A few things could not be drawn as the schematics stated them, so each schematic now states what is drawn, except where the table says otherwise. The sizes, finger counts and segment weights are otherwise unchanged.

| block | device | before | as drawn | why |
|---|---|---|---|---|
| preamp | `xseg_n0`, `xseg_p0`, `xseg_extra` | l=0.249 | l=0.245 | The drawing grid is 5 nm. 0.245 um stays inside the 0.18 to 0.25 um length bin of the pair. |
| preamp | `xthreshold_load` | one piece of w=0.35 l=400 | twenty pieces of l=20 in series | A 400 um straight resistor does not fit the block. The pieces are joined in met1 at alternate ends. |
| preamp | `xsense_p`, `xsense_n` | one piece of w=0.35 l=86 each | four pieces of l=21.5 each | As above. |
| preamp | `xstring_mid` | one piece of w=1 l=84 | four pieces of l=21 | As above. |
| slicer | `xclock_p` | w=6, one finger | w=6, two fingers of 3 um | The two fingers sit either side of the slicer's axis, so the clock inverter loads both halves alike. |
| slicer | `xequalise` | one 1 um device | `xequalise_p` and `xequalise_n`, 0.5 um each | One device cannot sit on the axis. Each half is drawn on its own side with drain and source exchanged, so both latch nodes see the same wiring. |
| both | slicer `xclock_n` and `xtail`, preamp `xtail`, `xpair_n` and `xpair_p` | one device each, fingers sharing their drains | the same fingers in two halves, with taps between | Not changed in the schematic. LVS merges the halves, and only the junction areas differ, which the extracted netlist carries. |

## Resistor pieces

Each piece of a res_high_po carries its own two contact heads. A resistor cut into n pieces therefore gains n - 1 pairs of heads, which the schematic now simulates too. The body length stays the one that was designed, so each value rises by 2 to 4%. At tt the 400 um reference load reads about 3% higher, and the string's middle segment about 3.4% higher.

Magic extracts the 0.35 um and 1.41 um pieces as the kit's fixed-width devices `sky130_fd_pr__res_high_po_0p35` and `sky130_fd_pr__res_high_po_1p41`, while the schematic uses the scalable `sky130_fd_pr__res_high_po`. LVS treats them as the same device. Their models are not the same. The 1.41 um load agrees within 1%, but the 0.35 um model reads about 14% more per um than the scalable one, so the extracted sense resistors and reference load come out higher than in the schematic. The sense resistors are matched, so the output common mode does not move.

## Effect on the schematic figures

`python3 tools/run_deck.py benches/preamp_ac.sp --corner X` gives, after the change, a gain of 6.04, 5.36 and 6.14 and a bandwidth of 1.59, 1.13 and 2.35 GHz at tt, ss and ff. Before it gave 6.06, 5.38 and 6.16 and 1.62, 1.15 and 2.39 GHz. The slicer's 5 mV decision in `benches/blocks/slicer_resolve.sp` at 0.35 V stays at 193, 237 and 147 ps.
