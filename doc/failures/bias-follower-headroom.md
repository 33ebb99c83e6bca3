# Bias follower without headroom at 1.71 V and -10 C

The bias follower XMP1 drained into a standard-threshold NMOS diode whose gate-source voltage came close to vdd/2 at the slow cold corners, and the OTA output that drives the follower's gate sat near ground. By operating point the follower had 143 mV across it at tt, 79 mV at ss_cold and 53 mV at ss, -10 C and 1.71 V with the passives low, where the OTA output stood at 0.10 V and its mirror device left saturation. The loop gain there fell to 9.7 dB against 25.7 dB at ss_cold (bias bench at the crossings, schematic), so the reference was held loosely, and a supply dip or a mismatch draw would have pulled every current in the IP down with it.

The diode and the five sink units are now LVT devices of 2 um by 4 um, which brings the diode down to about 0.6 V at ss and -10 C, and the follower is four units of 8 um by 1 um, which lowers its source-gate voltage and lifts the OTA output. The sink ratios are unchanged, so the currents still follow (vdd - vdd/2)/R. The bias bench now prints the follower's source-drain voltage, the OTA output and the loop gain, and rows hold them to at least 0.15 V, 0.2 V and 25 dB at every corner.
