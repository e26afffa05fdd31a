# Preamp trim weight drifting at the cold corner

The first replica bias hung a resistor string under a diode-connected threshold device at vdd and took the replica gate one string segment lower. At ss_cold it gave 1.02 mA of tail against 1.49 mA at ss, and the pair's gm/ID rose from 6.2 at ss to 9.8 at ss_cold. The trim's weight follows ID/gm, so a code found at 125 C would have been worth a third less at -40 C.

The cause is that the overdrive was a fixed fraction of vdd less the threshold device's |VGS|. That difference shrinks by about a quarter at -40 C, where |Vth| is 0.2 V higher, so the overdrive fell exactly where it had to rise. The threshold device also ran at a density that moved it out of weak inversion.

The fix takes the overdrive as the top segment of a resistor string on vdd, 0.222 V at 1.71 V, and hangs the threshold device below that node at low density, fed by a resistor for start-up and by an NMOS that follows the replica current. The replica's |VGS| is then |Vth| plus a fixed overdrive. In `benches/blocks/preamp_cm.sp` the pair's gm/ID is 6.15 at ss and 6.76 at ss_cold, and in `benches/blocks/preamp_trim.sp` the LSB is 0.941 mV at ss and 0.862 mV at ss_cold, 8% apart.
