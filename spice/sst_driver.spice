* SST driver

.subckt sst_driver d pad vddq vdd vss

* input stage
xinput_n d_inverted d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ d draws 15 fF of charge in driver_edges.sp, under the mux's 30 fF
xinput_p d_inverted d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2:1 for equal edges, tables/inverter_delay_tt.csv

* pull-up gate buffer
* Drive the pull-up gate with fast edges. The lvt threshold moves about 0.12 V between ss at 125 C and ss at -40 C,
* and with a slow gate edge that shift moves the pad rise and fall delays apart by more than 10 ps.
xup_buffer_n up_gate d_inverted vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ turns the pull-up off, sets the pad fall delay
xup_buffer_p up_gate d_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 0.28 ps/fF into the 210 fF gate, scaled from the 4/8 row of tables/inverter_slope_tt.csv, ratio trimmed for equal delays

* pull-down gate buffer
xdown_first_n down_buffer d_inverted vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout about 2 into the second stage
xdown_first_p down_buffer d_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2:1 for equal edges
xdown_second_n down_gate down_buffer vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ strong turn-off, the pull-down releases the pad before the pull-up turns on
xdown_second_p down_gate down_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ slow turn-on after the pull-up is off, limits crowbar current from vddq

* output stage
* Keep the transistors near 15% of the 50 ohm. The switches spread about 2.5:1 from ss at 125 C to ff at -40 C,
* against 1.3:1 for the resistor, and a larger share puts the ss or ff corner outside 50 ohm +-20%.
xpull_up vddq up_gate switch vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ about 6.5 ohm at tt, lvt for its 1.3 V gate drive above a 0.45 V source
xpull_down switch down_gate vss vss sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127 $ about 7 ohm at tt, same ss and ff margin as the pull-up in driver_impedance.sp
xseries switch pad vss sky130_fd_pr__res_high_po w=0.35 l=0.52 m=35 mult=35 $ 42 ohm with heads, 0.35 by 0.52 um segments spread least over the res corners

.ends sst_driver
