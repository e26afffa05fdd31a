# Half-rate mux duty cycle off by up to 6%

The first mux2_hr split ck1g with a 0.64/1.26 um input inverter that fed both the true-phase inverter and the always-on pass gate of the complement phase, with a 0.42/0.84 um cross-coupled pair between the phases. Its output stages were 1/2.4 um and 3/7 um. With d0 high and d1 low at tt, q was high for 534 ps of each 1 ns period, and with the inputs swapped for 441 ps, against a limit of 490 to 510 ps. q followed ck1g by 260 to 300 ps.

The cause was the input inverter. It had to charge the complement phase through the pass gate against the cross-coupled pair, so its rising edge took 62 ps against 36 ps for its falling edge. The mux then switched 40 ps later after a falling ck1g edge than after a rising one, and the two phases crossed 10 to 13 ps apart. The output stages added a further 15 ps between q's rising and falling edges.

The fix makes the input inverter 2.5/6.8 um, so its own delay and skew become small, and widens buffer1's nfet to 1.2 um and buffer2's pfet to 8 um, which sets equal rise and fall delays at q. In `benches/blocks/serialiser.sp` the duty error of the clock-lane configuration is now 0.39%, 0.44% and 0.39% at tt, ss and ff. At ss_cold the clock-lane duty error is 0.00%, but a lone one that q shows while ck1g is low is 476 ps wide, because the output pfets are relatively weaker at -40 C.
