# CI time bound by the lane run

CI should finish within 30 minutes on 8 cores. It took 4340 s for commit 05d2d8d, once the lanes simulated the extracted front end. This note says where the time went, what was changed and why the lane run alone keeps CI above 30 minutes.

## Where the time went

In that run the benches of `signoff/purlin.toml` used about 30,000 ngspice CPU seconds, or 63 minutes of all 8 cores. The three lanes of `signoff/purlin.toml` and the `ss_cold` lane of `signoff/review.toml` took about 13,600 of them, the 30 offset samples about 10,000, the deskew bench about 3,000 and the model, logic and fault benches most of the rest.

Thirteen characterisations ran in that CI, each of 720 to 990 CPU seconds. The lane and model benches at one corner characterised the same netlist at the same conditions, and the logic bench did tt once more.

## What was changed

| change | saving |
|---|---|
| Each characterisation is kept in a store in the run's own output folder, keyed by a digest of the header, the netlist without its comment lines, the conditions, every file under `benches/`, `spice/`, `channel/`, `tables/` and `tools/`, and ngspice's version. A bench that asks for the same key waits on a lock and takes the first one's `params.txt`. | Six characterisations in the main run instead of ten, about 3,500 CPU seconds |
| The lane runs 170 bits instead of 190. It still compares more than 127 bits after the checker locks, and its eye window from 20 ns to the end still holds a whole PRBS7 period. | About 240 CPU seconds a lane |
| Every transient of the characterisation and the lane's long run saves only the vectors it writes. | No CPU, but about 1.5 GB of memory a lane run |

The store lives in the folder that `signoff run` empties before each run, so no figure is taken from an earlier run. A planted fault runs in a copy with its own output folder, so it characterises again.

## The lane run as a lower bound

The long run of the lane at ss costs about 11 CPU seconds a bit on an idle host and 12 on a loaded one. A rusage report of its first 15 ns showed 2785 accepted and 988 rejected time points in 358 s, with 202 s spent loading the matrix (about 1,500 transistors evaluated at every point), 84 s factoring and 44 s solving it. The package's T lines hold the time step near 5 ps throughout, and the lane's many clock phases keep edges in flight at every point.

At 170 bits the run lasts 91 ns and costs about 1,900 to 2,050 CPU seconds. The project runs ngspice with one thread a run, so that alone is 32 to 34 minutes of wall time, before the characterisation and the model run that choose the lane's codes. CI therefore stays above 30 minutes as long as a lane compares 127 bits on transistors.

## KLU tried and left out

ngspice's KLU solver ran the same 15 ns of the ss lane deck in 226 CPU seconds against 360 for the default solver, because it factored and solved the matrix four times faster. It is not used in the lane, for two reasons.

- The operating point needed dynamic gmin stepping with KLU at tt, ss and ss_cold. At ff dynamic gmin stepping failed and true gmin stepping took over.
- The run did not reproduce the default solver's waveforms. The data pad crossed at the same bits, but its rising edges came about 5 ps later and its falling edges about 4 ps sooner, and up to 11 ps apart. The trapezoidal method with the default solver stayed within 2 ps of the Gear run.

`doc/notes/characterise_cpu_time.md` found the same in the characterisation, where KLU moved the clock path's fclk edge by 14 ps. The deskew and replica runs of the characterisation, which hold no pad, keep KLU as that note records.

## Memory

A CI run at commit 4356015 with three characterisation runs side by side in each lane bench ran the 8-core host, which has 23 GB and no swap, out of memory. The kernel ended one ngspice run of the `ss_cold` lane's characterisation with SIGKILL, and the run was stopped. Each ngspice run of a whole-lane deck holds about 1.3 GB once the kit's models are read, and ngspice then keeps every node of the run in memory, about 1.5 GB more by the end of the lane's 91 ns. Eight runs of 2 to 2.8 GB were alive when it failed. The transients of the characterisation and the lane now save only the vectors they write, and each characterisation again runs two ngspice runs side by side.

## Contention in the CI run at 30d38ec

The CI run at commit 30d38ec took longer than the one at 05d2d8d although it did less work. The benches of `signoff/purlin.toml` and `signoff/review.toml` kept 12 to 16 runs alive on the 8 cores. Each lane's characterisation then cost 1,120 to 1,520 CPU seconds instead of 720 to 990 and took 17 to 22 minutes, and each lane run cost 15.3 to 16.1 CPU seconds a bit instead of 12, so the lanes ended 68 to 73 minutes after they began. The offset samples, which nothing waits for, took their share of the cores while the lanes characterised. A next step is to run the benches that nothing waits for at a lower priority, for example with `nice` in their commands, so that the lanes keep whole cores. That has not been tried.
