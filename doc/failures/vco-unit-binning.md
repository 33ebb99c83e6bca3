# VCO unit current set by model binning

The first trim array used one wide device each for the reference diode (W = 16 um), the pair tail and the base current, against trim units of W = 1 um, all at L = 8 um. At tt one trim unit then carried 172 nA instead of the 75 nA that the 1:16 width ratio gives, and the base current was 10.7 units instead of 25. This was found in a schematic transient at tt. The cause is that the kit's transistor models are binned by width, so a 16 um device and a 1 um device of the same length have different threshold voltages and are not a 16:1 mirror.

The diode, tail, base and trim currents were then built from repeated instances of one 0.5 um by 4 um unit, which took 79 transistors besides the trim switches. To cut that count, the diode, tail and base are now single devices of 17, 12 and 19 fingers, each finger as wide as the unit. The kit selects its bin by finger width, so the ratios follow the finger count. In an operating point of the diode and one unit alone (schematic), a plain 8.5 um diode gave the unit 3.6 times its share of the reference current, while the 17-finger diode gave 1.00 times at tt. The kit's corner shift of the threshold still uses the total width, and the same run gave 0.95 at ss_cold, 1.05 at ff_hot and 1.05 at ff with -10 C. The trim units stay repeated instances, because the MSB step rests on equal units.

In the vco bench (schematic) the largest trim step at ff_hot rose from 3.54% to 3.65% of 27.12 MHz, and at ff with -10 C it is 3.75%. fmax fell from 36.42 to 35.49 MHz at ss_cold and rose from 50.62 to 51.75 MHz at ff_hot, and fmin, Kv, duty cycle and tap phase moved by less than 1%. Note that the 4% step target now has little margin at the fast corners, so the crossing at ff and -10 C must be rerun whenever the unit current is raised.
