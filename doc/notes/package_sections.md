# Package sections of 13.4 ps

The package netlist had twelve 1 mm sections, each with its loss branches in front of a lossless T line of 6.7 ps, and its 40 ohm via was a T line of 4.02 ps. ngspice holds its time step near the shortest T line delay. On a longer step it extrapolates the line's history, rejects the step, and with `rel=10` sets no breakpoint to land on. A 20 ns PRBS7 run at the lane's 10 ps step through the old netlist rejected 890 of its 3869 time points. One T line for the whole delay is no way out, because the trace's resistance exceeds its reactance, as the note "Package channel with a single T line" found.

The trace is now six 2 mm sections, each with its skin and dielectric branches in front of a T line of 13.4 ps. The via is lumped as 160.8 pH with 50.25 fF at each end, which is L = Z td and C = td / Z / 2 for its 4.02 ps. The generator solves the DC resistance on its own ABCD cascade of exactly the netlist's elements, which agrees with ngspice AC within 2e-7 in S21. The netlist therefore loses 4.000 dB at 1 GHz with 24.094 ohm, while the continuous reference line keeps 24.206 ohm.

Six sections were kept rather than four. Four sections of 20.1 ps ran about as fast, but they moved the far-end pulse by 1.68 mV rms and 10.5 mV peak, and their S21 strayed from the continuous line by 0.014 up to 4 GHz, beyond the 0.01 that the channel tests allow. Six sections stay at 0.66 mV rms and 0.0065, within both limits.

The pulse is one 500 ps bit with 40 ps edges from 1 V behind 50 ohm, so 0.5 V reaches a matched load. Differences are taken over the 2 ns from the source's first edge against the old netlist run at steps of at most 1 ps. At 1 ps steps the new far end moves by 0.66 mV rms and 4.2 mV peak into 50 ohm, and by 0.66 mV rms and 4.1 mV peak with 0.1 pF beside the 50 ohm. The largest difference sits on the rising edge, where 2 mm sections sample the dispersion more coarsely than 1 mm ones. Time points come from `rusage all` in 20 ns runs of `tran 10p 20n` with Gear, as the lane runs.

| figure | old, 12 sections | new, 6 sections |
|---|---|---|
| loss at 1 GHz, ngspice AC | 4.005 dB | 4.000 dB |
| far-end peak into 50 ohm, 1 ps steps | 369.09 mV | 369.39 mV |
| far end at 10 ps steps, from the old at 1 ps | 6.28 mV rms, 66.7 mV peak | 1.01 mV rms, 5.6 mV peak |
| pulse, 20 ns, time points accepted and rejected | 2817 and 1006 | 2059 and 13 |
| PRBS7 at 2 Gb/s, 20 ns, time points accepted and rejected | 2979 and 890 | 2313 and 108 |

At the lane's 10 ps step the old netlist was itself 6.3 mV rms off its own 1 ps pulse, because the step outran its T lines, while the new one stays within 1.0 mV rms of that pulse. The same bench without `.option method=gear` made the old netlist ring to tens of volts at 10 ps steps and abort the 20 ns pulse run with a time step too small, so the comparison uses Gear like the lane decks.

The figures come from the commands below, the agreement with ngspice AC from the channel tests. The four-section figures come from the same commands with `sections` set to 4 in `Package`.

```
git show 5b22292:channel/package.spice > /tmp/package_old.spice
python3 channel/gen_package.py --compare /tmp/package_old.spice
python3 -m pytest -q -s tests/test_channel.py
```
