# VCO trim sweep disturbed at major code changes

In the first sweep bench, with 250 ns for each code and an 80 ns settling time, the steps at codes 7 to 8, 15 to 16 and 23 to 24 read low and the following steps read high (15 to 16 gave 0.26 of the mean step at tt, schematic). The switched trim units kick the shared gate node ib_vco through their gate-drain capacitance, and that node recovers slowly because about 80 unit gates hang on a reference current of about 1.2 uA. The unit device was reduced from 1 um by 8 um to 0.5 um by 4 um, which cuts the gate load by four, and the bench now waits 150 ns after each code change within a 350 ns slot. Note that in use the calibration counts over 32 carrier cycles (2.4 us) after a code change, so the search itself does not see this transient.
