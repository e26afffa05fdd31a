* Receiver input selector

.subckt rx_input pad vmid vref vref_hi vref_lo cal swap refsel inp inn vdd vss

* Control inverters
xcal_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum size
xcal_p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xswap_n swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cal
xswap_p swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as cal
xrefsel_n refsel_b refsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as cal
xrefsel_p refsel_b refsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as cal

* Mission threshold select, vmid when cal and refsel are low
xvmid_gate_n1 pick_vmid cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xvmid_gate_n2 pick_vmid refsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xvmid_gate_p1 vmid_stack cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter's PMOS
xvmid_gate_p2 pick_vmid refsel vmid_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as p1

* Mission threshold select, vref when cal is low and refsel is high
xvref_gate_n1 pick_vref cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xvref_gate_n2 pick_vref refsel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xvref_gate_p1 vref_stack cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the vmid NOR
xvref_gate_p2 pick_vref refsel_b vref_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the vmid NOR

* Calibration select, straight when cal is high and swap is low
xstraight_gate_n1 pick_straight cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xstraight_gate_n2 pick_straight swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xstraight_gate_p1 straight_stack cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the vmid NOR
xstraight_gate_p2 pick_straight swap straight_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the vmid NOR

* Calibration select, swapped when cal and swap are high
xswapped_gate_n1 pick_swapped cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xswapped_gate_n2 pick_swapped swap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, static
xswapped_gate_p1 swapped_stack cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the vmid NOR
xswapped_gate_p2 pick_swapped swap_b swapped_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the vmid NOR

* Pass gates to inp
* Each pass gate is two 3 um fingers with inp or inn on the shared middle stripe, so both inputs carry equal junctions.
xpass_pad inp cal_b pad vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 6 um for Ron under 300 ohm with margin, 218 ohm at ss (rx_input runs)
xpass_hi_p inp pick_straight vref_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the pad gate, inp on the middle stripe
xpass_lo_p inp pick_swapped vref_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the pad gate, inp on the middle stripe
xpass_dummy inp vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ always off, gives inp the same four gates of junction and overlap as inn

* Pass gates to inn
xpass_vmid inn pick_vmid vmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the pad gate, inn on the middle stripe
xpass_vref inn pick_vref vref vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the pad gate, inn on the middle stripe
xpass_lo_n inn pick_straight vref_lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the pad gate, inn on the middle stripe
xpass_hi_n inn pick_swapped vref_hi vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as the pad gate, inn on the middle stripe

.ends rx_input
