# Preamp segment switches dropping too much

The trim segments reach the outputs through NMOS drain switches. With the standard nfet_01v8 at 3, 1.5, 0.75 and 0.42 um, the switches dropped 140 to 180 mV at tt, ss and ff and 300 to 650 mV at ss_cold with all bits on. An earlier 1 um switch on bit 6 dropped 0.28 V at ss, pushed its segment close to triode and cut the gain from 4.6 to 4.0.

The cause is the switch's threshold. Its source sits at the 0.38 V output, so body effect adds to a threshold that is already near 0.8 V at ss_cold, and the gate has only 1.3 V to work with.

The fix uses nfet_01v8_lvt for all fifteen switches at the same widths. The drop is now about 100 mV on bit 6 and at most 150 mV on the smallest bits, and in the netlist of the time the bandwidth at ss rose from 1.52 to 1.57 GHz because less width sits on the outputs. A standard switch of twice the width would have held the drop at the cost of that bandwidth.
