# Driver power above its budget

The plan gives the driver, its 0.5 V rail and its pre-driver about 1.6 mW at tt. On the PRBS7 window of `benches/blocks/driver_edges.sp` at tt the driver draws 0.75 mW from vdd and 1.34 mW from vddq, 2.09 mW in all.

The vddq part is set by the swing. A high bit draws 5 mA from 0.5 V through 100 ohm, so half ones cost 1.27 mW before any crowbar current. The pre-driver part is set by the switches. Both switches spread about 2.5:1 in resistance from ss at 125 C to ff at -40 C, against 1.3:1 for the series resistor, so they may hold only about 15% of the 50 ohm for the output impedance to stay within 50 ohm +-20% at ss and ff. That takes 160 um of lvt pull-up and 110 um of pull-down. Their gates hold about 350 fF (cgg_per_um in tables/gmid_nfet_01v8_lvt_tt.csv and tables/gmid_nfet_01v8_tt.csv), which costs about 0.57 mW at the transition rate of random data.

No fix is applied. Smaller switches save pre-driver power only by giving up the impedance margin, which is at most 2 ohm at ss and ff. The extra 0.5 mW adds 0.25 pJ/bit to the lane, against a plan of 4.9 pJ/bit and the specification's 24 pJ/bit.
