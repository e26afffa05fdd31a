# Deskew sign-off in one run with switched codes

The sign-off deck `benches/deskew.sp` measures the deskew line at all 128 codes, loaded by the two slicers, both deserialisers and the divider as in the lane. The first version swept the codes as the block deck does, one fresh transient of 10 ns a code. With the real cells on sclk and sclk_b the line has about twice the transistors of the block deck, and each code took 40 to 50 CPU seconds at ss with 4 ps steps and about 18 CPU seconds with 10 ps steps. The sweep would have cost 40 minutes of CPU or more a corner.

The deck now runs once a corner. It starts at code 0 and switches one more enable every 3 ns through the enable's flop resistance, so the run holds every code in turn. `benches/deskew_figures.py` follows every clock edge down the 32 chain nodes to sclk and takes each code's delay from the last rising and the last falling front that saw that code at every load. A front counts for a code only if it passed the newest load's node at least 1.2 ns after that enable began to rise, and left the next load's node at least 0.3 ns before it switches. The run takes 690 to 830 CPU seconds a corner, about a third of a sweep at the same 10 ps time step.

You should know why the settling time is 1.2 ns and not the 0.3 ns that the plate's own discharge suggests. A first run switched a code every 2 ns and accepted fronts 0.3 ns after the switch. At ss its largest step read 25.4 ps, against 22.1 ps from a fresh transient held at the same codes, and four other steps read 1 to 2.3 ps high. Every one of them came from a front that had passed the newly loaded node between 0.3 and 0.7 ns after the switch, or had left the next node less than 0.1 ns before it switched. At ff two fronts of one code still differ by up to 1.6 ps when the first passes the node 1.5 ns after the switch.

With the 3 ns period the steps agree with fresh transients held at each code within 0.25 ps at ss from code 69 to 101, within 1.3 ps at ss for codes 0 to 2, and within 0.9 ps at ff from code 7 to 14. If you shorten the code period, check the steps against held transients at a few codes before you trust the figures.

The steps at ff alternate between about 10 ps and under 3 ps from one code to the next, because a load on one node slows the falling front far more than a load on the next node does. Held transients show the same, for example 10.5 ps from code 8 to 9 and 2.8 ps from code 9 to 10 on the falling edge. The line stays monotonic, but the smallest step at ff is close to 2 ps, well below the block deck's 5.1 ps.

The first three clock pulses are left out, as in the block deck, because the floating plates of the switched-off loads have not yet found their periodic charge and the first pulse is swallowed at ss.
