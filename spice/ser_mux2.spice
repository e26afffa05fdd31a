* Serialiser stage mux

.subckt ser_mux2 d0 d1 ck q vdd vss

* Buffer the clock
xclock_bar_p ck_bar ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 2.5 times n, rise meets fall at tt in tables/inverter_delay_tt.csv
xclock_bar_n ck_bar ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ one gate on the bench clock, drives eight
xclock_buf_p ck_buf ck_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 2.5 times n for equal edges
xclock_buf_n ck_buf ck_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives eight clock gates

* Sample d1 on the falling edge and hold it while ck is low
xhold1_in_pd hold1_in_pmid d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xhold1_in_pc hold1_bar ck_bar hold1_in_pmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xhold1_in_nc hold1_bar ck_buf hold1_in_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xhold1_in_nd hold1_in_nmid d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xhold1_out_p hold1 hold1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xhold1_out_n hold1 hold1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xhold1_keep_pd hold1_keep_pmid hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold1_keep_pc hold1_bar ck_buf hold1_keep_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold1_keep_nc hold1_bar ck_bar hold1_keep_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold1_keep_nd hold1_keep_nmid hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives

* Sample d0 on the same falling edge
xfirst0_in_pd first0_in_pmid d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xfirst0_in_pc first0_bar ck_bar first0_in_pmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xfirst0_in_nc first0_bar ck_buf first0_in_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xfirst0_in_nd first0_in_nmid d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xfirst0_out_p first0 first0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xfirst0_out_n first0 first0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xfirst0_keep_pd first0_keep_pmid first0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xfirst0_keep_pc first0_bar ck_buf first0_keep_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xfirst0_keep_nc first0_bar ck_bar first0_keep_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xfirst0_keep_nd first0_keep_nmid first0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives

* Hold d0 while ck is high
xhold0_in_pd hold0_in_pmid first0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xhold0_in_pc hold0_bar ck_buf hold0_in_pmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xhold0_in_nc hold0_bar ck_bar hold0_in_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xhold0_in_nd hold0_in_nmid first0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xhold0_out_p hold0 hold0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for equal edges
xhold0_out_n hold0 hold0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to settle
xhold0_keep_pd hold0_keep_pmid hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold0_keep_pc hold0_bar ck_bar hold0_keep_pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold0_keep_nc hold0_bar ck_buf hold0_keep_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives
xhold0_keep_nd hold0_keep_nmid hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clocked off while the input drives

* Select the held inputs
xselect0_pd select0_pmid hold0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xselect0_pc mux_bar ck_bar select0_pmid vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xselect0_nc mux_bar ck_buf select0_nmid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pair drives the output inverter
xselect0_nd select0_nmid hold0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pair drives the output inverter
xselect1_pd select1_pmid hold1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xselect1_pc mux_bar ck_buf select1_pmid vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice n for equal edges
xselect1_nc mux_bar ck_bar select1_nmid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pair drives the output inverter
xselect1_nd select1_nmid hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stacked pair drives the output inverter

* Drive the next stage
xbuffer_p q mux_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 $ 2.2 times n for equal edges
xbuffer_n q mux_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ next stage input and its wire, about 5 fF

.ends ser_mux2
