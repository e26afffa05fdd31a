# Deskew step above 25 ps at ss_cold

At the crossed corner ss_cold (ss, 1.71 V, -40 °C, high capacitors), `benches/blocks/deskew_steps.sp` gives the deskew line a largest step of 27.2 ps on the rising edge and 26.3 ps on the falling edge, against the 25 ps of the specification. The mean step there is 22.0 ps and the range 2792 ps, so the line as a whole is within its budget. Only every second code is too large, 48 codes in all.

The cause is the balance of the chain's pull-ups and pull-downs. The loads go round robin over the chain's nodes, so consecutive codes load a node that the pfet drives on the measured edge and then one that the nfet drives. A load costs more delay on a node whose driving device is the weaker one. The chain's inverters are 0.84 um nfets with 1.68 um pfets, and at ss and -40 °C the pfets are the weaker side by far.

| corner | mean step | steps on pfet-driven nodes | steps on nfet-driven nodes | largest step |
|---|---|---|---|---|
| ss_cold | 22.0 ps | 25.9 ps | 18.1 ps | 27.2 ps |
| ff_high_rc | 13.4 ps | 15.4 ps | 11.5 ps | 15.9 ps |
| ff_hot_low | 8.6 ps | 9.5 ps | 7.8 ps | 9.9 ps |
| ss_low_rc | 11.4 ps | 11.9 ps | 10.9 ps | 12.2 ps |

The figures are for the rising edge, from `signoff sim benches/crossed.toml deskew_steps` at each corner. The falling edge shows the same split with the roles of the nodes swapped. The split is largest at the cold corners, where the pfets' threshold rises most.

A balanced chain would hold ss_cold near its 22 ps mean. You can get there with wider chain pfets, but that moves the node capacitance, the range at ff and the duty cycle that the taper stages were tuned to cancel (see the note on the deskew line's duty cycle). It needs the deskew sweep at every corner again, so it is not a small mend, and the figure stands until the line is resized.
