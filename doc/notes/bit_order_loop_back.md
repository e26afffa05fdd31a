# A swapped bit-order row in a loop-back

A loop-back from the transmit gearbox to `rx_lane` reads the same bit-order table at both ends, so a swap of two whole rows (serialiser input, slicer and deserialiser output together) moves a bit alike in both gearboxes. The first version of the round-trip test expected that such a swap could never be seen in a loop-back and asserted that it passed. It failed instead at the first channel offset.

The two permutations undo each other only when the receive chunks line up with the transmitted chunks. The deskew and the divider phase put the receive chunk boundary anywhere in the stream, and at seven alignments in eight the swapped bits land in different receive chunks, which breaks PRBS7, the marker and the frames.

The fix runs every swapped table, whole rows included, at two channel offsets one UI apart, so at least one offset is misaligned and the round trip must fail there. A separate test compares the table with the circuits themselves: chunk bit k leaves on dk and lands on the even slicer for even k, odd for odd k, at q k/2.
