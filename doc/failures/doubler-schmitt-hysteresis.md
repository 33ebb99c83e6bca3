# Doubler Schmitt trigger never switched

In the first cut of the doubler the delayed branch stayed low, so ref2x only followed cin at 13.56 MHz (doubler bench, schematic, tt). The Schmitt trigger had 1 um input devices and 0.15 um feedback devices. The feedback devices were far stronger than the input stack, so the thresholds sat near the rails (about 1.63 V rising and close to 0 V falling in a 100 ns ramp run at tt). The RC node only swings between about 0.25 V and 1.55 V, so it never crossed them.

The feedback devices were lengthened to 1 um, the input devices shortened to 0.5 um and the p stack widened to 1.68 um. The thresholds are now about 0.57 V and 1.14 V at tt, and the slicer in the data path uses the same sizes.
