# Divider toggled on both clock edges at ff_hot

The first divider was a TSPC toggle flip-flop with floating internal nodes. In the whole circuit at ff_hot it toggled on both edges of vco_out for stretches of a few cycles and put out pulses of 0.3 to 3 ns, so carrier_out inverted at random while the loop itself stayed locked within 1 ns. The data path followed each inversion and the decode bench counted 4 bit errors (decode bench at ff_hot, schematic). A standalone run with a clean clock did not show it.

The divider is now a static master-slave toggle flip-flop with clocked feedback in both latches. Standalone at ff_hot (1.89 V, 85 C) it gave 272 output periods for 543 VCO periods with edge spacings of 36.84 to 36.90 ns (run by hand, schematic).
