# Preamp bandwidth after extraction

The extracted preamp keeps its gain, 6.04 at tt, 5.38 at ss and 6.13 at ff, but in its first drawing its bandwidth fell to 0.98, 0.70 and 1.43 GHz in `benches/preamp_ac.sp`, against 1.59, 1.13 and 2.35 GHz for the schematic. Both slicers in that deck are extracted too. The figures come from `signoff run signoff/frontend.toml`, bench `preamp`.

The cause is the wiring on `outp` and `outn`. The schematic's bench allows 10 fF of wire on each output, while the first drawing put 37 fF on `outp` and 44 fF on `outn`, on top of the 126 fF that the devices and slicers already put there at ss. With the preamp's own wiring removed from the extracted netlist the bandwidth at ss is back at 1.08 GHz, so the layout, not the devices, costs the rest.

Each side of the input pair has 72 fingers of 1.1 um, and every drain strip sits between two tail strips. In the first drawing each strip rose in met1 to a track above the row, and the drain stubs ran beside the tail stubs for their whole length. That alone coupled 25 fF from each output to the tail. The changes in the table, each kept, brought the wiring on `outp` from 153 fF to 37 fF.

| change | wiring on outp | bandwidth at ss |
|---|---|---|
| first drawing, tracks in one long channel per row and a spine at the right | 153 fF | 0.34 GHz |
| nets packed into short tracks, joined between rows by met3 columns inside their spans | 53 fF | 0.64 GHz |
| strips up to 1.2 um strapped in li, met1 starting above the diffusion | 52 fF | 0.63 GHz |
| tail strips of the pair and ground strips of the n-row taken down to a track under the row | 35 fF | 0.69 GHz |
| supply columns moved to the ends of their spans, other columns at a 1 um pitch | 37 fF | 0.70 GHz |

## Shorter output wiring

Five further changes, each kept, brought the wiring down to 31 fF on `outp` and 35 fF on `outn`. Each figure comes from `signoff extract signoff/frontend.toml preamp`, and the bandwidths from `signoff run signoff/frontend.toml`, bench `preamp`.

| change | outp | outn | bandwidth at ss |
|---|---|---|---|
| the drawing above | 37 fF | 44 fF | 0.70 GHz |
| the drains of each output half joined on a met1 strap just above the fingers, with one stub to the channel | 36.5 fF | 40.4 fF | |
| the two loads lifted level with the tops of the sense resistors, so that their output stubs are 12.5 um shorter | 35.4 fF | 39.2 fF | |
| the second half of each side moved into a row of its own above the first, so each output track spans one half | 34.2 fF | 37.9 fF | |
| every device of the row of switches and sinks lined up at its top with the 3 um switch of bit 6, so the stubs from the short devices rise about 1.4 um instead of 4 um | 31.4 fF | 34.5 fF | 0.73 GHz |
| resistor stubs started at the top of their contact heads, and the left sense resistor turned so that its outp end sits nearest the axis | 30.7 fF | 34.5 fF | 0.74 GHz |

The preamp also became smaller, 105.1 by 73.2 um or 7692 um² instead of 9774 um², because the stacked pair row is half as wide.

One more change was tried and taken out. Drawing the sinks, the two large switches and the mirrors with fingers of 1 um or less shortened the stubs just as well, but it moved those devices into another size bin of the kit's models. The mirrors then set a different tail current, so the gain at ss fell to 5.12 while the bandwidth rose to 0.82 GHz. Keep each drawn finger as wide as the schematic's, since LVS accepts the narrower fingers and only the simulation shows the change.

## Results

| corner | gain | bandwidth | bandwidth of the first drawing | bandwidth of the schematic |
|---|---|---|---|---|
| tt | 6.04 | 1.03 GHz | 0.98 GHz | 1.59 GHz |
| ss | 5.38 | 0.74 GHz | 0.70 GHz | 1.13 GHz |
| ff | 6.13 | 1.50 GHz | 1.43 GHz | 2.35 GHz |

The preamp stays DRC and LVS clean, and the planted fault in its trim segment of bit 4 is still caught by LVS. The row `preamp_bandwidth` of `signoff/frontend.toml` stays pending at tt and ss. Of the 31 fF left on `outp`, 7 fF couples to the tail and 10 fF to vss, which includes the substrate under the tracks and the 35 um met3 column that joins the rows. A further drawing would have to shorten that column. Even with none of the preamp's own wiring the bandwidth at ss is only 1.08 GHz. The bandwidth row of the schematic in `signoff/purlin.toml` misses at ss already, as `preamp_bandwidth_sink_conductance.md` explains.
