# Slicer decisions remembered at ss

This note belongs to the double-tail slicer that stood in for a while. The current slicer is the StrongARM described in `slicer_strongarm_speed.md`, which kept the lessons below: it resets every internal node while clk is low, equalises the latch nodes, and loads both latch nodes equally at its output.

The first double-tail slicer precharged its latch through 1 um pfets gated by clk. Its resolve bench alternates the input sign, so q toggles on every edge, and it reported 5 mV decisions in about 205 ps at ss. A sweep that set q high or low first and then applied a small input showed that at ss the slicer reversed its previous decision for every input from -8 to +8 mV. A NAND latch tried as the output stage did the opposite and kept its previous decision over the same range.

Two causes were found. The precharge did not finish within the 500 ps low phase, because the integrating nodes stay high until the slow rising edge of the inverted clock resets them. At the next edge the latch node that had fallen was still about 20 mV below the other one at tt, and further at ss. The NAND latch loads its two inputs unequally, since the gate capacitance of each input depends on the state of the other input.

The fix widens the precharge pfets to 2 um, adds a 1 um pfet that shorts the two latch nodes while clk is low, and replaces the NAND latch by pull-ups and pull-downs that load both latch nodes equally, with a weak keeper. `benches/blocks/slicer_offset.sp` now measures each sample's threshold once after a high and once after a low decision, so memory shows up as hysteresis. Over ten samples the double-tail's largest was 2.1 mV at tt, 0.6 mV at ss, 3.7 mV at ff and 0.3 mV at ss_cold. The StrongARM's is 0.6 mV at tt, 0.9 mV at ss, 2.3 mV at ff and 0.4 mV at ss_cold in the same deck.
