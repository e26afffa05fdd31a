# Characterisation over its CPU budget

The characterisation in `benches/characterise.py` runs inside every lane and model bench, so it should cost no more than 300 ngspice CPU seconds a corner. It cost 952 s at tt, 830 s at ss and 999 s at ff with one ngspice thread a run: about 200 s for the pulse response, 236 s for nine deskew codes, 86 s for four replica codes, 125 s for the clock path, 250 s for the two front end searches and 45 s (tt) to 222 s (ff) for the preamp offsets.

## Causes

Three causes account for most of the cost.

- The package's T lines have a 6.7 ps delay, which holds every time step of a deck that includes them to about 5.5 ps, whether the pad moves or not. The pulse and clock path runs therefore cost a fixed 7 to 9 CPU seconds a simulated nanosecond, and only a shorter run makes them cheaper. A 20 ps maximum time step saved nothing measurable on the shortened pulse run, so it stays at 10 ps.
- The deskew line is a chain of some 250 inverters with several edges in flight, so its runs take 10 ps steps throughout. A 20 ps step moves the line's delay by 20 ps, so the step stays at 10 ps and the runs are made shorter instead.
- The front end steps were PWLs with a point every 10 ps carrying the pulse fit's noise. Each corner forced a time step, and the search ran six rounds of up to three copies a direction.

The preamp offsets cost five times more at ff than at ss because of the temperature. At -40 C about a third of the DC sweep points fail to converge from the point before and fall back to dynamic gmin stepping (2488 fallbacks in the 7808 points at ff, 79 at tt, none at ss at 125 C). Raising `itl2`, `gmin` or `rshunt` does not change this.

## Fixes

| part | change |
|---|---|
| pulse | 14 cursors fitted over bits 4 to 31 (1.75 equations an unknown), and the run stops one UI after bit 31 (19.5 ns instead of 28 ns). The residual stays near 0.9 mV and the pulse moves by 0.7 mV rms (3 mV at worst) from the 16-cursor fit over bits 4 to 46 |
| deskew | 5 codes (0, 32, 64, 96, 126), run in rising order, each run only as long as a delay bound extrapolated from the codes before it, KLU solver |
| replica | 3 codes (0, 63, 126), each bounded by 2.05 times the lane-loaded line's delay at that code, KLU solver |
| both lines | the delay is read from the second edge after the marker gap, because the first runs up to 40 ps late at ss. A run that ends too soon is repeated once, 1 ns longer |
| clock path | reset released at 2 ns, edges read from 2.5 ns, run stops at 8.5 ns instead of 16 ns, just after the first lclk rise at ss |
| front end | the pad step is a PWL of about 20 points through the step's 5 to 80% crossings and a foot and tail smoothed over 50 ps. One slicer clock period comes before the measured edge instead of three. A 400 ps bracket is narrowed in three rounds of 7, 4 and 4 copies to 3 ps, with a 10 ps time step and KLU |
| preamp offsets | the end codes are swept over ±90 mV, then every code over seven points of the same 3 mV grid around the line between them. A code whose null falls outside its window is swept again over the whole range |
| preamp noise | `preamp_noise_uv` is now the output noise over 1 MHz to 20 GHz divided by the low-frequency gain (170 uV at tt). ngspice's input-referred total (482 uV) divides each frequency by the gain there and so grows above the preamp's bandwidth |

KLU stalls on the pad ESD diodes in the pulse run and moves the clock path's fclk edge by 14 ps, so those two runs keep the sparse solver. A PWL through the step's 10 to 70% crossings alone put `front_end_ps` 8 ps late at ss, because a straight segment from 70% to 90% runs below the real step's fast 70 to 80% part, where the slicer decides. The number of clock periods before the edge makes no difference.

## Results

The tables compare the figures and the CPU seconds before and after, with `--jobs 3` and one ngspice thread a run. Deskew and replica figures between the measured codes are interpolated and agree with the old nine- and four-code tables within 2 ps.

