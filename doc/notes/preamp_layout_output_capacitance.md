# Preamp bandwidth after extraction

The extracted preamp keeps its gain, 6.04 at tt, 5.38 at ss and 6.13 at ff, but its bandwidth falls to 0.98, 0.70 and 1.43 GHz in `benches/preamp_ac.sp`, against 1.59, 1.13 and 2.35 GHz for the schematic. Both slicers in that deck are extracted too. The figures come from `signoff run signoff/frontend.toml`, bench `preamp`.

The cause is the wiring on `outp` and `outn`. The schematic's bench allows 10 fF of wire on each output, while the drawn outputs carry 37 fF on `outp` and 44 fF on `outn`, on top of the 126 fF that the devices and slicers already put there at ss. With the preamp's own wiring removed from the extracted netlist the bandwidth at ss is back at 1.08 GHz, so the layout, not the devices, costs the rest.

Each side of the input pair has 72 fingers of 1.1 um, and every drain strip sits between two tail strips. In the first drawing each strip rose in met1 to a track above the row, and the drain stubs ran beside the tail stubs for their whole length. That alone coupled 25 fF from each output to the tail. The changes in the table, each kept, brought the wiring on `outp` from 153 fF to 37 fF.

| change | wiring on outp | bandwidth at ss |
|---|---|---|
| first drawing, tracks in one long channel per row and a spine at the right | 153 fF | 0.34 GHz |
| nets packed into short tracks, joined between rows by met3 columns inside their spans | 53 fF | 0.64 GHz |
| strips up to 1.2 um strapped in li, met1 starting above the diffusion | 52 fF | 0.63 GHz |
| tail strips of the pair and ground strips of the n-row taken down to a track under the row | 35 fF | 0.69 GHz |
| supply columns moved to the ends of their spans, other columns at a 1 um pitch | 37 fF | 0.70 GHz |

The row `preamp_bandwidth` of `signoff/frontend.toml` therefore stays pending at tt and ss. To go further you would have to bring the drains of the pair together on a short strap right above the fingers, or stack the two halves of each side so that the output tracks get shorter. Both change the drawing more than a few lines. The bandwidth row of the schematic in `signoff/purlin.toml` misses at ss already, as `preamp_bandwidth_sink_conductance.md` explains.
