# Offset bench over its CPU budget

The plan gives the offset bench under a CPU minute a sample, 30 CPU minutes for the 30 samples of a CI run. The first working version of `benches/offset.py` took about 4.4 CPU minutes a sample at tt, and with the extracted preamp and slicers about 5.7.

## Causes

- The DC sweep swept every one of the 128 codes over seven points with `rx_input`, both slicers and the ladder in the deck. A deciding slicer slows every operating point, and the sweep cost 40 to 88 CPU seconds.
- Each bisection step was a 3 ns transient with two slicer decisions, and the two slicers alone were bisected one after the other, about 30 transients.
- The extracted preamp comes from Magic as one device a finger, some 370 transistors in place of about 60, so every point and every transient costs about four times more than on the schematic.

## Fixes

| part | change |
|---|---|
| draws | The preamp and the ladder come first in every deck, so the sweep can leave out `rx_input` and the slicers without changing any device's mismatch draw. ngspice draws the mismatch in the order of the instances, which a run with two slicers swapped in order confirmed. |
| sweep | Each code is swept over two points one step apart, around the straight line between the end codes' nulls, and its null is read from the line through them. A null more than 3 mV beyond the pair is swept again over the whole range. |
| transients | Both clocks start low, and each slicer makes one decision from its reset state in a 1.3 ns run. The two slicers alone are bisected together, each on its own input source. |
| confirmation | The front end is bisected within 5 mV of the tables' prediction at the chosen code, and the starting code is bisected only when the loop moved away from it. |

On the schematic at ff a sample now costs about 55 CPU seconds, against 87 before. The cost a sample with the extracted front end is recorded in the README from the CI run.
