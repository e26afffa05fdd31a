# Front-end capacitance at the receiver pad

The plan allows about 80 fF for the front end at each receiver pad, on top of 200 fF of pad and ESD. In `benches/blocks/rx_input.sp` the selector alone adds 25 to 29 fF at the pad in mission mode, but with the preamp behind it at code 64 the pad sees 124 to 141 fF over tt, ss, ff and ss_cold.

The cause is the input pair. Each side holds 88 fingers of 1.1/0.2 um plus the off segments, sized for gain and bandwidth at ss, and the inn side is held by vmid while the pad drives inp alone, so gate-to-drain capacitance is multiplied by about half the gain.

No fix is applied in the preamp. The figure belongs in the eye and return-loss budgets, which should take about 140 fF for the front end.
