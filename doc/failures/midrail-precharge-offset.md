# Precharge level off the always-on divider's

Once the precharge divider runs only through reset and the settle step, the node that the hold switches make of vctrl, C1 and vmid is left on the 1.8 MOhm divider, and it relaxes from the precharge divider's level toward that divider's with a time constant of 28 us, about 0.4 of the difference by the close. The first cut kept the old switches, a 10 um PMOS at the top and a 5 um NMOS at the bottom. Their 320 and 140 Ohm put the precharge divider's centre 2.0 mV below vdd/2 at tt, 3.3 mV at ss_cold and 1.3 mV at ff_hot (operating point of the two dividers alone, by hand), so the node would have moved by 0.5 to 1.3 mV during the search, against 0.3 mV allowed. A transmission gate with a high-threshold PMOS, tried to isolate the divider when off, did not conduct at mid-rail (19 MOhm at tt), and its 2 um NMOS alone gave 38 kOhm at ss_cold.

The top switch is now a 100 um LVT PMOS, whose 33 to 42 Ohm varies little over the corners, against a 16 um NMOS at the bottom. The divider is 2 x 18 kOhm, so that it settles the node to a fraction of a millivolt within the minimum reset and the settle step, and it reaches C1 through an 8 um LVT NMOS, which stays far off once the divider floats to vdd. The midrail_hold bench gives a drift of -0.017 mV at tt, +0.060 mV at ss_cold and -0.123 mV at ff_hot (schematic mid-rail, extracted VCO standing still).
