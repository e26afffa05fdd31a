# vmid follows the data lanes

The row `lane_vmid_settled` failed at tt and ff with 2.29 and 1.71 mV between the mean of `vmid` over 6 to 10 ns and over the last 4 ns of the lane run. It looked like a start-up dip of the clock lane. A schematic run of the clock lane alone, built from the characterisation's decks and run by hand (clock transmitter, package and `clock_rx`, started at the characterised mean of 103.82 mV at tt) moved `vmid` by less than 0.3 mV over 30 ns, so the clock lane is not the cause. A 30 ns schematic lane run at tt, built by `benches/lane.py` and run by hand, that wrote `vmid`, the preamp's `inn` and the data pad showed `vmid` following the data pad: it sat near 100.3 mV while the pad was low for 3 ns and rose to 104.6 mV after a run of ones.

The cause is the preamp's PMOS input pair. Its common source node follows the data at `inp`, and the gate capacitance of the `inn` half couples that swing onto `inn`, which the mission switch in `rx_input` ties to `vmid`. The 4 pF at the `vmid` node takes the charge, about 17 fC peak to peak from one lane. Windows 4 ns long at the start and the end of the run hold different bits, so the old row measured the pattern as much as the settling.

The lane now takes its two `vmid` windows one PRBS7 period apart (127 UI), where the same bits pass the pad, so the difference is settling alone. It also prints `vmid_ripple_mv`, the peak-to-peak of `vmid` averaged over whole clock periods. On the waveforms of the lanes that the fault check's clean run made at commit 82df745 (codes 64/35, 64/28 and 64/33), the settling is 0.80 mV at tt, 1.03 mV at ss and 0.27 mV at ff, and the ripple is 4.3, 3.5 and 4.6 mV. The ss lane at the code that the moved sweep threshold gives, 26, built by `benches/lane.py` and run by hand, settled by 1.04 mV with 3.5 mV of ripple. Part of the settling that remains is the same coupling: the deck starts from an operating point with the data pad still, and the charge the pair draws once data flows leaks away through the filter at about 100 ns.

One lane is a small load. With 18 lanes sending the same bits, as every lane does with the shared PRBS7 generator during training, an estimate by charge sharing (18 times 17 fC on about 6 pF) gives tens of millivolts of threshold movement on `vmid`. That estimate has not been simulated. It belongs to the front end, where a local filter on each lane's threshold, a larger `vmid` capacitor, or training patterns that differ from lane to lane would each reduce it. It is open, and design review row L1 holds it.
