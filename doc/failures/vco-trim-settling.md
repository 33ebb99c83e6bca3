# VCO trim sweep disturbed at major code changes

In the first sweep bench, with 250 ns for each code and an 80 ns settling time, the steps at codes 7 to 8, 15 to 16 and 23 to 24 read low and the following steps read high (15 to 16 gave 0.26 of the mean step at tt, schematic). The switched trim units kick the shared gate node ib_vco through their gate-drain capacitance, and that node recovers slowly because about 80 unit gates hang on a reference current of about 1.2 uA. The unit device was reduced from 1 um by 8 um to 0.5 um by 4 um, which cuts the gate load by four, and the bench now waits 150 ns after each code change within a 350 ns slot. Note that in use the calibration counts over 32 carrier cycles (2.4 us) after a code change, so the search itself does not see this transient.

The drawn VCO brought the same effect back. Its extracted wiring on the mirror's gate node and on the summing node made the step from code 15 to 16 read 0.69 of the mean step at ss_cold with 150 ns of settling (vco bench, extracted). A later window of the same run gave about 0.85, so the bench now gives each code 600 ns and measures after 300 ns, and the step reads 0.98 at every corner. The sweep runs at 0.2 ns steps, which gave every figure within 0.2% of a run at 50 ps on all four corners tried (tt, ss_cold, ff_hot and ff at -10 C, extracted) in a third of the CPU time.
