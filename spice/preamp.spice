* Trimmed preamplifier

.subckt preamp inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss

* Trim complements
xtrim_n0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, drives one switch gate at DC
xtrim_p0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a middle trip point
xtrim_n1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xtrim_p1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xtrim_n2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xtrim_p2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xtrim_n3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xtrim_p3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xtrim_n4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xtrim_p4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xtrim_n5 trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xtrim_p5 trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xtrim_n6 trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xtrim_p6 trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0

* Input pair, fixed part
* Every L 0.2 device is built from 1.1 um fingers because the kit bins its models by finger width and length.
* The unit of the trim is a quarter finger, so one code moves 2 of the 352 units on a side.
xpair_n outp inn tail tail sky130_fd_pr__pfet_01v8 w=79.2 l=0.2 nf=72 ad=11.48 as=11.8 pd=100.1 ps=102.9 $ 72 fingers plus 16 switched make 88 a side, LSB 0.86 to 1.06 mV at gm/ID 5.6 to 6.8 (L 0.2 lies between the 0.18 and 0.25 rows of tables/gmid_pfet_01v8_ss.csv)
xpair_p outn inp tail tail sky130_fd_pr__pfet_01v8 w=79.2 l=0.2 nf=72 ad=11.48 as=11.8 pd=100.1 ps=102.9 $ mirror of the inn side

* Input pair, inn side segments switched by trim
xseg_n6 inn_drain6 inn tail tail sky130_fd_pr__pfet_01v8 w=17.6 l=0.2 nf=16 ad=2.552 as=2.871 pd=22.24 ps=25.02 $ weight 64, 16 fingers
xseg_n5 inn_drain5 inn tail tail sky130_fd_pr__pfet_01v8 w=8.8 l=0.2 nf=8 ad=1.276 as=1.595 pd=11.12 ps=13.9 $ weight 32, 8 fingers
xseg_n4 inn_drain4 inn tail tail sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34 $ weight 16, 4 fingers
xseg_n3 inn_drain3 inn tail tail sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56 $ weight 8, 2 fingers
xseg_n2 inn_drain2 inn tail tail sky130_fd_pr__pfet_01v8 w=1.1 l=0.2 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ weight 4, 1 finger
xseg_n1 inn_drain1 inn tail tail sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ weight 2, half a finger by width, 1.64 to 2.18 units over the corners (preamp_trim runs)
xseg_n0 inn_drain0 inn tail tail sky130_fd_pr__pfet_01v8 w=0.55 l=0.245 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ weight 1, long-L half finger inside the pair's 0.18 to 0.25 um length bin, 0.95 to 1.42 units over the corners
xswitch_n6 inn_drain6 trim6 outp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt drain switch, about 100 mV across it over the corners with a fifth of the side current; the standard NMOS dropped 140 to 300 mV
xswitch_n5 inn_drain5 trim5 outp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of bit 6 for the same drop
xswitch_n4 inn_drain4 trim4 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half of bit 5 for the same drop
xswitch_n3 inn_drain3 trim3 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width from here down, up to 150 mV at ss_cold
xswitch_n2 inn_drain2 trim2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xswitch_n1 inn_drain1 trim1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xswitch_n0 inn_drain0 trim0 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Input pair, inp side segments switched by the complement
xseg_p6 inp_drain6 inp tail tail sky130_fd_pr__pfet_01v8 w=17.6 l=0.2 nf=16 ad=2.552 as=2.871 pd=22.24 ps=25.02 $ as the inn side
xseg_p5 inp_drain5 inp tail tail sky130_fd_pr__pfet_01v8 w=8.8 l=0.2 nf=8 ad=1.276 as=1.595 pd=11.12 ps=13.9 $ as the inn side
xseg_p4 inp_drain4 inp tail tail sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34 $ as the inn side
xseg_p3 inp_drain3 inp tail tail sky130_fd_pr__pfet_01v8 w=2.2 l=0.2 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56 $ as the inn side
xseg_p2 inp_drain2 inp tail tail sky130_fd_pr__pfet_01v8 w=1.1 l=0.2 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ as the inn side
xseg_p1 inp_drain1 inp tail tail sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as the inn side
xseg_p0 inp_drain0 inp tail tail sky130_fd_pr__pfet_01v8 w=0.55 l=0.245 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as the inn side
xswitch_p6 inp_drain6 trim6_b outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the inn side
xswitch_p5 inp_drain5 trim5_b outn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the inn side
xswitch_p4 inp_drain4 trim4_b outn vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the inn side
xswitch_p3 inp_drain3 trim3_b outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inn side
xswitch_p2 inp_drain2 trim2_b outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inn side
xswitch_p1 inp_drain1 trim1_b outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inn side
xswitch_p0 inp_drain0 trim0_b outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inn side

* Balance unit for code 64
* The inp side holds bits 5 to 0 at code 64, one unit short of bit 6 on the inn side, so this always-on copy of bit 0 closes the gap.
xseg_extra inp_drain_extra inp tail tail sky130_fd_pr__pfet_01v8 w=0.55 l=0.245 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of bit 0
xswitch_extra inp_drain_extra vdd outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of bit 0's switch, always on

* Loads
xload_p outp vss vss sky130_fd_pr__res_high_po w=1.41 l=9 $ 2.4 kohm with its head at tt and 2.7 kohm at ss, sized for gain 5.4 against 1.47 GHz at ss with wire and slicer loads, since the sinks carry most of the current
xload_n outn vss vss sky130_fd_pr__res_high_po w=1.41 l=9 $ as outp

* Output common-mode sinks
xsink_p outp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ 11 fingers of 2 um take up to 1.8 mA at ff with 0.42 V across, wider costs bandwidth at ss
xsink_n outn sink_gate vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ as outp

