# Link model judged the wrong bit on an asymmetric pulse

The first statistical eye took the decided bit at a sampling instant to be the one whose pulse peak lay nearest. The hand-made tt pulse rises in about 250 ps and decays with a 500 ps tail, so its peak sits 650 ps after the slot start while its eye is centred near 500 ps. At an instant 300 ps into a bit the rule picked the bit before it, whose cursor there is 63 mV against 121 mV for the bit actually being decided. Lanes sampled early in their eye then showed error rates near one half, and the model's eye centre for the `skew` scenario sat 5 codes late.

The fix takes the bit with the largest cursor at the instant. A count of decision errors per deskew code against the transmitted stream then showed errors only in the one or two codes between eyes, where the logic's own checker also fails.
