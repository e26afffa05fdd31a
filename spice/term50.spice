* Receiver termination

.subckt term50 pad vss
* Keep every segment at the kit's narrowest width and near its shortest length. The heads carry no temperature
* coefficient and move only +-12.5% over the res corners, while the body moves +14% and -15% and adds +0.05%/C.
* At 0.35 um the process corner's poly width (10 nm wider at ss, 12 nm narrower at ff) also pulls against the
* sheet corner. Longer or wider segments leave ss at 125 C above 50 ohm +15%.
xsegments pad vss vss sky130_fd_pr__res_high_po w=0.35 l=0.53 m=30 mult=30 $ 1.49 kohm a segment with heads, 30 in parallel give 49.7 ohm at tt
.ends term50
