# Drawn VCO ran 40% slow

The first extraction of the drawn VCO ran at 11.8 MHz at code 0 and 25.8 MHz at code 31 at tt, against 20.6 and 44.7 MHz on the schematic, so no code reached 27.12 MHz at tt or ss_cold (vco bench of `signoff/vco.toml` and `signoff sim` with the layout key, extracted, capacitance only). DRC and LVS were clean.

## Cause

The ring's own wiring and junctions. Magic gives the ring devices source and drain areas of 0.5 um by their width against the 0.29 um that the schematic assumed, and each ring node carries 4 to 10 fF of wire, with the larger share on n5, which also drives the output and tap buffers. The mirror currents did not move. A first reading blamed the single multi-finger devices of the diode, tail and base, because outside `signoff` they carry less current than the same fingers drawn apart. That holds only without the kit's `ngbehavior=hsa`. With it, which `signoff` sets, the nf devices and the separate fingers gave the same 20.59 MHz at code 0 (runs by hand at tt, schematic).

## Fix

The reference diode went from 17 fingers to 10, which raises the base, the tail and every trim unit by 1.7 times against the bias current and keeps their ratios. On the extracted VCO the range is then 19.8 to 41.5 MHz at tt, 15.4 to 32.9 at ss_cold, 22.9 to 49.7 at ff_hot and 23.1 to 49.2 at ff, -10 C, 1.89 V, with a largest step of 3.43% (`signoff sim` of the vco bench, extracted). The VCO draws about 24 uA at tt with its bias, against 18.6 uA before. Kv at vmid fell to 10.5 MHz/V at ss_cold (17.2 at tt), because the larger tail current leaves the tail less headroom at 1.71 V.
