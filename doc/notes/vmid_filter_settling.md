# Clock mean filter too slow to settle

A single RC pole cannot meet both limits. For 0.5 mV of 1 GHz ripple at ff it needs a time constant of at least 125 ns there, which stretches to about 210 ns at ss with the high res and cap corners and then takes about 1 us to come within 1 mV. The first two-section filter, 7.5 kohm and 4 pF a section, settled in 537 ns at tt and 679 ns at ss in `benches/blocks/vmid_filter.sp`.

The cause of the second miss is the load on vmid. The 2 pF that 16 data lanes and the clock receiver hang on vmid adds to the second capacitor, which put the Elmore time constant at 120 ns.

The fix keeps two sections and lowers each resistor to 5 kohm. The Elmore time constant is now 80 ns at tt and about 100 ns at ss, vmid comes within 1 mV in 360 ns at tt and 467 ns at ss, and the ripple stays under 0.03 mV at every corner.
