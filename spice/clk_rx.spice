* Clock receiver

* A PMOS pair compares the pad with vmid, and both of its outputs are AC coupled into
* self-biased inverters. Each inverter input rests at its own threshold, so neither the pair's
* offset nor an inverter threshold moves the duty cycle. fclk is high while the pad is above its
* mean, which is also what vmid holds.

.subckt clk_rx pad vmid fclk vdd vss

* Bias
xreference bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the tail mirror, 13 uA/um sets VSG near 1.16 V
xreference_load bias vss vss sky130_fd_pr__res_high_po w=0.35 l=25.94 $ 25 kOhm with heads, about 26 uA at tt

* First stage
xtail source_first bias vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 7 times the reference, about 180 uA
xinput_pad first_n pad source_first vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 8.5 at 7.5 uA/um and L 0.15, tables/gmid_pfet_01v8_tt.csv, keeps the pad near 9 fF
xinput_mid first_p vmid source_first vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to input_pad
xload_n first_n vss vss sky130_fd_pr__res_high_po w=0.35 l=4.40 $ 5 kOhm with heads, 0.45 V common mode keeps the pair saturated
xload_p first_p vss vss sky130_fd_pr__res_high_po w=0.35 l=4.40 $ matched to load_n

* Coupling and self-biased inverters
* first_p rises and first_n falls when the pad rises. The coupling corner is 65 MHz, so a deck
* that starts the pad away from its mean settles within about 10 ns.
xcouple_a couple_a first_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, ten times the inverter input, bottom plate on the first stage
xsense_an sense_a couple_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps gain at ss_cold, where a regular 2/4 inverter locked up
xsense_ap sense_a couple_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a threshold near mid-rail
xfeedback_a sense_a couple_a vss sky130_fd_pr__res_high_po w=0.35 l=25.94 $ 25 kOhm with heads, light load on sense_a
xcouple_b couple_b first_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to couple_a
xsense_bn sense_b couple_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to sense_an
xsense_bp sense_b couple_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to sense_ap
xfeedback_b sense_b couple_b vss sky130_fd_pr__res_high_po w=0.35 l=25.94 $ matched to feedback_a

* Second inverters
xdrive_an drive_a sense_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold to follow the sense inverter's threshold
xdrive_ap drive_a sense_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a regular 2/4 inverter takes 29 ps into 10 fF at tt, tables/inverter_delay_tt.csv
xdrive_bn drive_b sense_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to drive_an
xdrive_bp drive_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to drive_ap

* Cross-coupled pair
* Pulls drive_a and drive_b into exact complements, which averages what is left of the edge
* errors of the two paths.
xcross_an drive_b drive_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the drive inverters, so it never stalls an edge
xcross_ap drive_b drive_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xcross_bn drive_a drive_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same
xcross_bp drive_a drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* Output
xoutput_n fclk drive_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 37 ps fall into 40 fF at tt, tables/inverter_delay_tt.csv
xoutput_p fclk drive_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 42 ps rise into 40 fF at tt, same table

.ends clk_rx
