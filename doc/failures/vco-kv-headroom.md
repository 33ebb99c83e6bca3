# VCO tuning slope halved at ss_cold

With a 0.75 um by 2 um LVT pair on a tail of 18 units, Kv was 23.0 MHz/V at tt but only 9.8 MHz/V at ss_cold (schematic, vco bench). At 1.71 V and -10 C the pair's source sits about 0.75 V above vmid, which leaves the tail units too little drain voltage, so the tail current and with it the pair's transconductance fall. The pair was widened to 1.5 um, which lowers its gate-source voltage, and the tail was cut to 12 units with the base raised to 19 units, so that the current at vmid is unchanged and Kv at tt stays near 20 MHz/V. Short runs at code 9 (tt) and code 19 (ss_cold) then gave 23.0 and 18.6 MHz/V.
