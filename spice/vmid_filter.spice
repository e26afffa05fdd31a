* Clock pad mean filter

.subckt vmid_filter pad vmid vss
* Two RC sections rather than one. A single pole slow enough for 0.5 mV of 1 GHz ripple at ff cannot settle in
* 0.5 us at ss, where the res and cap corners stretch it by 27%. Two 20 ns sections leave the ripple in the
* microvolts. With the lanes' 2 pF on vmid the Elmore time constant is 80 ns at tt and 100 ns at ss.

* First section
xresistor1 pad middle vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 5 kohm at tt with its head, 100 times the pad termination
xcapacitor1 middle vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4 mult=4 $ 4 pF, 20 ns with resistor1

* Second section
xresistor2 middle vmid vss sky130_fd_pr__res_high_po w=1 l=14.2 $ as resistor1
xcapacitor2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 m=4 mult=4 $ as capacitor1, twice the 2 pF that the lanes hang on vmid
.ends vmid_filter
