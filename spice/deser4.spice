* Four-bit deserialiser

.subckt deser4 d sclk lclk q0 q1 q2 q3 vdd vss

* bit clock phases
xbitclk_b_n bit_b sclk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one small gate on sclk, drives the clock gates of five flops
xbitclk_b_p bit_b sclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn for near-equal edges
xbitclk_n bit bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clock gates of five flops
xbitclk_p bit bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn for near-equal edges

* shift register on the falling edge of sclk
* shift stage 0
xshift0_in_n shift0_m1 bit d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xshift0_in_p shift0_m1 bit_b d vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift0_mfwd_n shift0_m2 shift0_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xshift0_mfwd_p shift0_m2 shift0_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift0_mfb_n shift0_m3 shift0_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift0_mfb_p shift0_m3 shift0_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift0_mhold_n shift0_m1 bit_b shift0_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xshift0_mhold_p shift0_m1 bit shift0_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift0_pass_n shift0_s1 bit_b shift0_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xshift0_pass_p shift0_s1 bit shift0_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift0_sfwd_n sh0 shift0_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xshift0_sfwd_p sh0 shift0_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xshift0_sfb_n shift0_s3 sh0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift0_sfb_p shift0_s3 sh0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift0_shold_n shift0_s1 bit shift0_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xshift0_shold_p shift0_s1 bit_b shift0_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
* shift stage 1
xshift1_in_n shift1_m1 bit sh0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xshift1_in_p shift1_m1 bit_b sh0 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift1_mfwd_n shift1_m2 shift1_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xshift1_mfwd_p shift1_m2 shift1_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift1_mfb_n shift1_m3 shift1_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift1_mfb_p shift1_m3 shift1_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift1_mhold_n shift1_m1 bit_b shift1_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xshift1_mhold_p shift1_m1 bit shift1_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift1_pass_n shift1_s1 bit_b shift1_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xshift1_pass_p shift1_s1 bit shift1_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift1_sfwd_n sh1 shift1_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xshift1_sfwd_p sh1 shift1_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xshift1_sfb_n shift1_s3 sh1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift1_sfb_p shift1_s3 sh1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift1_shold_n shift1_s1 bit shift1_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xshift1_shold_p shift1_s1 bit_b shift1_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
* shift stage 2
xshift2_in_n shift2_m1 bit sh1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xshift2_in_p shift2_m1 bit_b sh1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift2_mfwd_n shift2_m2 shift2_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xshift2_mfwd_p shift2_m2 shift2_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift2_mfb_n shift2_m3 shift2_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift2_mfb_p shift2_m3 shift2_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift2_mhold_n shift2_m1 bit_b shift2_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xshift2_mhold_p shift2_m1 bit shift2_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift2_pass_n shift2_s1 bit_b shift2_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xshift2_pass_p shift2_s1 bit shift2_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift2_sfwd_n sh2 shift2_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xshift2_sfwd_p sh2 shift2_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xshift2_sfb_n shift2_s3 sh2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift2_sfb_p shift2_s3 sh2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift2_shold_n shift2_s1 bit shift2_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xshift2_shold_p shift2_s1 bit_b shift2_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
* shift stage 3
xshift3_in_n shift3_m1 bit sh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xshift3_in_p shift3_m1 bit_b sh2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift3_mfwd_n shift3_m2 shift3_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xshift3_mfwd_p shift3_m2 shift3_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift3_mfb_n shift3_m3 shift3_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift3_mfb_p shift3_m3 shift3_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift3_mhold_n shift3_m1 bit_b shift3_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xshift3_mhold_p shift3_m1 bit shift3_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift3_pass_n shift3_s1 bit_b shift3_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xshift3_pass_p shift3_s1 bit shift3_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xshift3_sfwd_n sh3 shift3_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xshift3_sfwd_p sh3 shift3_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xshift3_sfb_n shift3_s3 sh3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xshift3_sfb_p shift3_s3 sh3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xshift3_shold_n shift3_s1 bit shift3_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xshift3_shold_p shift3_s1 bit_b shift3_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike

