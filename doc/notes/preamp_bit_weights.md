# Preamp low trim bits across the kit's bins

The trim unit is a quarter of a 1.1 um pair finger, so bits 0 and 1 need a quarter and a half finger. The first candidates were a stack of two or four fingers and single devices at L 0.3 and 0.6 um. Against one finger at the same bias their weights ran from 0.2 to 0.45 for the stacks and from 0.005 to 0.28 for the long devices over tt, ss, ff and ss_cold.

The cause is the kit's model binning. Length and finger width each select a separate model, and at these lengths the threshold moves by 0.1 to 0.2 V from one bin to the next by a different amount at each corner. A stacked device also loses weight to body effect on its upper fingers.

The fix keeps every pair device in the bin of 0.18 to 0.25 um length. The pair and bits 2 to 6 use L 0.2 um fingers, bit 1 is a 0.55 um wide finger at L 0.2 and bit 0 is the same width at L 0.249. In `benches/blocks/preamp_trim.sp` bit 1 weighs 1.64 to 2.18 units and bit 0 0.95 to 1.42 units over the corners, the DNL stays between -0.82 and +1.03 LSB and no code reverses.
