# Driver rise and fall delays apart

The first driver drove the pull-up gate through two inverters and the pull-down gate through three. At tt the pad rose 18 ps later than it fell, and the pull-down was still on when the pull-up turned on, which drew 0.17 mW of crowbar current from vddq. Weak pfets in the last buffer stages removed the crowbar current and matched the delays within 7 ps at tt, ss and ff, but the 1.8 V buffer then drove the 160 um pull-up gate with a slow edge. At ss_cold the pad rose 23 ps later than it fell (duty cycle 47.6%).

The cause is the pull-up's threshold. The pad rises when the pull-up gate climbs past the lvt threshold above the 0.45 V source and falls when it drops back below it. The threshold is about 0.12 V higher at ss at -40 C than at ss at 125 C, and a slow gate edge turns that into delay in opposite directions on the two edges.

The fix enlarges the pull-up gate buffer from 6/12 to 9/20 um and the input stage from 3/6 to 4/8 um, and gives the pull-down's last stage a strong nfet so that the pull-down turns off early. In `benches/blocks/driver_edges.sp` the delays now match within 6.6 ps at tt, ss, ff and ss_cold. The cost at tt is 0.11 mW, of which 0.07 mW is pre-driver power and the rest crowbar current, now 0.07 mW in all.
