* Slicer

* A double-tail comparator stands in for the StrongARM, because the stacked PMOS StrongARM
* resolved 5 mV in 310 to 360 ps at ss against a 200 ps budget.

.subckt slicer inp inn clk q qb vdd vss

* Clock inverter
* Skewed for a fast falling clock_bar, which turns the tail on. Its weak rising edge only has to
* finish before the next evaluation, 500 ps later.
xclock_n clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ falls clock_bar through the 40 fF tail gate in about 20 ps at ss
xclock_p clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak reset edge keeps the clock pin small

* Integrating stage
xtail tail clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ keeps the pair sources within 0.1 V of vdd while integrating
xinput_p integrate_p inp tail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ WL 4 um2, Pelgrom 5.86 mV um per device gives 4.1 mV pair sigma
xinput_n integrate_n inn tail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to input_p, two fingers halve the drain junction
xreset_p integrate_p clock_bar vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ empties integrate_p in the low clock phase
xreset_n integrate_n clock_bar vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ matched to reset_p

* Latch precharge
* The equaliser removes what the precharge leaves of the last decision at ss, which otherwise
* shows up as several mV of memory.
xequalise latch_p clk latch_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the latch nodes in the low clock phase
xprecharge_p latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores latch_p within the 500 ps low phase at ss
xprecharge_n latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to precharge_p

* Latch
xcross_pp latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak, so both latch nodes fall quickly before regeneration
xcross_pn latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ matched to cross_pp
xcross_np latch_p latch_n foot_p vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ low threshold for fast regeneration at ss
xcross_nn latch_n latch_p foot_n vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matched to cross_np
xfoot_p foot_p integrate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turns on at 0.4 V of integrate_p, before a regular device would
xfoot_n foot_n integrate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to foot_p

* Latch buffers
* Ratioed for a high threshold, so they switch as soon as a latch node leaves vdd.
xbuffer_pn latch_p_bar latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-down raises the threshold
xbuffer_pp latch_p_bar latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 2 um output pull-down
xbuffer_nn latch_n_bar latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to buffer_pn
xbuffer_np latch_n_bar latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to buffer_pp

* Set-reset output
* Each latch node drives one equal pull-up directly, so both nodes see the same load.
* A NAND latch here loads the two nodes unequally and gave 8 mV of hysteresis at ss.
xset_q q latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a 2/4 inverter takes 36 ps into 10 fF at ss (tables/inverter_delay_ss.csv), the slow latch edge adds 25 ps
xreset_q q latch_p_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lowers q through the buffer
xset_qb qb latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to set_q
xreset_qb qb latch_n_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to reset_q

* Keeper
* Holds q and qb for the whole period. It is weak so that a decision overrides it.
xkeep_qn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, longer gate for a weak hold
xkeep_qp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xkeep_qbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xkeep_qbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

.ends slicer
