# Preamp load drop with resistor-only loads

With the tail from the constant-overdrive replica, the pair current follows mobility. It is 1.65 mA at ss (125 C), 2.36 mA at ss_cold, 2.57 mA at tt and 4.00 mA at ff. In `benches/blocks/preamp_cm.sp` the second half of each run turns the output sinks off and scales both loads so that the whole pair current sets the output at 0.38 V at ss. The output common mode then rises to 0.49 V at tt, 0.50 V at ss_cold and 0.64 V at ff, above the 0.45 V that the PMOS-input slicers can take at ss_cold, and the gain is only 2.1 at ss.

The cause is that a resistive load ties gain to its own drop. The gain is gm/ID times the drop, and gm/ID is about 6.2 at ss, so a gain of 5 needs 0.8 V across the load while the slicers need the output below 0.45 V.

The fix puts an NMOS current sink beside each load. The sinks carry most of the pair current (0.69 mA a side at ss, 1.79 mA at ff), so the loads can be sized for gain (2.4 kohm at tt) while a common-mode loop holds the output between 0.38 and 0.42 V at every corner. The same deck's first half gives the design's figures.
