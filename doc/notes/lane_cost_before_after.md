# Figures before and after the cheaper lane

This release changed how the slice is simulated, not what it is. The package is six 13.4 ps sections with the via lumped (`doc/notes/package_sections.md`), the long transients run under KLU from the default solver's operating point (`doc/notes/klu_start_up.md`), the front end's parallel fingers are merged (`layout/README.md`), the lane and the runs through the deskew line integrate by the trapezoidal rule at steps of at most 6 ps (`doc/notes/lane_time_step.md`), and no bench takes another's characterisation. This note sets every figure of the README's results beside the one before, so you can see what moved.

## Judged against a 1 ps reference

A 12 ns slice of the tt lane deck was run with today's deck at steps of at most 1 ps, and every variant was compared with it edge by edge (`doc/notes/lane_time_step.md`). The deck as the lane now runs it stayed within 2.4 ps of the reference on every edge of fclk, sclk, lclk and the receiver pad, and within 0.57 mV rms at the pad. The deck before was 8.2 ps off at sclk, because its package's 6.7 ps T lines held Gear near 6.7 ps steps, and 0.48 mV rms at the pad.

## Every figure

Before is the CI run of commit 30d38ec, as the README gave it. After is the CI run of commit eefe7a5. Both simulate the extracted front end, the second with its fingers merged.

| figure | before, tt / ss / ff | after, tt / ss / ff | within the bound |
|---|---|---|---|
| bit errors | 0 / 0 / 0 | 0 / 0 / 0 | yes |
| bits compared | 144 / 145 / 145 | 145 / 142 / 145 | yes, at least 127 |
| trim code, deskew code | 64, 37 / 64, 30 / 64, 32 | 64, 36 / 64, 30 / 64, 33 | yes, one code apart at most |
| eye height at the pad | 166.2 / 160.9 / 166.9 mV | 166.6 / 161.7 / 168.0 mV | yes at tt and ss, 1.1 mV at ff against 1 mV |
| eye width at the pad | 0.97 / 0.98 / 0.97 UI | 0.97 / 0.98 / 0.97 UI | yes |
| energy | 7.41 / 5.93 / 9.57 pJ/bit | 7.40 / 5.92 / 9.57 pJ/bit | yes, within 0.2% |
| model eye against the lane's | 0.16 / 0.13 / 0.32% | 0.08 / 0.01 / 0.41% | |
| training time | 10.5 / 9.0 / 16.8 us | 10.4 / 9.1 / 17.3 us | |
| error-rate estimate, log10 | -840 / -838 / -778 | -6124 / -4718 / -6124 | |
| `vmid` settling | 0.14 / 0.07 / 0.97 mV | 0.10 / 0.04 / 0.22 mV | |
| offset after trim, worst of 10 | 5.11 / 5.62 / 5.31 mV | 6.33 / 5.87 / 6.11 mV | other samples |
| offset before trim, worst of 10 | 9.20 / 10.02 / 8.80 mV | 6.33 / 5.87 / 6.11 mV | other samples |
| offset at the other temperature, worst of 10 | 5.22 / 9.19 / 6.20 mV | 6.39 / 7.45 / 6.66 mV | other samples |
| return loss, transmitter and receiver | 29.5, 24.6 / 21.3, 22.0 / 20.3, 20.6 dB | the same | yes |
| deskew range, largest and smallest step | 1583, 14.4, 8.8 / 2581, 22.5, 14.3 / 954, 9.6, 2.0 ps | the same | yes |
| preamp gain, bandwidth at tt and ss | 6.04, 1.03 GHz / 5.38, 0.74 GHz | 6.04, 1.03 GHz / 5.38, 0.73 GHz | yes |
| ramp's shortest half period, miscounts at ss | 481 ps, 0 | 481 ps, 0 | yes |
| `ss_cold` lane: errors, bits, codes | 0, 140, 64 and 14 | 0, 140, 64 and 14 | yes |
| lane run, CPU seconds a bit, cores shared | 15.3 to 16.1 | 4.53 / 4.06 / 4.87 | |
| characterisation, CPU seconds, cores shared | 1120 to 1520 | 490 to 641 | |

## What moved, and why

The eye at ff rose by about 1.1 mV, just beyond the 1 mV aimed at. The before figure is rounded to 0.1 mV. The pad waveform moved with the package, whose far-end pulse differs from the old one by 0.66 mV rms and up to 4 mV on its edges, and the eye height takes the worst bit of the run, so it moves by more than the rms. It did not move with the solver, because KLU from the default solver's operating point stayed within 0.9 ps of the default solver on every edge of the same deck.

The trained deskew code moved by one at tt and ff. The characterisation's deskew table and clock path now integrate like the lane, at 6 ps steps by the trapezoidal rule, where the table ran at 10 ps by Gear and the clock path at the old package's 6.7 ps. At tt the table moved by -4 to +7 ps across the codes and the front end's sampling instant by -2.7 ps, against 12.4 ps a code, which is enough to tip the centre of a passing run by one code.

The error-rate estimate changed because the fitted pulse changed. With the old package's pulse the same model gives -845 at tt. The old package at the pulse run's 10 ps steps rang 6.3 mV rms away from its own 1 ps pulse, and the statistical eye took that ringing for inter-symbol interference.

`vmid` now settles by less, because the lane holds it at the characterised mean until the receiver's reset ends, so the start-up of the transmitters no longer kicks it (`doc/notes/klu_start_up.md`).

The offset samples are other samples. A merged device draws one mismatch value scaled by its `mult` where Magic's netlist drew one for each finger, so each seed now draws other offsets. Over 60 seeds the preamp's gain and bandwidth spread the same on both netlists (`layout/README.md`). In these 30 samples every untrimmed front end lay inside the calibration window, so the loop stayed at code 64.

The training times moved with the logic's retrain fix and the host's read-modify-write of CTRL in the model, not with the simulation.
