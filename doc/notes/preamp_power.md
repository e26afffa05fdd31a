# Preamp current above its budget

The plan gives the preamp, its replica bias and both slicers about 2.5 mW at tt. In `benches/preamp_ac.sp` the preamp alone draws 2.76 mA at tt (5.0 mW), 1.79 mA at ss, 4.29 mA at ff and 2.53 mA at ss_cold.

The current is set at ss. Gain 5 with 1.4 GHz into the slicer and wire loads needs a gain-bandwidth of about 8 GHz with margin, which takes a 1.65 mA tail at ss (125 C). The replica holds the overdrive constant so that the trim's weight holds over temperature, and at the same overdrive the pair draws 2.57 mA at 27 C and 4.00 mA at ff, -40 C. Most of that current flows in the output sinks.

No fix is applied. A tail that stays near 1 mA over temperature would either miss the gain at ss or let the trim weight drift by about a third between the temperature ends. The preamp alone is 2.5 mW over the line that was meant to cover the slicers too, which adds about 1.3 pJ/bit to the lane against the specification's 24 pJ/bit.
