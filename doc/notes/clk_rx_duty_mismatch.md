# Clock receiver duty cycle spread by mismatch

The first clock receiver was DC coupled. A PMOS pair with resistor loads compared the pad with vmid, two mirror-loaded PMOS stages with swapped inputs turned its outputs into complementary single-ended signals, and inverters with a weak cross-coupled pair rebuilt full swing. With the 1 GHz sine of `benches/blocks/clk_rx.sp` its duty cycle was 49.7%, 50.9% and 49.3% at tt, ss and ff. With mismatch switched on, eight samples at tt spread from 37% to 60%, a sigma of 7%.

The cause is the slow crossing of the input. The sine crosses vmid at 0.66 mV/ps, so each millivolt of input offset moves the duty cycle by 0.3%. The first stage has a gain of only about 2 at 1 GHz, so the offsets of the mirror stages count almost in full. A DC sweep with mismatch of a variant with one more resistor-loaded stage still put the input-referred offset at 8 mV sigma, and half of it went away when the mirror stages were made four times larger, which also made them too slow.

The fix AC couples both outputs of the first stage through 100 fF MIM capacitors into self-biased inverters with 25 kOhm feedback. Each inverter input rests at its own threshold, so the offsets of the pair and the inverter thresholds no longer move the crossing, and fclk is high while the pad is above its mean, which vmid also holds. With the changes described in "Clock receiver locked up at ss_cold", the duty cycle is now 50.4%, 50.7% and 49.9% at tt, ss and ff. Sixteen samples at tt over seeds 1 and 2 stay between 49.5% and 51.8%. Sixteen at ss_cold spread from 46.5% to 53.9%, so one of them lies outside 50 +- 3%.
