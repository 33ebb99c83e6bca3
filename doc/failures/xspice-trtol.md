# Whole circuit five times slower with the logic attached

With the search logic in the run, the whole circuit took five times as many time steps as the same netlist with the logic's outputs tied to sources (10,033 against 2,033 steps for 1.5 us at tt). ngspice lowers the truncation-error tolerance trtol to 1 for the whole circuit as soon as any XSPICE device is present (log line "Reducing trtol to 1 for xspice 'A' devices"), whatever the options say. A small ring oscillator showed the same ratio with a bridge on a constant input.

Each whole-circuit deck now sets the control variable xtrtol to the tolerance of the configuration's options, which ngspice honours ("Override trtol to 20 for xspice 'A' devices").

At that looser tolerance the simulator took 1 ns steps through most of each period, and the hold and vco_en flip-flops of the retime block flipped two to six times in 8 us of calibration with their clock and data steady (whole circuit, tt, runs by hand with the nodes probed). The same 12 us ran clean with no XSPICE device, with a relative tolerance of 1e-4, or with the step held to 0.2 ns. The whole-circuit decks now hold the step to 0.2 ns and use Gear integration, which also removed a +-0.1 V trapezoidal ringing on the clock nodes.

The calibration at tt was compared once with a tighter run (Gear at trtol 7, a relative tolerance of 1e-4 and steps of at most 0.1 ns, run by hand with the sign-off tool's ngspice settings). Both kept trim code 8, the calibration time was 15.765 us in both, and the VCO error after calibration was +0.13% against +0.07% at the settings in use. The tighter run took twice the CPU time.

That tolerance later proved too loose for the divider (design-failure note on the divider's false skip), so every whole-circuit deck now sets `xtrtol` to 7, ngspice's default, and runs with Gear integration and KLU at 0.2 ns steps, without device bypass, after the trapezoidal rule also lost divider toggles at that tolerance. The run block in `benches/harness.inc` holds these settings once for every whole-circuit deck, and the README compares them with a run at tolerance 1.
