* Clock pad mean filter

.subckt vmid_filter pad vmid vss
* Two RC sections rather than one. A single pole slow enough for 0.5 mV of 1 GHz ripple at ff cannot settle in
* 0.5 us at ss, where the res and cap corners stretch it by 27%.
* The second capacitor is large because every data lane's preamp couples its own data onto vmid through its
* input pair. Eighteen lanes in lockstep put about 0.3 pC on vmid, which 4 pF turned into 45 mV of threshold
* movement. 76 pF holds it under 5 mV. The resistors stay small to charge 92 pF within the old settling time,
* so the filter loads the clock pad with 640 ohm at 1 GHz, which lowers its termination by 7%.

* First section
xresistor1 pad middle vss sky130_fd_pr__res_high_po w=2.85 l=4.4 $ 640 ohm at tt with its heads, settles the 92 pF behind it within 1 mV in 470 ns at ss like the old 5 kohm filter
xcapacitor1 middle vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=16 mult=16 $ 16 pF, 10 ns with resistor1, keeps the 1 GHz ripple near 0.1 mV at ff

* Second section
xresistor2 middle vmid vss sky130_fd_pr__res_high_po w=5.73 l=1.06 $ 130 ohm at tt, half of it head, a 10 ns pole with capacitor2 against the clock ripple
xcapacitor2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=76 mult=76 $ 76 pF, holds the kickback of eighteen lanes in lockstep under 5 mV at the sampling instants
.ends vmid_filter
