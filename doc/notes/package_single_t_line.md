# Package channel with a single T line

The first package model put the whole bulk delay of the 12 mm trace into one lossless T line and kept a fraction k of the trace's inductance and capacitance in the loss ladder behind it. Cascaded as ABCD matrices with the generator's own line equations, this missed the continuous line's S21 up to 2 GHz by 0.076 at k = 0.2 (13% of |S21|, 4.28 dB at 1 GHz instead of 4.00 dB) and by 0.047 at k = 0.5. Splitting the ladder into 12 or 48 sections gave the same error, so the sections were not the cause.

The cause is the trace itself. At 4 dB over 12 mm its resistance is 2.3 times its external reactance at 1 GHz and 1.3 times at 3 GHz, and its characteristic impedance is about 94 ohm at 1 GHz. On such a line the delay and impedance depend on R and C together, so the bulk delay cannot be moved away from the loss without changing both.

The fix keeps one lossless 50 ohm T line in every 1 mm section. Each section's series skin branches and shunt dielectric branches sit in front of its own 6.7 ps T line, and the ladder carries no bulk L or C. The 12 T lines together carry the 80.4 ps of the trace. With this structure the ladder's S21 stays within 0.0006 of the continuous line up to 2 GHz.