* Reference string
* The top segment sets the overdrive as a fraction of vdd, 0.222 V at 1.71 V and 0.235 V at 1.8 V. The string
* runs 43 uA, and the threshold reference's own 5 to 10 uA through the top segment adds about 30 mV of it.
xstring_top vdd shifted vss sky130_fd_pr__res_high_po w=1 l=13.5 $ 11% of the string
* The 84 um middle segment is drawn as four straight 21 um pieces joined in metal.
xstring_mid1 shifted string_mid1 vss sky130_fd_pr__res_high_po w=1 l=21 $ puts cm_target at 0.39 V at 1.8 V, first of four pieces
xstring_mid2 string_mid1 string_mid2 vss sky130_fd_pr__res_high_po w=1 l=21 $ second of four
xstring_mid3 string_mid2 string_mid3 vss sky130_fd_pr__res_high_po w=1 l=21 $ third of four
xstring_mid4 string_mid3 cm_target vss sky130_fd_pr__res_high_po w=1 l=21 $ last of four
xstring_bottom cm_target input_level vss sky130_fd_pr__res_high_po w=1 l=18 $ output common-mode target
xstring_low input_level vss vss sky130_fd_pr__res_high_po w=1 l=8 $ 0.12 to 0.13 V, the receiver input level for the replicas

* Threshold reference
* This device runs at low density one overdrive below vdd, so replica_gate is vdd less |Vth| less the overdrive.
xthreshold replica_gate replica_gate shifted shifted sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34 $ pair fingers at 1.2 to 2.3 uA/um, low enough that |VGS| follows |Vth| within a few UT
* The 400 um load is drawn as twenty straight 20 um pieces joined in metal.
xthreshold_load1 replica_gate threshold_load1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 420 kohm, 1 to 2 uA that starts the loop, first of twenty pieces
xthreshold_load2 threshold_load1 threshold_load2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 2 of twenty
xthreshold_load3 threshold_load2 threshold_load3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 3 of twenty
xthreshold_load4 threshold_load3 threshold_load4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 4 of twenty
xthreshold_load5 threshold_load4 threshold_load5 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 5 of twenty
xthreshold_load6 threshold_load5 threshold_load6 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 6 of twenty
xthreshold_load7 threshold_load6 threshold_load7 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 7 of twenty
xthreshold_load8 threshold_load7 threshold_load8 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 8 of twenty
xthreshold_load9 threshold_load8 threshold_load9 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 9 of twenty
xthreshold_load10 threshold_load9 threshold_load10 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 10 of twenty
xthreshold_load11 threshold_load10 threshold_load11 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 11 of twenty
xthreshold_load12 threshold_load11 threshold_load12 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 12 of twenty
xthreshold_load13 threshold_load12 threshold_load13 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 13 of twenty
xthreshold_load14 threshold_load13 threshold_load14 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 14 of twenty
xthreshold_load15 threshold_load14 threshold_load15 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 15 of twenty
xthreshold_load16 threshold_load15 threshold_load16 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 16 of twenty
xthreshold_load17 threshold_load16 threshold_load17 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 17 of twenty
xthreshold_load18 threshold_load17 threshold_load18 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 18 of twenty
xthreshold_load19 threshold_load18 threshold_load19 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 19 of twenty
xthreshold_load20 threshold_load19 vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ piece 20 of twenty
xthreshold_sink replica_gate mirror_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.6 to 8.1 uA that follows the replica, so the reference does not starve at ss_cold

* Replica of the pair and tail mirror
xreplica mirror_n replica_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34 $ 4 pair fingers at the pair's overdrive, 59 uA at tt
xmirror_n1 mirror_n mirror_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long L for matching, tables/gmid_nfet_01v8_tt.csv
xmirror_n2 mirror_p mirror_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of mirror_n1
xmirror_p mirror_source mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 fingers of the tail
xmirror_pair mirror_p input_level mirror_source mirror_source sky130_fd_pr__pfet_01v8 w=4.4 l=0.2 nf=4 ad=0.638 as=0.957 pd=5.56 ps=8.34 $ pair replica, gives mirror_p the tail's own VSD
xtail tail mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=176 l=0.18 nf=88 ad=25.52 as=26.1 pd=201.5 ps=206.1 $ 44 times mirror_p, so each side runs at the replica's density; 0.36 V of headroom at ss_cold

* Common-mode sense
* The outputs are sensed directly rather than through a replica branch. The sinks carry most of the pair current
* and the loads are 2.4 kohm, so a 1% current error in a replica moved the output common mode by about 30 mV.
* Each 86 um sense resistor is drawn as four straight 21.5 um pieces joined in metal.
xsense_p1 outp sense_p1 vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 80 kohm, 34 times a load, costs about 2% of gain, first of four pieces
xsense_p2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ piece 2 of four
xsense_p3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ piece 3 of four
xsense_p4 sense_p3 cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ piece 4 of four
xsense_n1 outn sense_n1 vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ as sense_p, first of four pieces
xsense_n2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ piece 2 of four
xsense_n3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ piece 3 of four
xsense_n4 sense_n3 cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ piece 4 of four

* Common-mode amplifier
xamp_tail amp_tail mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail finger, 26 uA at tt
xamp_in cm_mirror cm_sense amp_tail amp_tail sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ L 0.25 for gain, leaves 0.2 V across amp_tail at ss_cold
xamp_ref sink_gate cm_target amp_tail amp_tail sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as amp_in
xamp_mirror_in cm_mirror cm_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ long L, high output resistance
xamp_mirror_out sink_gate cm_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ as amp_mirror_in
xamp_cap sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, dominant pole of the common-mode loop, 6% overshoot at most after a supply step (preamp_startup runs)

.ends preamp
