# Search logic's current in its clock trees

With clock gates on the step registers, gated ripple counters and the compare behind gates that open only in the read step, the flow's power analysis still gave 38.9 uA at tt (`python3 flow/run.py`, routed logic, the unit-delay activity of the logic testbench's typical table), 65% of it in clock buffers. The tree builder gave every clock and every gated clock it found three or more clkbuf_4 buffers, however few the sinks, and added delay buffers to match the gated trees to their roots: nine buffers on the VCO clock alone drew about 27 uW.

Only the two roots and the step clock now get trees, of clkbuf_1 and clkbuf_2, without insertion delay. Left out of the tree, the step clock's gate could not drive its 38 flip-flops (1.78 ns of slew against 1.5 ns at the slow corner), which is why it keeps its own. That gave 23.5 uA on the extracted VCO's table.

The next largest single cell was then an XNOR of both counters' lowest bits, switching on every VCO edge: synthesis had moved the read-step gates behind the first stage of the adder. The gates are now a module that synthesis keeps whole, and the two window synchronisers share one clock gate. The flow gives 19.95 uA at tt, with slacks of 0.848 ns slow and 0.099 ns fast.
