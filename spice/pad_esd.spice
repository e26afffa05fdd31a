* Pad ESD diodes

.subckt pad_esd pad vdd vss
xdiode_ground vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44 $ 20 x 2 um, the reduced ESD target of a pad that stays inside the package
xdiode_supply pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44 $ 20 x 2 um, matches the ground diode for either polarity of discharge
.ends pad_esd
