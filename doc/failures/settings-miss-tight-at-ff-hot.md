# Settings in use miss the tight run at ff_hot

`make tight` on d8858b5 held the whole-circuit settings in use (Gear, trtol 7 with the XSPICE bridges at 7, KLU, steps of up to 0.2 ns) to a tight run (trtol 1, reltol 1e-4, 50 ps) on the lock bench at tt and ff_hot, extracted VCO, other blocks on the schematic. At tt they kept what the rows see: the same code, the frequency over the first four periods after the close 0.037% off, and the phase error from cycle 33 to 300 within 0.283 ns. At ff_hot they did not: the same code 4 and the same lock time (1.29 us), but the frequency after the close 0.142% below the tight run (limit 0.05%), and the phase error up to 0.609 ns off at cycle 35 (limit 0.3 ns), from +0.65 ns in use against +0.05 ns tight at cycle 32.

## Cause

The ring restarts from rest at the close. At ff_hot its edges are fastest and a 0.2 ns step at trtol 7 spans more of each edge, so the restarted ring runs slow for its first periods, and the loop's answer to that start parts from the tight run's for about 60 cycles before both settle to within 0.1 ns. The same runs at tt part by 0.28 ns at cycle 34, close to the limit too. A 0.3 ns step made it worse at tt (0.60 ns, 0.084%), and device bypass moved the close frequency by 0.155%.

## Fix

Not made yet. The settings are to tighten at the cost they need; the candidates measured at ff_hot are in the README under simulation settings, and the item stands in `signoff/pending` as sim_settings until a setting passes at tt and ff_hot and on the decode run, and the sign-off is run at it.
