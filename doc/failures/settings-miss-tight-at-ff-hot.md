# Settings in use miss the tight run at ff_hot

`make tight` on d8858b5 held the whole-circuit settings in use (Gear, trtol 7 with the XSPICE bridges at 7, KLU, steps of up to 0.2 ns) to a tight run (trtol 1, reltol 1e-4, 50 ps) on the lock bench at tt and ff_hot, extracted VCO, other blocks on the schematic. At tt they kept what the rows see: the same code, the frequency over the first four periods after the close 0.037% off, and the phase error from cycle 33 to 300 within 0.283 ns. At ff_hot they did not: the same code 4 and the same lock time (1.29 us), but the frequency after the close 0.142% below the tight run (limit 0.05%), and the phase error up to 0.609 ns off at cycle 35 (limit 0.3 ns), from +0.65 ns in use against +0.05 ns tight at cycle 32.

## Cause

The ring restarts from rest at the close. At ff_hot its edges are fastest and a 0.2 ns step at trtol 7 spans more of each edge, so the restarted ring runs slow for its first periods, and the loop's answer to that start parts from the tight run's for about 60 cycles before both settle to within 0.1 ns. The same runs at tt part by 0.28 ns at cycle 34, close to the limit too. A 0.3 ns step made it worse at tt (0.60 ns, 0.084%), and device bypass moved the close frequency by 0.155%.

## Fix

Found, not yet adopted. trtol 1 at the same 0.2 ns step still missed at ff_hot (0.473 ns, 0.138%), so the tolerance is not the lever. A largest step of 0.1 ns at trtol 7 passed at ff_hot (0.200 ns, close frequency +0.009%) and at tt (0.124 ns, -0.023%), at about 1.4 times the CPU time of the lock run. At that cost CI's sign-off, 93 minutes on 8 cores at 0.2 ns, would pass CI's limit of 120 minutes, so the step stays at 0.2 ns until the cost work makes room, and the item stands in `signoff/pending` as sim_settings. Figures and commands are in the README under simulation settings.
