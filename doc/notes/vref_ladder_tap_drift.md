# Ladder taps drifting with temperature

The first ladder used two long 1 um segments for the ends and one 5.73 by 0.5 um segment for each tap. Its tap spacing was 3.03 mV at ss (125 C) and 3.18 mV at ss_cold with the same 0.525 V rail, 5% apart.

The cause is the resistor heads. They have no temperature coefficient while the body adds about 0.05%/C, and the short tap segments were three fifths head while the long segments were under a tenth.

The fix makes every segment 11.35 um long, the ends 1 um wide and each tap eight 5.13 um strips in parallel, so that head and body take nearly the same share everywhere. The top holds three bottoms and two taps, which puts vref at exactly a quarter of vddq. In `benches/blocks/vref_ladder.sp` the spacing is 3.00, 3.17, 2.82 and 3.17 mV at tt, ss, ff and ss_cold, which follows the rail and stays within 3 mV +-0.2 mV.
