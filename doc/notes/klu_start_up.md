# KLU runs from the default solver's operating point

The lane, the characterisation's transients, the offset bench's bisections, the deskew bench and the deskew ramp now run with ngspice's KLU solver. KLU factors and solves the kit's large matrices several times faster than the default solver, but from its own operating point it can leave a latch in the other state. `benches/operating_point.py` therefore runs each deck twice in the same bench run. The first run solves the operating point with the default solver and writes every node. The second run is the deck itself under KLU, with a `.nodeset` for every node from the first.

## Two faults found on the way

**The transmitters' first clock edges.** In a 3 ns run of the tt lane deck, the default solver switched the clock lane's transmit pad low about 0.4 ns after the first ck1g rise, and the data pad followed. Under KLU, with or without the `.nodeset`, the clock pad held its operating-point level until the second ck1g rise and the data pad until the first ck250 period had passed. The receiver's clock receiver then sat near mid-rail for a nanosecond, and the pads kicked `vmid` up by 1.25 mV. The 92 pF filter holds that for the rest of the run, so row `lane_vmid_settled` would have read the start-up rather than the settling. From 6 ns on every edge of the two runs agreed within 0.9 ps. The lane deck now holds `vmid` at the characterised clock pad mean through an ideal switch until the receiver's reset ends at 6 ns, which is where the settling window of that row begins. The switch opens for good at 6 ns and is the deck's only ideal element besides its sources.

**A `.nodeset` on a source node.** In the offset bench's slicer deck, KLU stopped every transient with "doAnalyses: out of memory" as soon as the deck held `.nodeset v(common)`. That node is held by a voltage source to ground and is also the reference of two controlled sources. A node that a voltage source holds against ground needs no hint, so `klu_deck` now leaves out every top-level node that a voltage source holds against ground. The slicer deck then gave the same offsets as the default solver to the last printed digit (7.090 and 0.879 mV at tt, sample 1) in 9.5 CPU s instead of 11.8.
