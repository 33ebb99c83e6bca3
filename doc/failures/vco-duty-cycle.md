# VCO output duty cycle near 55%

The first ring gave a vco_out duty cycle of 54.6% at tt (schematic). The PMOS starvers were a 1:2 copy of the summing current and the inverters in the stage are weaker in the pull-up, so the rising edges of the ring nodes were slower than the falling ones. The PMOS reference diode was narrowed from 2 um to 1.6 um, so that the pull-up starvers carry about 25% more than the pull-down ones, and the first inverter of each output buffer was given a wider NMOS than PMOS to lower its threshold. The duty cycle at tt is now near 51%.
