* Deskew line

.subckt deskew_line ck
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ en64 en65 en66 en67 en68 en69 en70 en71 en72 en73 en74 en75 en76 en77 en78 en79
+ en80 en81 en82 en83 en84 en85 en86 en87 en88 en89 en90 en91 en92 en93 en94 en95
+ en96 en97 en98 en99 en100 en101 en102 en103 en104 en105 en106 en107 en108 en109 en110 en111
+ en112 en113 en114 en115 en116 en117 en118 en119 en120 en121 en122 en123 en124 en125 en126
+ sclk sclk_b vdd vss

* loaded chain, ck drives the first stage directly
xchain1_n n1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain1_p n1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain2_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain2_p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain3_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain3_p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain4_n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain4_p n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain5_n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain5_p n5 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain6_n n6 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain6_p n6 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain7_n n7 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain7_p n7 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain8_n n8 n7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain8_p n8 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain9_n n9 n8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain9_p n9 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain10_n n10 n9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain10_p n10 n9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain11_n n11 n10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain11_p n11 n10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain12_n n12 n11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain12_p n12 n11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain13_n n13 n12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain13_p n13 n12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain14_n n14 n13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain14_p n14 n13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain15_n n15 n14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain15_p n15 n14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain16_n n16 n15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain16_p n16 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain17_n n17 n16 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain17_p n17 n16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain18_n n18 n17 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain18_p n18 n17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain19_n n19 n18 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain19_p n19 n18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain20_n n20 n19 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain20_p n20 n19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain21_n n21 n20 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain21_p n21 n20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain22_n n22 n21 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain22_p n22 n21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain23_n n23 n22 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain23_p n23 n22 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain24_n n24 n23 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain24_p n24 n23 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain25_n n25 n24 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain25_p n25 n24 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain26_n n26 n25 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain26_p n26 n25 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain27_n n27 n26 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain27_p n27 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain28_n n28 n27 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain28_p n28 n27 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain29_n n29 n28 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain29_p n29 n28 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain30_n n30 n29 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain30_p n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain31_n n31 n30 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain31_p n31 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up
xchain32_n n32 n31 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.9 ps/fF at tt, 1/2 um row of tables/inverter_slope_tt.csv scaled
xchain32_p n32 n31 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn, odd and even nodes pair up

