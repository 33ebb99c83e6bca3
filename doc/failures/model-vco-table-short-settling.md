# Model's VCO table with short settling after small code steps

To bring the model's VCO table under its CPU budget, the sweep at vdd/2 was run in Gray order, with 100 ns of settling after a step of trim bits 0 to 2 and 300 ns after a step of bits 3 and 4, on the reasoning that a step of one to four trim units kicks the mirror's gate node far less than the step from code 15 to 16. The model bench at tt stopped on its own scatter check, at the window of code 6 (0.111% on the mean), on the extracted VCO (`signoff sim signoff/bpsk_demod.toml model --corner tt --samples 0`).

## Cause

The periods after every code step settle with a time constant near 70 ns, and the first period after a step is off by about 2% whether one unit or four switched (code 0 to 1: 47.5 ns, then 48.3, 48.5, 48.6 and 48.7 ns against 48.7 ns settled). The size of the step sets little of it, so the settling does not shrink with the bits switched. It takes about four time constants, near 300 ns, to come within 0.05%.

## Fix

Every code keeps 300 ns of settling before its 200 ns window. The table still saves time, because it measures every code at vdd/2 only and the gain at three codes, and its decks run with KLU.