* lclk retimed on the rising edge of sclk
* The word clock is taken from this block's own sclk edge, half a period away from the shift
* edges, so the output register has the same margins in the even and the odd deserialiser.
xretime_in_n retime_m1 bit_b lclk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xretime_in_p retime_m1 bit lclk vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xretime_mfwd_n retime_m2 retime_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xretime_mfwd_p retime_m2 retime_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xretime_mfb_n retime_m3 retime_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xretime_mfb_p retime_m3 retime_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xretime_mhold_n retime_m1 bit retime_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xretime_mhold_p retime_m1 bit_b retime_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xretime_pass_n retime_s1 bit retime_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xretime_pass_p retime_s1 bit_b retime_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xretime_sfwd_n word retime_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xretime_sfwd_p word retime_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xretime_sfb_n retime_s3 word vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xretime_sfb_p retime_s3 word vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xretime_shold_n retime_s1 bit_b retime_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xretime_shold_p retime_s1 bit retime_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike

* word clock phases
xwordclk_b_n word_b word vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clock gates of four flops
xwordclk_b_p word_b word vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn for near-equal edges
xwordclk_n word_i word_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clock gates of four flops
xwordclk_p word_i word_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn for near-equal edges

* output register, q0 oldest
* output bit 0
xout0_in_n out0_m1 word_b sh3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xout0_in_p out0_m1 word_i sh3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout0_mfwd_n out0_m2 out0_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xout0_mfwd_p out0_m2 out0_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout0_mfb_n out0_m3 out0_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout0_mfb_p out0_m3 out0_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout0_mhold_n out0_m1 word_i out0_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xout0_mhold_p out0_m1 word_b out0_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout0_pass_n out0_s1 word_i out0_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xout0_pass_p out0_s1 word_b out0_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout0_sfwd_n q0 out0_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xout0_sfwd_p q0 out0_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xout0_sfb_n out0_s3 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout0_sfb_p out0_s3 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout0_shold_n out0_s1 word_b out0_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xout0_shold_p out0_s1 word_i out0_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
* output bit 1
xout1_in_n out1_m1 word_b sh2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xout1_in_p out1_m1 word_i sh2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout1_mfwd_n out1_m2 out1_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xout1_mfwd_p out1_m2 out1_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout1_mfb_n out1_m3 out1_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout1_mfb_p out1_m3 out1_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout1_mhold_n out1_m1 word_i out1_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xout1_mhold_p out1_m1 word_b out1_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout1_pass_n out1_s1 word_i out1_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xout1_pass_p out1_s1 word_b out1_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout1_sfwd_n q1 out1_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xout1_sfwd_p q1 out1_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xout1_sfb_n out1_s3 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout1_sfb_p out1_s3 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout1_shold_n out1_s1 word_b out1_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xout1_shold_p out1_s1 word_i out1_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
* output bit 2
xout2_in_n out2_m1 word_b sh1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xout2_in_p out2_m1 word_i sh1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout2_mfwd_n out2_m2 out2_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xout2_mfwd_p out2_m2 out2_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout2_mfb_n out2_m3 out2_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout2_mfb_p out2_m3 out2_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout2_mhold_n out2_m1 word_i out2_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xout2_mhold_p out2_m1 word_b out2_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout2_pass_n out2_s1 word_i out2_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xout2_pass_p out2_s1 word_b out2_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout2_sfwd_n q2 out2_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xout2_sfwd_p q2 out2_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xout2_sfb_n out2_s3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout2_sfb_p out2_s3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout2_shold_n out2_s1 word_b out2_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xout2_shold_p out2_s1 word_i out2_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
* output bit 3
xout3_in_n out3_m1 word_b sh0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master input
xout3_in_p out3_m1 word_i sh0 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout3_mfwd_n out3_m2 out3_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one pass gate
xout3_mfwd_p out3_m2 out3_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout3_mfb_n out3_m3 out3_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout3_mfb_p out3_m3 out3_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout3_mhold_n out3_m1 word_i out3_m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master feedback
xout3_mhold_p out3_m1 word_b out3_m3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout3_pass_n out3_s1 word_i out3_m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, master to slave
xout3_pass_p out3_s1 word_b out3_m2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike
xout3_sfwd_n q3 out3_s1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the next flop or the logic pin
xout3_sfwd_p q3 out3_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ twice wn for near-equal edges
xout3_sfb_n out3_s3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switched feedback never fights
xout3_sfb_p out3_s3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn for near-equal edges
xout3_shold_n out3_s1 word_b out3_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slave feedback
xout3_shold_p out3_s1 word_i out3_s3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ wider than the nfet so both halves conduct alike

.ends deser4
