Design review
=============

The plan of the demodulator was reviewed before any circuit was designed, and again by a
second reading of the plan and the specification. Each finding below gives the failing case
that was shown, its severity, the fix that the design carries, and the test or run that
covers it. Findings R1 to R11 come from the first review, D1 and D2 from the second,
R12 to R16 from the review of the first cut, R17 to R21 from the review of the plan for
the remaining work, R22 to R32 from the review of the built specification, R33 to R35
from the review of the plan beyond the specification, and R36 from a supply moved after
calibration.
A run named here is a sign-off bench (``signoff sim signoff/bpsk_demod.toml BENCH``) unless
it says otherwise, and its figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A resistor-referenced trim unit against a ring whose needed current spreads 2 to 3
       times over corners cannot give a step of 4% and still reach 27.12 MHz with margin
       at every corner.
     - serious
     - The VCO current is ratiometric: the pair's tail, the base current and the trim units
       are all mirrored from one bias current, so the trim covers only the spread of the
       needed current over the bias current. Both VCO edges are counted (128 half cycles).
     - vco bench at every corner: fmin_mhz, fmax_mhz, step_max_pct, msb_step_lsb,
       kv_mhz_per_v. Row fvco_after_cal (cal bench). The crossings are pending.
   * - R2
     - C1 charges through R1 with a time constant above 1 us, so from power-up the first
       search windows run at the wrong control voltage. A bench from a DC operating point
       hides it.
     - serious
     - A switched 39 kOhm divider drives vctrl, C1's top plate and vmid directly while
       hold is high. The minimum reset width is 4 us. The precharge current counts in the
       supply figure.
     - cal, lock and decode benches start from 0 V with every capacitor discharged and
       hold reset for 4 us only. The logic bench holds reset for the minimum width.
   * - R3
     - The loop closes on a carrier edge, which is also a reference edge, so the first
       PFD decision and the start phase depend on corner and mismatch.
     - serious
     - hold and vco_en pass through two flip-flops on the falling edge of ref2x in the
       retime block, and the ring restarts from rest at that instant.
     - lock bench at every corner, and the model, which starts from the retimed close
       with the ring's measured restart delay.
   * - R4
     - An extra reference edge advances the VCO edge by up to 1 ns at ff_hot. If the
       normal edge then misses the reset, the loop slips a cycle and the flip is lost.
     - serious
     - The PFD reset pulse is at least 2.2 ns at ff_hot (D1 widened it from 1.5 ns).
     - pfd bench (reset_pulse_ns) and the decode bench, whose flips fall on a carrier edge,
       0.5 ns, 20 ns and 30 ns after one, at every corner.
   * - R5
     - Model and transistors can round to adjacent codes and start from different phases,
       which moves the lock time by 30 to 60%.
     - serious
     - The start phase is fixed by R3, and the model runs the search logic itself.
     - Row model_lock_time_typical and its goal model_lock_error_pct, and the frequency
       error at the close and the first cycle's phase error, printed by both the model
       and the lock bench.
   * - R6
     - Every bench repeats the earlier phases, so the longest run and CI may exceed their
       time budgets.
     - moderate
     - The CPU time of one simulated microsecond is measured and recorded in the README,
       benches save only what they measure, the PFD and the VCO were redrawn with half their
       transistors, and the integration settings were chosen against runs at tighter
       settings.
     - The README's simulation-cost section, with the CPU time of every bench and corner
       and the comparison of the settings with tight runs on lock and decode (R12, R13).
   * - R7
     - freerun cannot reopen the loop once the logic has stopped its clocks.
     - moderate
     - freerun is sampled only at the close. Lock and decode are fresh runs from power-up
       with freerun low.
     - lock and decode benches, and the logic bench's case that raises freerun after
       cal_done.
   * - R8
     - A DN time-out taken from a ring tap as a level clears every short DN pulse of
       normal lock, and the control voltage runs to the rail.
     - serious
     - The tap's rising edge samples DN, and only a DN still high fires the reset.
     - pfd bench (dn_1ns_ns, timeout_dn_t, timeout_end_t) and the lock bench.
   * - R9
     - An inverting Schmitt trigger makes the doubler an XNOR, so ref2x rises a quarter
       carrier period late and carrier_out sits in quadrature. Every bit is lost although
       calibration and lock pass.
     - serious
     - The Schmitt trigger does not invert, and the ref2x rising edge is the undelayed
       carrier edge.
     - doubler bench (edge_offset_ns at every corner) and the decode bench.
   * - R10
     - The doubler's answer to a flip depends on where the flip falls. A single delay in
       a model gives false slips or never the extra edge.
     - moderate
     - The decode pattern places flips on an edge, 0.5 ns, 20 ns and 30 ns after one.
       The model's doubler is an RC node into two thresholds, solved exactly.
     - doubler bench (edge list for x from 0 to 37 ns, extra, missing and early edges) and
       the decode bench at every corner, and the model bench's doubler_edge_diff_ns, the
       largest difference between the model's ref2x edges around a flip and the
       transistors'.
   * - R11
     - With Kv of 10 to 20 MHz/V and a natural frequency of 300 kHz, the ripple limit
       forces C1/C2 of 1.4 to 2.7 and a phase margin of 24 to 35 degrees.
     - serious
     - Kv near 20 MHz/V, C1 56 pF, C2 5 pF, R1 19 kOhm, natural frequency near 150 kHz.
     - vco bench (kv_mhz_per_v), the lock bench and the ripple row. The model bench's
       phase_margin_deg from the measured Kv, pump currents and filter gives 37 to 39
       degrees, not 57, because R1 measures 17.3 kOhm and Kv 17 MHz/V. This stays open
       in signoff/pending (loop_phase_margin).
   * - D1
     - No document limits the carrier's duty cycle. At 52% the doubled edges alternate
       0.74 ns early and late, and after an extra edge the late normal edge arrives 1.74 ns
       after the VCO edge, outside a 1.5 ns reset, so the loop slips at a flip.
     - serious
     - carrier_in is specified for a duty cycle of 48 to 52%. The PFD reset pulse is at
       least 2.2 ns at ff_hot.
     - doubler bench (duty48 and duty52 edge spacings), pfd bench (reset_pulse_ns), and
       the row decode_errors_duty: decode at 48% and 52% duty at ff_hot, met with 0 errors
       at both. The errors that the first cut counted there came from the simulator's
       tolerance (R12), not from a slip. Decode at those duties at tt and ss_cold runs in
       ``make crossings`` (R14).
   * - D2
     - The supply figure leaves out the search logic, which runs in Icarus and draws
       nothing from vdd, so a chip at 155 uA can report 145 uA.
     - moderate
     - The flow's power analysis of the routed logic at the search's activity gives
       68.5 uA at tt. Every whole-circuit bench carries a 70 uA load on vdd while the
       logic's clocks run, so the supply figure counts it.
     - flow bench (calibration_current_ua) and the goal logic_load_margin_ua.
   * - R12
     - At trtol 20 for every device, a 0.18 ns time step spans vco_out's rising edge and
       the divider's clock skew, and the divider skips toggles at ff_hot with the carrier
       at 52% duty while the loop stays locked. Any figure made at trtol 20 can be wrong.
     - serious
     - Every whole-circuit deck runs at ngspice's default trtol of 7 for every device,
       XSPICE included, with Gear integration, the step held to 0.2 ns and the KLU solver.
       Device bypass was taken out, because against a tight run (tolerance 1, reltol 1e-4,
       50 ps steps) it moved the VCO's phase by 0.6 ns in the first 40 cycles of lock. The
       trapezoidal rule was taken out, because at trtol 7 it still lost divider toggles at
       ff_hot with 52% duty.
     - Row decode_errors_duty at ff_hot (0 errors at 48% and 52%). ``make tight`` and the
       comparison in the README. Design-failure note on the divider's false skip.
   * - R13
     - The sign-off run took 4.3 CPU hours, which a machine of 2 cores cannot finish in
       CI's 120 minutes.
     - serious
     - The run is to be held to 200 CPU minutes. The whole-circuit decks use KLU and Gear
       at trtol 7, the cheapest settings that the tight comparison accepted. A decode
       preamble of 30 us was tried and withdrawn, because the drawn VCO's slower lock at
       ff_hot left too little margin (design-failure note on the short preamble).
     - The README's simulation-cost table and the CPU total of the CI run. The budget is
       not met and stands in signoff/pending with its figure.
   * - R14
     - The carrier duty range of 48% to 52% is judged at ff_hot only.
     - moderate
     - Decode at 48% and 52% duty at tt and ss_cold runs once in ``make crossings``.
     - ``doc/crossings.md``.
   * - R15
     - ``make main`` printed nothing for 22 minutes and never showed the decoded bits.
     - moderate
     - The main command says what it simulates and how long it takes before it starts, and
       ends with the sent and decoded bits.
     - The README's description of ``make main``.
   * - R16
     - The trim step is largest at ff, -10 C and 1.89 V, where no mismatch sample ran.
     - moderate
     - ``make crossings`` runs the cal bench's five mismatch samples at ff_hot and at ff,
       -10 C, 1.89 V on the extracted VCO.
     - ``doc/crossings.md``; vco_trim_step on the extracted VCO.
   * - R17
     - The CPU budget closed only with a lever not yet compared against a tight run.
     - serious
     - A table of CPU minutes for each bench and corner at the settings in use, from which
       the budget is summed. Only settings that the tight comparison accepted are counted.
     - The README's table and the CI run's CPU total.
   * - R18
     - The transistors lock at tt in exactly the 32 cycles that the lock definition needs,
       so the model's lock time jumps once the frequency left at the close passes about
       0.5%, and a 20% goal can be missed by table error alone.
     - serious
     - The model's VCO table comes from a block run on the extracted VCO with the core's
       own bias, mid-rail divider and loads, and both the model and the lock bench print
       the frequency error at the close and the first cycle's phase error.
     - model bench and lock bench at tt, and the goal model_lock_error_pct.
   * - R19
     - A data-path fault that makes the low-pass faster cannot be caught, because a faster
       path still decodes.
     - serious
     - The planted data-path slip draws the low-pass capacitor 95 um square instead of
       19 um, which slows the path past half a bit even at ff_hot (2.25 to 2.52 us on
       the data path bench). Ten times the area gave only about 1 us there.
     - The fault data_path_lowpass_cap, which fails the row data_path_delay_rise (at most
       0.5 us, on the data path bench alone); the model's prbs_errors also fails with it
       (636, 664 and 362 errors at tt, ss_cold and ff_hot in CI's run of 965ac97).
   * - R20
     - The crossings of the VCO and the calibration could be closed on the schematic VCO,
       whose capacitance moves every code.
     - moderate
     - The vco and cal crossings and R16's mismatch samples run after the VCO is drawn, on
       the extracted netlist.
     - ``doc/crossings.md``, made on the extracted VCO.
   * - R21
     - Leaving out one of two contacts changes no net, so LVS still matches and a planted
       layout fault is never caught.
     - moderate
     - The planted layout slip removes the only via between one trim unit and its bit
       switch.
     - The fault of ``signoff/vco.toml``, caught by LVS.
   * - R22
     - R1 of 19 kOhm measures 17.3 kOhm at tt, which puts the crossover on the filter's zero
       and leaves 34 to 39 degrees of phase margin. The lock at tt overshoots to -1.87 ns.
     - serious
     - R1 is two res_high_po segments of w=1 l=60, 39.7 kOhm at tt, with C1 and C2 kept, for
       57 to 58 degrees at the three corners.
     - Row loop_phase_margin on the model bench at every corner, printed at the crossings
       by ``make crossings``; the lock, decode and ripple rows.
   * - R23
     - The supply row passes by 1.4 uA on a 70 uA stand-in for the search logic, and the
       precharge divider draws about 25 uA through the whole search.
     - serious
     - The precharge runs through reset and the settle step only, on its own enable from the
       search logic. The logic gates the clocks of its step registers and window
       synchronisers, ripples its counters and shows the counts to the compare only in its
       read step. The whole-circuit benches carry the flow's new figure with 20% margin. The
       pump and buffer bias stay on, because the supply goal is met without switching them.
     - The flow's calibration current, the goal logic_load_margin_ua, and the goal
       supply_current_typical_ua (at most 110 uA at tt) on the decode bench.
   * - R24
     - A supply step moves the VCO by half its gain, because vctrl's capacitors go to vss
       while the pair compares it with vdd/2.
     - serious
     - C1, C2 and vmid's capacitor are split between vdd and vss, so vctrl and vmid move
       alike. The bias current still follows a step of vdd at once, which leaves the VCO
       shift over its row (design-failure note on the supply step).
     - The supply_step bench and its row supply_rejection at every corner, with the planted
       fault filter_c1_to_vss; ``make supply-step`` decodes with a 20 mV step during data,
       outside CI. The row is listed in ``signoff/pending``.
   * - R25
     - The bias follower has 78 mV at ss_cold and 52 mV at ss_cold with low passives, where
       the OTA output sits at 0.10 V and the loop gain falls to 9.7 dB.
     - serious
     - LVT diode and sinks, the follower four 8/1 units.
     - Rows bias_follower_headroom, bias_ota_output and bias_loop_gain at every corner,
       printed at the crossings; vco_trim_step, vco_range_low and vco_range_high.
   * - R26
     - Block benches drive their blocks from ideal sources and light loads.
     - serious
     - The vco bench takes vmid from the mid-rail block, vctrl through the loop filter and the
       trims from kit buffers; the bias bench loads its sinks with the pump, buffer and VCO;
       the cp_buffer bench biases pump and buffer from the bias block; the PFD drives a pump.
     - The block rows at every corner.
   * - R27
     - The VCO's layout script routes by maze search and leaves edge devices unmatched.
     - moderate
     - Not done here. Routes written as tracks, one stage drawn once, and dummy columns are
       the next drawn-block work.
     - Listed in ``signoff/pending``.
   * - R28
     - The model's VCO saw the filter's voltage plus its decay term during a pump pulse, and
       the PFD model counted the tap-to-reset delay twice.
     - serious
     - The VCO's base is the filter's voltage less its decay term, and the time-out resets
       at the tap, whose phase already holds that delay.
     - ``tests/test_model_equations.py`` against the closed-form R1-C1-C2 step response and
       the DN pulse of a missing reference edge.
   * - R29
     - Lock time at tt sits on the 32-cycle floor and cannot judge the model or a setting.
     - serious
     - The lock bench and the model print the phase error at cycles 1, 8, 16, 32, 64, 128
       and 256 after the close and the peak. ``make tight`` compares the lock bench at tt and
       ff_hot and decode at ff_hot with the tight run cycle by cycle (``benches/tight.sh``,
       ``benches/tight_compare.py``); on d8858b5 the settings in use pass at tt (0.283 ns)
       and miss at ff_hot (0.609 ns, close frequency 0.142% off).
     - The goal model_trajectory_difference_ns at tt (at most 0.3 ns) and the stretch rows at
       every corner; the miss at ff_hot stands as sim_settings in ``signoff/pending``.
   * - R30
     - The logic bench missed a swapped last-cleared register and a missing round after a
       kept last trial.
     - moderate
     - Two cases whose last trial is kept, rounding up and down. Each of the two mutants
       gives one failure.
     - logic_bench_failures.
   * - R31
     - The sign-off took 372 CPU minutes and stopped before its second configuration.
     - serious
     - The model's VCO table is every code at vmid plus the gain at three codes, and its decks
       run with KLU. ``make signoff`` runs every configuration and fails at the end. The
       harness drives the core from the logic's bridge without kit buffers (11% less on the
       lock bench) and the data-path fault is caught on the data path bench alone; a larger
       step and device bypass failed the comparison with the tight run.
     - The README's cost table and ``cpu_budget`` in ``signoff/pending``.
   * - R32
     - Documents lagged the design.
     - moderate
     - The documents follow the sign-off run named in the README. The crossings record is
       remade on d8858b5 and 05722b9 with the new rows at every crossing; its decode runs at
       48% and 52% duty were not rerun.
     - ``doc/crossings.md`` names the run that made it.
   * - R33
     - A trajectory criterion of 0.1 ns may reject the settings in use and judges nothing that
       a row sees.
     - serious
     - Settings are to be accepted on the same code and bit errors, the frequency at the
       close within 0.05% and the phase after cycle 32 within 0.3 ns of the tight run.
     - ``benches/tight_compare.py`` applies exactly these criteria, with tests; the README
       gives both sides of each comparison and their commands.
   * - R34
     - New rows add runs after the budget is closed.
     - serious
     - The README's table prices each bench, corner and fault run. The supply-step decode
       runs outside CI, and the new rows sit on short block benches.
     - The README's cost table and the CI run's CPU total.
   * - R35
     - With the precharge off, the search would hold vmid, the bias reference, on a leaking
       node that moves 2 to 3 mV by the close at ff_hot.
     - serious
     - The bias has its own always-on vdd/2. The hold switches join vctrl, C1 and vmid on the
       1.8 MOhm divider, and the precharge divider is set on vdd/2 within a fraction of a
       millivolt so that the node hardly relaxes.
     - The midrail_hold bench and its row midrail_hold_drift at every corner; lock and model
       print vmid less vctrl at the close.
   * - R36
     - Calibrated at 1.71 V, ss and -10 C, the held code misses the doubled carrier once vdd
       reaches 1.89 V: lock lost, bits wrong.
     - moderate
     - Datasheet and README: reset again after the supply moves.
     - No bench; documents only.
