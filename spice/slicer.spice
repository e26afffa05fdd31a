* Slicer

* StrongARM comparator with a PMOS input pair for the preamp's 0.36 to 0.43 V output common
* mode, and a set-reset output stage that holds q and qb for the whole period. It evaluates
* while clk is high and resets while clk is low. All pfets sit in one n-well at vdd.

.subckt slicer inp inn clk q qb vdd vss

* Clock inverter
* Skewed for a fast falling clock_bar, which opens the tail. The slow rising edge shuts the
* tail about 120 ps after clk falls at ss, which leaves the low phase enough time to clear
* every node.
xclock_n clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ clock_bar crosses mid-rail 20 ps after clk at ss, the tail opens 25 ps later
xclock_p clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ a wider pfet speeds the reset but adds to the clock pin, two fingers so the layout stays mirrored

* Input pair and tail
xtail tail clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ holds the pair sources within 40 mV of vdd while the latch draws its peak current at ss
xinput_p middle_p inp tail vdd sky130_fd_pr__pfet_01v8 w=22.2 l=0.18 nf=4 ad=3.219 as=4.8285 pd=23.36 ps=35.04 $ WL 4 um2, Pelgrom 5.86 mV um gives 4.1 mV pair sigma, 47 uA/um at 1.3 V (tables/gmid_pfet_01v8_ss.csv)
xinput_n middle_n inn tail vdd sky130_fd_pr__pfet_01v8 w=22.2 l=0.18 nf=4 ad=3.219 as=4.8285 pd=23.36 ps=35.04 $ matched to input_p, drains inside the fingers to keep the middle nodes light

* Latch
* The pfets are stacked on the pair and only conduct once the middle nodes pass their
* threshold, so they set most of the delay at ss. Their threshold mismatch reaches the input
* at 0.4 of its value, which is why they are wider than speed alone would need.
xcross_pp latch_p latch_n middle_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ shortest gate for the lowest threshold, 1.5 um2 keeps its offset share at 2.7 mV
xcross_pn latch_n latch_p middle_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matched to cross_pp
xcross_np latch_p latch_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold starts regeneration near 0.5 V, 14.7 uA/um at 0.7 V (tables/gmid_nfet_01v8_lvt_ss.csv)
xcross_nn latch_n latch_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to cross_np, wider devices only load the latch nodes

* Reset
* Every internal node returns to vss while clk is low, the middle nodes included, so no
* charge of the last decision reaches the next one.
xreset_mp middle_p clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 um rather than 1 um decides 5 mV about 70 ps sooner at ss once drawn, 0.5 um raised the hysteresis at ss to 1.5 mV
xreset_mn middle_n clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matched to reset_mp
xreset_lp latch_p clock_bar vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ clears the 20 fF of drawn wiring on the latch node within the low phase at ss, 0.7 um left it at 0.25 V
xreset_ln latch_n clock_bar vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matched to reset_lp
xequalise_p latch_p clock_bar latch_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the 1 um equaliser that leaves under 1 mV between the latch nodes at the next edge, drawn on the p side
xequalise_n latch_n clock_bar latch_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the other half, mirrored on the n side

* Latch buffers
* Ratioed for a low threshold, so they switch as soon as the winning latch node rises.
* Both outputs sit high while the latch nodes are low, so the two nodes see equal loads.
xbuffer_pn latch_p_bar latch_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down drives the 3 um set pfet
xbuffer_pp latch_p_bar latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the drawn output to vdd before the next edge, 0.5 um left it at 1.2 V at tt and the next decision followed the last
xbuffer_nn latch_n_bar latch_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to buffer_pn
xbuffer_np latch_n_bar latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to buffer_pp

* Set-reset output
* q rises through the buffer and set_q, and falls straight from the opposite latch node.
* The reset nfets already conduct while the latch nodes sit near 0.7 V, and their gate load
* then depends on the held state, which shows up as hysteresis. Keep them narrow.
xset_q q latch_n_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a 2/4 inverter takes 36 ps into 10 fF at ss (tables/inverter_delay_ss.csv)
xreset_q q latch_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low threshold lowers q while latch_p is still rising, 2 um gave 4 mV of hysteresis at ff
xset_qb qb latch_p_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to set_q
xreset_qb qb latch_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to reset_q

* Keeper
* Holds q and qb through the low phase. It is weak so that a decision overrides it.
xkeep_qn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xkeep_qp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xkeep_qbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
xkeep_qbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

.ends slicer
