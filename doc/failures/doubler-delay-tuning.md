# Doubler delay too long

With a 100 um resistor (about 112 kOhm) and a 10 um by 10 um MIM capacitor, the delayed branch switched 24.3 ns after a rising cin edge and 21.1 ns after a falling one (doubler bench, schematic, tt), against the 18.4 ns target. The RC node did not settle within a half period, so its swing and the crossing time grew together, and the lower Schmitt threshold sat below mid-swing.

The resistor was shortened to 70 um and the Schmitt trigger's p stack widened, which gives 18.6 ns and 17.3 ns at tt. Note that the delay still follows the passives and the thresholds over the corners (about 23 ns at ss_cold and 13.8 ns at ff_hot), which moves the ref2x falling edges and the flip positions that give an extra edge.
