# PFD time-out missed

The first lean PFD sampled dn with a three-input NAND of tap, a slow inverted copy of tap and dn, and the NAND's own pull-ups ended the time-out as soon as the window closed. With l=1 on the slow inverter, the window was only about 0.1 ns wide at tt. The reset never completed, and the DN pulse with the missing reference edge ran to the next VCO edge (timeout_dn_T = 1.11 at tt, pfd bench, schematic). Widening the window with longer devices left it at 0.29 ns at ss_cold, against 0.44 ns for dn to fall.

The time-out node is now pulled high only by dn falling, and the window merely starts the reset. Once fired, the reset runs until dn is cleared, however narrow the window is. timeout_dn_T is now 0.80 to 0.81 at tt, ss_cold and ff_hot (pfd bench, schematic).
