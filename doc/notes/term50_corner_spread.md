# Termination outside +-15% at the slow corner

The first termination used two to four res_high_po segments 5.73 um wide. At 3 um long a segment moved +18.6% at ss and -15.9% at ff against tt, and even at the kit's shortest length of 0.5 um it moved +15.8% at ss, so 50 ohm +-15% could not hold at both corners.

The cause is the body of the resistor. Its sheet resistance moves +14% at the high res corner and it adds +0.05%/C, which is another 5% at 125 C. The heads move only +-12.5% and have no temperature coefficient, but at 5.73 um they are barely half of a short segment.

The fix uses 30 segments 0.35 um wide and 0.53 um long in parallel. At this width the process corner's poly width (10 nm wider at ss, 12 nm narrower at ff) pulls against the sheet corner, and the termination measures 49.7, 56.4 and 43.5 ohm at tt, ss and ff in `benches/blocks/term50.sp`.
