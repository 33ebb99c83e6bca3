# PFD reset pulse

The first PFD used three l=1.2 inverters after the AND and gave a reset pulse of 2.33 ns at tt and 1.90 ns at ff_hot (pfd bench, schematic). That met the first limit of 1.5 ns at ff_hot, but not the 2.2 ns that a carrier of 48 to 52% duty needs, where the normal edge after an extra edge can arrive 1.74 ns after the VCO edge. The same PFD had 104 transistors, a fifth of the whole circuit, which slowed every whole-circuit run.

The PFD was redrawn with data-high flip-flops of six transistors and a reset delay from long series pull-ups into a long-gate NOR. It has 38 transistors and gives 3.00 ns at tt, 3.94 ns at ss_cold and 2.38 ns at ff_hot (pfd bench, schematic). The pulse is shortest at ff and -10 C, 2.24 ns (`--corner ff_hot --at temp=-10`, run once outside CI).
