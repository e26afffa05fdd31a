* Receiver reference ladder

.subckt vref_ladder vref vref_hi vref_lo vddq vss
* Every segment has the same length, so head and body take nearly the same share of each and the ratio holds over
* temperature and res corners.
* The quarter point is exact by construction because the top holds three bottoms and two taps.
* Each tap segment is eight 5.13 um strips in parallel, 1/40.7 of the bottom, which puts the taps 0.6% of vddq apart.

* Bottom, vss to vref_lo
xbottom vref_lo vss vss sky130_fd_pr__res_high_po w=1 l=11.35 $ 4.0 kohm, sets 30 uA at 0.5 V with the rest of the string

* Taps
xtap_lo vref vref_lo vss sky130_fd_pr__res_high_po w=5.13 l=11.35 m=8 mult=8 $ 98 ohm, 3.0 mV at 0.5 V (ladder runs)
xtap_hi vref_hi vref vss sky130_fd_pr__res_high_po w=5.13 l=11.35 m=8 mult=8 $ as tap_lo

* Top, vref_hi to vddq, three bottoms and two taps
xtop_tap1 vref_hi top1 vss sky130_fd_pr__res_high_po w=5.13 l=11.35 m=8 mult=8 $ as tap_lo
xtop_tap2 top1 top2 vss sky130_fd_pr__res_high_po w=5.13 l=11.35 m=8 mult=8 $ as tap_lo
xtop1 top2 top3 vss sky130_fd_pr__res_high_po w=1 l=11.35 $ as bottom
xtop2 top3 top4 vss sky130_fd_pr__res_high_po w=1 l=11.35 $ as bottom
xtop3 top4 vddq vss sky130_fd_pr__res_high_po w=1 l=11.35 $ as bottom

* Tap decoupling
xcap_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 5 ns with the 3 kohm tap resistance, holds the taps against switch charge
xcap_vref_hi vref_hi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as vref
xcap_vref_lo vref_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as vref
.ends vref_ladder
