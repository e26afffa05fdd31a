# Clocking chain margins unmeasured at ss_cold

At the crossed corner ss_cold (ss, 1.71 V, -40 °C), `benches/blocks/deser_chain.sp` decodes every word of both deserialisers and its own check passes, but it prints -5E+11 ps for the lclk and word setup margins of both deserialisers. The rows `deser4_margin_even` and `deser4_margin_odd` of `benches/crossed.toml` fail on that value.

The cause is the deck's search for the retime flop's sampling instant. A probe copy of the flop sees data edges that slide by 5 ps against its clock, and the deck keeps only edges within 150 ps of the clock edge. At ss_cold the retime flop takes falling data more than 150 ps before its clock edge, so no edge in the window is taken, the search keeps its starting values of -1 s and 0 s, and the sampling instant comes out as -0.5 s. The same instant is -84 ps at ff_hot_low and -143 ps at ss_low_rc, close to the window's edge.

The deserialisers themselves most likely keep their margin. The setup windows that the deck measures at ss_cold are 816 ps for lclk and 680 ps for the word on the even side, and 328 ps and 684 ps on the odd side. The retime flop needs 84 to 143 ps before its clock edge at the other crossings, and somewhat more than 150 ps at ss_cold.

To measure the margins at ss_cold, widen the search in `deser_chain.sp` from 150 ps to 250 ps. The 91 probe edges slide over about 450 ps in all, so check that the wider window still lies inside the sweep. The deck should also fail when a search brackets no instant, rather than print the starting values.
