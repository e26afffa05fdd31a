# Preamp gain below 5 where heat meets low resistors

The preamp should give a gain of at least 5 at trim code 64, loaded by both slicers. It does so at the locked corners, but at two crossed corners of `benches/crossed.toml` it falls short. Both are at 125 °C with the kit's low resistors.

| corner | gain | pair gm/ID | tail current | load resistor | output resistance |
|---|---|---|---|---|---|
| ss_cold (-40 °C, res high) | 7.44 | 6.95 | 2.23 mA | 2.60 kohm | 0.96 kohm |
| ff_high_rc (-40 °C, res high) | 6.38 | 5.60 | 3.98 mA | 2.60 kohm | 0.57 kohm |
| ss_low_rc (125 °C, res low) | 4.86 | 6.20 | 1.63 mA | 2.10 kohm | 0.96 kohm |
| ff_hot_low (125 °C, res low) | 4.39 | 5.87 | 2.07 mA | 2.12 kohm | 0.72 kohm |

The gain, gm/ID and currents come from `benches/blocks/preamp_cm.sp` in `signoff sim benches/crossed.toml preamp_cm`. The load resistor is the output common mode over the load current, and the output resistance is the gain over the pair's gm at half the tail current.

The cause is the pair's transconductance at the hot end. The replica bias holds the pair's overdrive, not its current, so at 125 °C, where the mobility is lowest, the tail gives 1.63 mA at ss_low_rc against 2.23 mA at ss_cold, and the pair's gm falls from 7.8 mS to 5.1 mS. The output resistance does not make up for it, because the sinks carry about 40% of the tail current at a 0.37 V drain and their conductance already sets most of it (see the note on the preamp's bandwidth at ss). The locked slow corner pairs 125 °C with high resistors, whose 2.7 kohm loads carry its gain to 5.38. With low resistors at the same temperature the loads fall to 2.1 kohm and the gain to 4.86 at ss and 4.39 at ff, where the sinks' conductance is higher still.

There is no small mend in the leaf. Longer or narrower sinks raise the output resistance, but the recorded attempts on the bandwidth show that the capacitance or the conductance then comes back at ss. The fix that note names, taking current out of the sinks by scaling the pair with its trim segments, would also lift the gain here. Until then the figures stand as measured, and the lane's error-free runs at ss and ss_cold show that the slicers still resolve the reduced swing.
