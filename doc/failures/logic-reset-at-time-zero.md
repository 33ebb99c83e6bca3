# Search logic never left reset

In the first whole-circuit run, cal_done never rose and the VCO stopped when reset was released. The co-simulation wrapper started its held copy of rst_n at 0, so rst_n low at time zero was no falling edge and the asynchronous reset never ran. Every output of the search stayed unknown, the clock gates in the core latched clk_en low, and the logic never saw a clock.

The held copies now start unknown, so the first known 0 on rst_n is a falling edge and resets the search.
