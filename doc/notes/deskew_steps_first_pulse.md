# Deskew delay one period long at the slow corner

The first delay bench paired the n-th rising edge of ck with the n-th rising edge of sclk. At tt and ff this gave 1.22 ns and 0.94 ns at code 0, but at ss it gave 2.63 ns, one whole period more than the per-stage delays add up to.

The cause is the first clock pulse. At the operating point the floating plates of the switched-off loads sit near 0 V, also on the chain nodes that are high. When such a node first falls its plates are pushed far below ground, the switch nfet conducts from its source side and the node sees the full load. At ss the first pulse is swallowed this way, and every later sclk edge is paired with the wrong ck edge.

The fix leaves pulse 1 out of the bench's ck waveform as a marker. The bench measures the phase of sclk against a late ck edge and then counts whole periods back to the quiet window that the missing pulse leaves on sclk, so a swallowed first pulse no longer shifts the count. In operation the first few sclk pulses after the clock starts are unreliable, which is harmless because the divider and FIFO pointers restart once the code is final.
