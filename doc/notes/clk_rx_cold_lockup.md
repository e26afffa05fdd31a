# Clock receiver locked up at ss_cold

The first AC-coupled clock receiver used regular nfets in its self-biased and second inverters and 4.2 kOhm first-stage loads. It met the duty cycle at tt, ss and ff, but at ss_cold `benches/blocks/clk_rx.sp` saw no fclk edge at all with the sine input, and a 64% duty cycle with the trapezoid.

The cause is the low overdrive of a CMOS inverter at its own threshold. At ss and -40 C the two thresholds add up to nearly the 1.71 V supply, so the self-biased inverter had a gain of about 2. Its output swung only 0.6 to 0.9 V, too little to flip the second inverters against their cross-coupled pair, which then held drive_a high and drive_b low.

The fix uses nfet_01v8_lvt in the self-biased and second inverters and raises the first-stage loads to 5 kOhm. At ss_cold the duty cycle is now 49.9% with a 399 ps delay, and the delay at tt fell from 238 ps to 193 ps.