| figure (tt / ss / ff) | before | after |
|---|---|---|
| vmid_mv | 103.8 / 98.1 / 107.2 | 103.8 / 98.1 / 107.2 |
| clock_pad_ps | 473 / 574 / 394 | 472 / 574 / 393 |
| clock_rx_ps | 186 / 245 / 133 | 187 / 245 / 134 |
| deskew_sclk_ps, code 0 | 1252 / 1661 / 972 | 1251 / 1660 / 972 |
| deskew_sclk_ps, code 126 | 2815 / 4211 / 1913 | 2815 / 4211 / 1913 |
| replica_ps, code 0 | 2405 / 3203 / 1860 | 2403 / 3202 / 1860 |
| replica_ps, code 126 | 5531 / 8317 / 3739 | 5531 / 8317 / 3739 |
| front_end_ps | 68.4 / 101.6 / 49.6 | 66.7 / 104.0 / 49.3 |
| div4_ps | 280 / 373 / 218 | 280 / 373 / 217 |
| pulse peak, mV at ps | 184.3 at 910 / 177.2 at 990 / 188.5 at 850 | 184.2 at 910 / 177.9 at 990 / 188.5 at 850 |
| preamp_offset_mv, code 0 | +63.0 / +60.8 / +68.7 | +63.0 / +60.8 / +68.7 |
| preamp_noise_uv | 482 / 667 / 366 | 170 / 207 / 151 |

| CPU seconds (tt / ss / ff) | before | after |
|---|---|---|
| pulse | 203 / 179 / 135 | 143 / 142 / 147 |
| deskew | 236 / 181 / 166 | 99 / 106 / 107 |
| replica | 86 / 65 / 58 | 70 / 67 / 59 |
| clock path | 125 / 99 / 147 | 76 / 72 / 106 |
| front end, both steps | 251 / 277 / 267 | 88 / 85 / 100 |
| preamp offsets | 45 / 25 / 222 | 8 / 6 / 37 |
| clock mean and small signal | 5 / 4 / 5 | 6 / 7 / 8 |
| total | 952 / 830 / 999 | 490 / 486 / 564 |

The same deck costs up to 15% more or less from one run to the next on the shared machine.

## What is left

The characterisation still costs 490 to 560 CPU seconds a corner, not 300. The time now goes to runs whose length is set by the circuit rather than by the script.

- The pulse run (about 145 s) simulates 19.5 ns at the T lines' 5.5 ps step. Fewer bits would leave fewer equations than 1.75 an unknown, and the fit would start to follow the pad's noise.
- The five deskew runs (about 100 s) each need the marker gap, two settled periods and the line delay, about 6.7 to 7.9 ns at tt. Runs after code 0 could drop the marker, because the bound from the codes before already fixes the whole periods, which would save about 1 ns a run.
- The three replica runs (about 65 s) carry a marker at 5.2 ns, because two lines swallow their first pulses at ss. Without the marker the runs would be about 3 ns shorter.
- The clock path (75 to 105 s) must run until the divider's first lclk rise after reset, near 7.9 ns at ss, because the line passes fclk only from about 4.6 ns.

A store shared by the benches of one run was tried next and removed again, because sign-off benches share no results. Each bench now characterises for itself. With the package in six 13.4 ps sections, the merged front end and KLU from the default solver's operating point, the characterisation at tt took 558 CPU seconds in `make lane CORNER=tt` on a fresh clone of commit eeb270b, with the drift lanes running beside it: 88 s for the pulse, 143 s for the deskew table, 84 s for the replica, 46 s for the clock path, 20 s for the preamp offsets and 171 s for the two front end searches. The pulse, the clock path and both lines now run by the trapezoidal rule at steps of at most 6 ps (`doc/notes/lane_time_step.md`), which costs the line runs about a third more than 10 ps steps did.
