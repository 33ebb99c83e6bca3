# VCO unit current set by model binning

The first trim array used one wide device each for the reference diode (W = 16 um), the pair tail and the base current, against trim units of W = 1 um, all at L = 8 um. At tt one trim unit then carried 172 nA instead of the 75 nA that the 1:16 width ratio gives, and the base current was 10.7 units instead of 25. This was found in a schematic transient at tt. The cause is that the kit's transistor models are binned by width, so a 16 um device and a 1 um device of the same length have different threshold voltages and are not a 16:1 mirror. The diode, tail, base and trim currents are now all repeated instances of the same unit device.
