# Lane time step and integration method

The lane run cost 12 to 16 CPU seconds a bit, and the cost came from the package, not the circuit. Once the package's T lines were lengthened to 13.4 ps (`doc/notes/package_sections.md`), the lane's step was no longer capped near 6.7 ps. The deskew line then showed that its delay depends on the step. A chain of some 250 inverters with several edges in flight adds a little integration error at every stage, and at 10 ps steps with Gear the error reached 16 ps at sclk.

## How it was judged

Each variant ran the same 12 ns slice of the tt lane deck at trim code 64 and deskew code 37, on the extracted front end of commit 5b22292 and the tt header of its `signoff sim` run. The reference is today's deck, with twelve 1 mm package sections and the default solver, run with a 1 ps maximum step (1,080 CPU s). Every other run is compared with it by `tools/compare_edges.py` from 6 ns on, after the receiver's reset. The table gives the worst shift of any edge of fclk, sclk, lclk and the receiver pad, the pad's rms difference, and the ngspice CPU seconds of the run on a host shared with other runs. The runs were made by hand with `ngspice -b` in scratch folders, with `rusage all` added to the control block.

| deck | solver | method, largest step | CPU s | points accepted, rejected | fclk | sclk | lclk | pad edge | pad rms |
|---|---|---|---|---|---|---|---|---|---|
| today's package | default | Gear, 10 ps | 358 | 2228, 824 | 1.5 ps | 8.2 ps | 8.7 ps | 1.2 ps | 0.48 mV |
| today's package | KLU, own operating point | Gear, 10 ps | 202 | 2248, 815 | 2.0 ps | 8.4 ps | 8.4 ps | 1.2 ps | 0.61 mV |
| six 13.4 ps sections | default | Gear, 10 ps | 176 | 1412, 71 | 2.2 ps | 15.8 ps | 17.7 ps | 1.5 ps | 0.58 mV |
| six 13.4 ps sections | KLU | Gear, 10 ps | 103 | 1410, 67 | 2.2 ps | 16.7 ps | 17.9 ps | 1.4 ps | 0.76 mV |
| six 13.4 ps sections | KLU | Gear, 6 ps | 128 | 2170, 15 | 0.8 ps | 7.4 ps | 7.4 ps | 0.7 ps | 0.56 mV |
| six 13.4 ps sections | KLU | Gear, 4 ps | 159 | 3166, 9 | 1.4 ps | 3.5 ps | 3.1 ps | 1.4 ps | 0.55 mV |
| six 13.4 ps sections | KLU | Gear with `trtol=1`, 6 ps | 148 | 2499, 341 | 1.3 ps | 5.7 ps | 5.6 ps | 1.1 ps | 0.54 mV |
| six 13.4 ps sections | KLU | trapezoidal, 10 ps | 87 | 1353, 2 | 1.1 ps | 6.1 ps | 5.8 ps | 1.0 ps | 0.61 mV |
| six 13.4 ps sections | KLU | trapezoidal, 6 ps | 133 | 2172, 4 | 1.6 ps | 2.3 ps | 1.7 ps | 1.5 ps | 0.57 mV |

KLU from the default solver's operating point stayed within 0.9 ps of the default solver on every edge of the same deck. The solver is not what moves the edges. The step and the method are.

Today's deck was itself 8.2 ps off the reference at sclk, because its T lines held the step near 6.7 ps with Gear. Only the trapezoidal rule at steps of at most 6 ps keeps every edge within 3 ps of the reference.

The same slice as the lane now runs it, with the front end's fingers merged and `vmid` held through reset, was then run at three largest steps, three runs side by side on a host with nothing else running. The CPU seconds of this table and the one above were taken on hosts loaded differently and move by up to 20% from one run to the next.

| deck | method, largest step | CPU s | points accepted | fclk | sclk | lclk | pad edge | pad rms |
|---|---|---|---|---|---|---|---|---|
| merged, `vmid` held | trapezoidal, 6 ps | 123 | 2183 | 1.6 ps | 2.4 ps | 1.7 ps | 1.5 ps | 0.57 mV |
| merged, `vmid` held | trapezoidal, 7 ps | 109 | 1900 | 1.5 ps | 3.4 ps | 2.6 ps | 1.4 ps | 0.56 mV |
| merged, `vmid` held | trapezoidal, 8 ps | 91 | 1655 | 1.4 ps | 4.0 ps | 3.5 ps | 1.3 ps | 0.56 mV |

## Fix

The lane and the characterisation runs whose edges pass the deskew line or the package (the pulse, the clock path, the deskew table and the replica) integrate by the trapezoidal rule at steps of at most 6 ps. With the new package the trapezoidal rule no longer rings, because no T line is shorter than the step. The clock pad mean and the front end searches keep Gear at 10 ps, because they read a mean and slicer decisions, not edge times.

The deskew sign-off bench (`benches/deskew_run.py`) keeps ngspice's default trapezoidal rule at 10 ps steps under KLU, as before. Its range and steps come out the same as in CI at 30d38ec (1583.4, 14.4 and 8.8 ps at tt), now with KLU started from the default solver's operating point instead of its own. How far its absolute delays move with the step has not been measured.

## Cost left over

At 6 ps the whole lane run cost 4.27 CPU seconds a bit in `make lane CORNER=tt` on a fresh clone of commit eeb270b, with only the lane running, against 13.9 for the deck of commit 5b22292 in a `signoff sim` run of the lane at tt on this host, with other runs beside it. That misses the 4 CPU seconds a bit aimed at by 7%. Three settings were tried to reach it: Gear at 10 ps steps (about 3.5 CPU seconds a bit, sclk 16.7 ps off the reference), the trapezoidal rule at 7 ps (about 12% cheaper than 6 ps, sclk 3.4 ps off) and at 8 ps (about 26% cheaper, sclk 4.0 ps off). None meets both the cost and the 3 ps bound, and the project keeps the bound. Device evaluation is three quarters of the run (72 of 95 s of the slice at 6 ps, about 4.1 Newton iterations a time point), and neither KLU nor merging reduces it.
