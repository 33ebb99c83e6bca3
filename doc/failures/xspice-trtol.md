# Whole circuit five times slower with the logic attached

With the search logic in the run, the whole circuit took five times as many time steps as the same netlist with the logic's outputs tied to sources (10,033 against 2,033 steps for 1.5 us at tt). ngspice lowers the truncation-error tolerance trtol to 1 for the whole circuit as soon as any XSPICE device is present (log line "Reducing trtol to 1 for xspice 'A' devices"), whatever the options say. A small ring oscillator showed the same ratio with a bridge on a constant input.

Each whole-circuit deck now sets the control variable xtrtol to the tolerance of the configuration's options, which ngspice honours ("Override trtol to 20 for xspice 'A' devices").
