# Preamp common mode set by a replica branch

The first common-mode loop did not look at the outputs. A replica branch carried one eleventh of a side's current into eleven loads in series and a one-finger copy of the sinks, and an amplifier held that branch at the target while the real sinks followed its gate. Sixteen mismatch samples of that netlist at tt put the output common mode anywhere from 0.32 to 0.52 V.

The cause is the share of current that the sinks carry. About 85% of each side's current flows in its sink and the loads are 2.4 to 3.4 kohm, so a 1% difference between the replica and a side moves the output by 30 to 40 mV. A one-finger replica sink is too small to match its eleven-finger copy that closely.

The fix senses the outputs through two 80 kohm resistors and drives the same sinks from the sensed common mode, so that only the amplifier's own offset is left. In `benches/blocks/preamp_mismatch.sp` sixteen samples now stay between 0.36 and 0.43 V at tt, ss, ff and ss_cold. The sense resistors cost about 2% of gain, and after a 50 mV supply step in `benches/blocks/preamp_startup.sp` the loop comes back within 2 mV in 10 ns or less with at most 6% overshoot.
