# CI time

CI should finish within 45 minutes on 8 cores, and within 30 if it can. It took 4340 s for commit 05d2d8d and 5366 s for commit 30d38ec, once the lanes simulated the extracted front end. This note says where that time went, what changed, and where the time goes now.

## Before

The lane run cost 12 to 16 CPU seconds a bit, and with 170 bits each lane's run alone took 32 to 34 minutes of one core. Three causes lay outside the circuit. The package's twelve 6.7 ps T lines and its 4.0 ps via line held the time step near 6.7 ps and rejected a quarter of the time points. The kit's transistor cards add five internal nodes each, so the 1661 transistors made 9917 equations, which the default solver factored slowly. Magic extracted one device a finger, 378 in the preamp where its schematic has 61 instances.

To save time, each characterisation was then kept in a store in the run's output folder and taken by the later benches of the same run. That broke the rule that sign-off benches share no results, and it was removed again.

## What changed

| change | note |
|---|---|
| The package is six 13.4 ps sections with the via lumped | `doc/notes/package_sections.md` |
| Long transients run under KLU from the default solver's operating point in the same bench run | `doc/notes/klu_start_up.md` |
| The front end's identical parallel fingers are merged, 416 devices to 115 in the preamp | `layout/README.md` |
| The lane and the runs through the deskew line integrate by the trapezoidal rule at steps of at most 6 ps | `doc/notes/lane_time_step.md` |
| The offset and ramp benches run under `nice` | `signoff/purlin.toml` |
| No bench takes another's characterisation | `benches/characterise.py` |

The deskew bench ran under `nice` too in a first CI run of commit 7bc9236, which took 2808 s. Its three runs of about 840 CPU seconds each waited for the lanes and the offset samples, ended 17 minutes after the last lane and pushed the planted fault's rerun to the end. It now keeps the lanes' priority.

## Where the time goes now

The README's CPU table gives each bench's CPU seconds in the CI run of commit eefe7a5. Thirteen characterisations ran in it, in the three lane benches, the `ss_cold` lane, the three model benches, the logic bench's three ends and the planted fault's rerun of them, each 450 to 630 CPU seconds. The lane runs cost 4.0 to 4.9 CPU seconds a bit in CI, where up to 16 runs shared the 8 cores, and 4.27 at tt with only the lane running.

The lane bench stays the critical path. Its characterisation takes about five minutes with two runs side by side, the model a few seconds, and the lane run 11 to 14 minutes of one core. The planted logic fault runs after every other bench has finished, and its logic bench characterises its three ends again, about 1300 CPU seconds and six minutes.

## Memory

A CI run at commit 4356015 with three characterisation runs side by side in each lane bench ran the 8-core host, which has 23 GB and no swap, out of memory, and the kernel ended one ngspice run. The lane and characterisation transients save only the vectors they write, each characterisation runs two ngspice runs at a time, and the merged netlists and shorter package shrink each lane's matrix from 9917 equations to 7900. `free` read 5 GB and 8 GB in use at two looks during the CI run of 7bc9236, while the lanes ran. No peak was recorded.
