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

## Solver settings and shorter even runs

A second round made the bench about a quarter cheaper at tt and ff and a sixth cheaper at ss, and no printed figure moved. Every run below is a run of `benches/offset.py` on the netlists of the CI run at 05d2d8d, with the extracted preamp and slicers, one ngspice thread a run and three runs side by side.

| part | change |
|---|---|
| sweep | The sweep decks use the KLU solver. In HSPICE mode ngspice solves every point of a DC sweep from scratch, and at 27 C and -40 C the direct Newton attempt fails at many points before dynamic gmin stepping solves them, at half the codes sweep's points at tt sample 1 and four fifths at ff sample 1. When more than 15% of the end sweeps' points needed gmin stepping, the codes sweep skips the direct attempt with `.option noopiter`. Below that share the attempt pays, because it converges in about 37 iterations where gmin stepping can take 100. The end sweeps reach ±90 mV, where the attempt fails more often than near the nulls, so a lower share sent tt sample 3 and ff sample 6 to gmin stepping and made their codes sweeps two to three times as dear. |
| transients | A bisection of the even slicer alone stops 50 ps after its read, at 0.8 ns instead of 1.3 ns. The time steps up to the read stay the same, and every read voltage of the front-end runs of sample 1 at tt, ss and ff came out bit for bit as before. |

Either way of solving the sweep gives the same nulls within 0.00002 mV. Twelve samples print every figure as the CI run did, to all six digits, whichever way their codes were swept. Sample 10 is the one where the loop moved the code.

| sample | code | before_mv | after_mv | drift_mv | slicer_even_mv | slicer_odd_mv |
|---|---|---|---|---|---|---|
| tt 1 | 64 | 2.82 | 2.82 | 3.23 | +1.70 | +4.63 |
| tt 2 | 64 | 0.59 | 0.59 | 1.12 | +3.69 | -0.53 |
| tt 3 | 64 | 3.81 | 3.81 | 4.22 | -4.75 | +5.80 |
| tt 7 | 64 | 3.34 | 3.34 | 3.51 | +3.93 | -0.29 |
| tt 10 | 60 | 9.20 | 4.42 | 4.71 | -12.83 | +4.16 |
| ss 1 | 64 | 3.12 | 3.12 | 0.76 | -0.41 | +0.88 |
| ss 2 | 64 | 0.71 | 0.71 | 5.71 | +1.23 | -4.98 |
| ss 10 | 60 | 10.02 | 5.29 | 3.22 | -17.40 | +0.06 |
| ff 1 | 64 | 2.71 | 2.71 | 2.77 | +1.82 | +6.15 |
| ff 2 | 64 | 0.47 | 0.47 | 1.11 | +3.93 | -0.18 |
| ff 6 | 64 | 1.74 | 1.74 | 1.10 | -0.88 | -4.28 |
| ff 10 | 60 | 8.80 | 3.44 | 4.67 | -9.55 | +6.62 |

The old and the new bench ran sample 1 side by side, because the same deck costs up to 30% more or less from one run to the next on the shared machine. The slicer deck did not change, so its row shows that spread.

| CPU seconds, sample 1 (tt / ss / ff) | before | after |
|---|---|---|
| end sweeps | 36 / 17 / 45 | 26 / 13 / 29 |
| codes sweep | 81 / 35 / 128 | 33 / 28 / 48 |
| slicers | 45 / 34 / 58 | 42 / 38 / 57 |
| front end at the trim temperature | 58 / 57 / 69 | 49 / 45 / 67 |
| front end at the other temperature | 69 / 85 / 85 | 60 / 72 / 66 |
| total | 290 / 228 / 384 | 209 / 195 / 266 |

Scaled by these ratios, the 30 samples of the CI run would cost about 5,800 ngspice CPU seconds instead of 7,800.

### What was left out

| tried | why it was left out |
|---|---|
| KLU in the slicer deck | `slicer_even_mv` moved from +3.69 to +6.39 mV at tt sample 2 and from -12.83 to -11.43 mV at tt sample 10 |
| KLU in the front-end deck | `after_even_mv` at tt sample 1 moved one bisection step, from 1.58 to 1.42 mV |
| `noopiter` in the slicer deck | both slicers moved by 1.41 mV at tt sample 1, because the transient starts from another operating point |
| 20 ps maximum time step in the front-end deck | 2.6 times cheaper with the same figures at tt sample 1, but the even slicer's output at its read changed from 0.14 to 0.84 V for the same input, so its decisions depend on the step |
| nodesets from one operating point in the sweep | nine times fewer iterations at tt, but each cost more, and KLU aborts with nodesets. The codes sweep of tt sample 1 took 69 s, against 49 s with KLU and no direct attempt |
| fewer bisection steps | the searches already end near 0.1 mV, as the table below shows |

| search | range | steps | final interval |
|---|---|---|---|
| each slicer alone | ±60 mV | 10 | 0.12 mV |
| whole front end at the trim temperature | ±5 mV | 6 | 0.16 mV |
| whole front end at the other temperature | ±15 mV | 8 | 0.12 mV |
| whole front end again over the full range | ±150 mV | 15 | 0.01 mV, used by no sample of the CI run |

### What is left

Each slicer is read 450 ps after its clock edge, and near its flip the extracted slicer's output is often still between 0.7 and 1.0 V then. A decision at that point turns on the solver's round-off, which is why KLU moved a slicer's offset by up to 2.7 mV. If you read each slicer later, its figures stop depending on the solver, and KLU and a longer time step could then make the transients about 2.6 times cheaper. That change moves the figures, so it needs its own comparison with the CI run.
