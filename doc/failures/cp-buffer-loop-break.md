# Buffer loop could not be opened at its ports

The first buffer tied its inverting input to its output inside the cell, so a bench could not break the loop with an inductor and a capacitor. The loop gain was estimated from the closed-loop response as h/(1 - h). For the design as drawn that estimate agreed with an exact loop break (89.6 deg against 89.3 deg, schematic, tt, a deck run by hand). With the output capacitor moved to the mirror node, however, it read 104 to 120 deg where the exact break gave 76 to 90 deg, so it was not a safe measure of a faulty cell.

The feedback input is now a port of its own (vfb), tied to vbuf in the core netlist, and the cp_buffer bench opens the loop there with 1 GH and 1 F. It reads 89.3 deg at tt (`signoff sim signoff/bpsk_demod.toml cp_buffer --corner tt`, schematic).

Note that a single-stage buffer stays above 60 deg without any output capacitor (72 to 90 deg with the capacitor on the mirror node, the tail, vctrl or ib_buf, in the runs by hand), so a fault that moves the capacitor cannot fail the phase-margin row. The planted compensation fault therefore needs another target.