* thermometer loads, enable j on node j mod 32 plus 1
* Loads go round robin so that every node carries three or four at code 127 and
* consecutive codes alternate between rising and falling nodes, which keeps the duty cycle.
xload0_cap n1 plate0 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload0_switch plate0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload1_cap n2 plate1 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload1_switch plate1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload2_cap n3 plate2 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload2_switch plate2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload3_cap n4 plate3 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload3_switch plate3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload4_cap n5 plate4 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload4_switch plate4 en4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload5_cap n6 plate5 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload5_switch plate5 en5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload6_cap n7 plate6 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload6_switch plate6 en6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload7_cap n8 plate7 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload7_switch plate7 en7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload8_cap n9 plate8 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload8_switch plate8 en8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload9_cap n10 plate9 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload9_switch plate9 en9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload10_cap n11 plate10 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload10_switch plate10 en10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload11_cap n12 plate11 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload11_switch plate11 en11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload12_cap n13 plate12 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload12_switch plate12 en12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload13_cap n14 plate13 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload13_switch plate13 en13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload14_cap n15 plate14 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload14_switch plate14 en14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload15_cap n16 plate15 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload15_switch plate15 en15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload16_cap n17 plate16 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload16_switch plate16 en16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload17_cap n18 plate17 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload17_switch plate17 en17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload18_cap n19 plate18 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload18_switch plate18 en18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload19_cap n20 plate19 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload19_switch plate19 en19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload20_cap n21 plate20 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload20_switch plate20 en20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload21_cap n22 plate21 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload21_switch plate21 en21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload22_cap n23 plate22 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload22_switch plate22 en22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload23_cap n24 plate23 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload23_switch plate23 en23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload24_cap n25 plate24 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload24_switch plate24 en24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload25_cap n26 plate25 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload25_switch plate25 en25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload26_cap n27 plate26 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload26_switch plate26 en26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload27_cap n28 plate27 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload27_switch plate27 en27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload28_cap n29 plate28 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload28_switch plate28 en28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload29_cap n30 plate29 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload29_switch plate29 en29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload30_cap n31 plate30 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload30_switch plate30 en30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload31_cap n32 plate31 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload31_switch plate31 en31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload32_cap n1 plate32 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload32_switch plate32 en32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload33_cap n2 plate33 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload33_switch plate33 en33 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload34_cap n3 plate34 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload34_switch plate34 en34 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload35_cap n4 plate35 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload35_switch plate35 en35 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload36_cap n5 plate36 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload36_switch plate36 en36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload37_cap n6 plate37 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload37_switch plate37 en37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload38_cap n7 plate38 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload38_switch plate38 en38 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload39_cap n8 plate39 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload39_switch plate39 en39 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload40_cap n9 plate40 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload40_switch plate40 en40 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload41_cap n10 plate41 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload41_switch plate41 en41 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload42_cap n11 plate42 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload42_switch plate42 en42 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload43_cap n12 plate43 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload43_switch plate43 en43 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload44_cap n13 plate44 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload44_switch plate44 en44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload45_cap n14 plate45 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload45_switch plate45 en45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload46_cap n15 plate46 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload46_switch plate46 en46 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload47_cap n16 plate47 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload47_switch plate47 en47 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload48_cap n17 plate48 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload48_switch plate48 en48 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload49_cap n18 plate49 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload49_switch plate49 en49 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload50_cap n19 plate50 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload50_switch plate50 en50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload51_cap n20 plate51 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload51_switch plate51 en51 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload52_cap n21 plate52 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload52_switch plate52 en52 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload53_cap n22 plate53 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload53_switch plate53 en53 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload54_cap n23 plate54 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload54_switch plate54 en54 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload55_cap n24 plate55 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload55_switch plate55 en55 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload56_cap n25 plate56 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload56_switch plate56 en56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload57_cap n26 plate57 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload57_switch plate57 en57 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload58_cap n27 plate58 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload58_switch plate58 en58 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload59_cap n28 plate59 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload59_switch plate59 en59 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload60_cap n29 plate60 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload60_switch plate60 en60 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload61_cap n30 plate61 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload61_switch plate61 en61 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload62_cap n31 plate62 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload62_switch plate62 en62 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload63_cap n32 plate63 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload63_switch plate63 en63 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload64_cap n1 plate64 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload64_switch plate64 en64 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload65_cap n2 plate65 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload65_switch plate65 en65 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload66_cap n3 plate66 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload66_switch plate66 en66 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload67_cap n4 plate67 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload67_switch plate67 en67 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload68_cap n5 plate68 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload68_switch plate68 en68 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload69_cap n6 plate69 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload69_switch plate69 en69 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload70_cap n7 plate70 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload70_switch plate70 en70 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload71_cap n8 plate71 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload71_switch plate71 en71 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload72_cap n9 plate72 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload72_switch plate72 en72 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload73_cap n10 plate73 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload73_switch plate73 en73 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload74_cap n11 plate74 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload74_switch plate74 en74 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload75_cap n12 plate75 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload75_switch plate75 en75 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload76_cap n13 plate76 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload76_switch plate76 en76 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload77_cap n14 plate77 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload77_switch plate77 en77 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload78_cap n15 plate78 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload78_switch plate78 en78 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload79_cap n16 plate79 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload79_switch plate79 en79 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload80_cap n17 plate80 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload80_switch plate80 en80 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload81_cap n18 plate81 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload81_switch plate81 en81 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload82_cap n19 plate82 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload82_switch plate82 en82 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload83_cap n20 plate83 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload83_switch plate83 en83 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload84_cap n21 plate84 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload84_switch plate84 en84 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload85_cap n22 plate85 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload85_switch plate85 en85 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload86_cap n23 plate86 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload86_switch plate86 en86 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload87_cap n24 plate87 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload87_switch plate87 en87 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload88_cap n25 plate88 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload88_switch plate88 en88 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload89_cap n26 plate89 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload89_switch plate89 en89 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload90_cap n27 plate90 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload90_switch plate90 en90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload91_cap n28 plate91 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload91_switch plate91 en91 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload92_cap n29 plate92 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload92_switch plate92 en92 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload93_cap n30 plate93 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload93_switch plate93 en93 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload94_cap n31 plate94 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload94_switch plate94 en94 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload95_cap n32 plate95 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload95_switch plate95 en95 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload96_cap n1 plate96 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload96_switch plate96 en96 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload97_cap n2 plate97 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload97_switch plate97 en97 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload98_cap n3 plate98 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload98_switch plate98 en98 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload99_cap n4 plate99 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload99_switch plate99 en99 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload100_cap n5 plate100 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload100_switch plate100 en100 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload101_cap n6 plate101 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload101_switch plate101 en101 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload102_cap n7 plate102 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload102_switch plate102 en102 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload103_cap n8 plate103 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload103_switch plate103 en103 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload104_cap n9 plate104 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload104_switch plate104 en104 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload105_cap n10 plate105 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload105_switch plate105 en105 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload106_cap n11 plate106 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload106_switch plate106 en106 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload107_cap n12 plate107 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload107_switch plate107 en107 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload108_cap n13 plate108 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload108_switch plate108 en108 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload109_cap n14 plate109 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload109_switch plate109 en109 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload110_cap n15 plate110 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload110_switch plate110 en110 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload111_cap n16 plate111 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload111_switch plate111 en111 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload112_cap n17 plate112 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload112_switch plate112 en112 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload113_cap n18 plate113 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload113_switch plate113 en113 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload114_cap n19 plate114 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload114_switch plate114 en114 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload115_cap n20 plate115 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload115_switch plate115 en115 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload116_cap n21 plate116 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload116_switch plate116 en116 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload117_cap n22 plate117 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload117_switch plate117 en117 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload118_cap n23 plate118 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload118_switch plate118 en118 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload119_cap n24 plate119 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload119_switch plate119 en119 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload120_cap n25 plate120 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload120_switch plate120 en120 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload121_cap n26 plate121 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload121_switch plate121 en121 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload122_cap n27 plate122 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload122_switch plate122 en122 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload123_cap n28 plate123 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload123_switch plate123 en123 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload124_cap n29 plate124 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload124_switch plate124 en124 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload125_cap n30 plate125 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload125_switch plate125 en125 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off
xload126_cap n31 plate126 sky130_fd_pr__cap_mim_m3_1 w=1.08 l=1.08 $ 12.5 ps a code at tt, bottom plate on the chain node
xload126_switch plate126 en126 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small plate load when off

* output taper
xtaper1_n taper n32 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as a chain stage, last node sees a normal load
xtaper1_p taper n32 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as a chain stage
xtaper2_n split taper vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both output paths
xtaper2_p split taper vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ slow rise cancels the first chain stage, sets the sclk duty cycle

* true path
xtrue1_n true_mid split vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay matched by the pass gate
xtrue1_p true_mid split vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched by the pass gate
xtrue2_n sclk true_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slicer, deser4, div4 and 10 fF of wire
xtrue2_p sclk true_mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 wn for equal edges on the output load

* complement path
xpass_n comp_mid vdd split vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ always on, delay equal to true1
xpass_p comp_mid vss split vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, delay equal to true1
xcomp2_n sclk_b comp_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as true2
xcomp2_p sclk_b comp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as true2

* edge alignment pair
xalign1_n comp_mid true_mid vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weaker than true1, pulls comp_mid into step
xalign1_p comp_mid true_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weaker than true1, pulls comp_mid into step
xalign2_n true_mid comp_mid vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weaker than true1, pulls true_mid into step
xalign2_p true_mid comp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weaker than true1, pulls true_mid into step

.ends deskew_line
