* Half-rate output mux

.subckt mux2_hr d0 d1 ck q vdd vss

* Split the clock into true and complement phases
* The complement goes through an always-on pass gate so that both phases cross together,
* and a weak cross-coupled pair pulls them into line. The input inverter's p side is sized
* to centre the output duty cycle.
xclock_in_p ck_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ 2.7 times n centres the duty cycle
xclock_in_n ck_n ck vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast enough that its own skew stays small
xclock_true_p ck_true ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
xclock_true_n ck_true ck_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 12 fF of clock gates
xclock_comp_n ck_comp vdd ck_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the true phase inverter
xclock_comp_p ck_comp vss ck_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the true phase inverter
xalign_true_p ck_comp ck_true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xalign_true_n ck_comp ck_true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without slowing
xalign_comp_p ck_true ck_comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n
xalign_comp_n ck_true ck_comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, aligns without slowing

* Sample d1 on the falling edge and hold it while ck is low
xhold1_in_pd hold1_in_pmid d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xhold1_in_pc hold1_bar ck_comp hold1_in_pmid vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xhold1_in_nc hold1_bar ck_true hold1_in_nmid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xhold1_in_nd hold1_in_nmid d1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xhold1_out_p hold1 hold1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for equal edges
xhold1_out_n hold1 hold1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pass gate
xhold1_keep_pd hold1_keep_pmid hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold1_keep_pc hold1_bar ck_true hold1_keep_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold1_keep_nc hold1_bar ck_comp hold1_keep_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold1_keep_nd hold1_keep_nmid hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives

* Sample d0 on the same falling edge
xfirst0_in_pd first0_in_pmid d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xfirst0_in_pc first0_bar ck_comp first0_in_pmid vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xfirst0_in_nc first0_bar ck_true first0_in_nmid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xfirst0_in_nd first0_in_nmid d0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xfirst0_out_p first0 first0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xfirst0_out_n first0 first0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xfirst0_keep_pd first0_keep_pmid first0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xfirst0_keep_pc first0_bar ck_true first0_keep_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xfirst0_keep_nc first0_bar ck_comp first0_keep_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xfirst0_keep_nd first0_keep_nmid first0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives

* Hold d0 while ck is high
xhold0_in_pd hold0_in_pmid first0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xhold0_in_pc hold0_bar ck_true hold0_in_pmid vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xhold0_in_nc hold0_bar ck_comp hold0_in_nmid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xhold0_in_nd hold0_in_nmid first0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ settles in a quarter of the 500 ps half period
xhold0_out_p hold0 hold0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for equal edges
xhold0_out_n hold0 hold0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the pass gate
xhold0_keep_pd hold0_keep_pmid hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold0_keep_pc hold0_bar ck_comp hold0_keep_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold0_keep_nc hold0_bar ck_true hold0_keep_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold0_keep_nd hold0_keep_nmid hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives

* Select the held inputs
xpass0_n mux ck_true hold0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the first buffer, about 6 fF
xpass0_p mux ck_comp hold0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for equal edges
xpass1_n mux ck_comp hold1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the first buffer, about 6 fF
xpass1_p mux ck_true hold1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice n for equal edges

* Drive the 30 fF driver input
xbuffer1_p mux_bar mux vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice n, faster fall sets equal output edges
xbuffer1_n mux_bar mux vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fanout of three into the last stage
xbuffer2_p q mux_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2.7 times n for equal edges
xbuffer2_n q mux_bar vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 1 ps/fF at ss into 30 fF, tables/inverter_slope_ss.csv

.ends mux2_hr
