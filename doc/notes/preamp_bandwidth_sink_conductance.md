# Preamp bandwidth at ss held back by its sinks

The preamp should give a gain of at least 5 and 1.4 GHz at ss in `benches/preamp_ac.sp`, loaded by both StrongARM slicers. As built it gives 5.38 and 1.15 GHz. Three recorded attempts on a copy of the block raised the tail current by 25 to 30% and retuned the sinks and loads, each run at tt, ss, ff and ss_cold with the same deck.

| attempt | change | gain at ss | bandwidth at ss |
|---|---|---|---|
| 1 | tail 88 to 110 fingers | 4.85 | 1.42 GHz |
| 2 | tail 114 fingers, 16/0.3 um sinks, longer loads | 4.87 | 1.47 GHz |
| 3 | tail 114 fingers, 30/0.4 um sinks, loads l 13 um | 5.07 | 1.31 GHz |

None meets both limits, so the block keeps its first sizing and the row `preamp_bandwidth` stays pending with its best figure of 1.15 GHz at gain 5.38.

The output node carries 126 fF at ss. The slicer held in evaluation adds 35 fF, the resetting slicer 13 fF, the wire 10 fF and the preamp itself 69 fF. More tail current raises the pair's gm, but the sinks then carry more current at a 0.38 V drain. They sit close to triode and their output conductance of 0.5 to 0.6 mS grows beyond the load's 0.37 mS. A narrower sink cuts capacitance but loses gain to that conductance. A longer sink keeps the gain but puts the capacitance back.

A fix has to take current out of the sinks or let them run with more drain voltage. You can do that by scaling the pair's width together with the trim segments, or by letting the slicers accept a higher input common mode.
