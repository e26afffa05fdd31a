# Deskew line duty cycle off by up to 4%

The first deskew line drove both output paths from a 1.4/4.2 um buffer whose input was the last loaded chain node, and its output inverters had pfets twice as wide as their nfets. At code 0 at tt sclk was high for 475 ps of its 1 ns period, and at ff for 428 ps, against a limit of 480 to 520 ps.

The cause is the few stages that have no partner. In the chain every stage's rise-fall asymmetry is cancelled by the next, identical stage. The first stage is driven straight by ck and the output stages drive loads of different sizes, so their asymmetries add. The heavily loaded buffer alone moved the duty cycle by 25 ps, and the pass gate and alignment pair loaded it unevenly.

The fix adds a chain-sized first taper stage, so that the last loaded node sees the same load as the others, and a second taper stage whose pfet width (3.8 um against 2 um of nfet) is chosen so that its slow rising edge cancels the first chain stage's asymmetry at all three corners. The pass gate was reduced to 0.6/2 um and the alignment pair set to 0.6/1.5 um, which holds sclk_b within a few picoseconds of sclk's opposite edges. The duty cycle and edge skew at every code are printed by `benches/blocks/deskew_steps.sp`.
