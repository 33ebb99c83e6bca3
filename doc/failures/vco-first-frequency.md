# VCO first cut ran at twice the target

The first ring, with 0.5 um by 0.5 um NMOS and 1 um by 0.5 um PMOS inverters, ran at 63 MHz at code 16 at tt with 3.1 uA in each stage (schematic). Its node capacitance was only about 5.5 fF, against the 12 fF that 27.12 MHz needs at that current. The inverter devices were widened to 0.84 um and 1.68 um at L = 0.5 um, so the gate load of the next stage sets the node capacitance, and the diode was widened to 17 units to lower the unit current by 6%.
