# PFD set without a clock edge

The 38-transistor PFD passed its own bench but kept the whole demodulator from locking at tt. In the whole-circuit record, UP and DN were reset as usual and then UP was set again while ref2x was still high, and DN sat near 1.0 V for 18 ns, which left the pump's switches half on.

## Cause

Each flip-flop held its state on two dynamic nodes. The arm node floats while its clock is high, and the set node (u_qb or d_qb) had no keeper. The whole circuit then ran with the trapezoidal rule at trtol=20 and steps of up to 1 ns. When the reset released the arm node, the rule's ringing on that node stayed frozen at about 0.6 V instead of decaying. With the clock still high, the set stack conducted and set the output without a clock edge.

The pfd bench reproduces this with two parts whose clocks come through a weak inverter (about 0.6 ns edges). Part e has ref2x at 36% and vco_out at 55%, and part f has 60% and 45%. In both, the VCO runs 5% off frequency, so the phase sweeps through lock. The parts run at fine steps, at 1 ns steps with the configuration's integration, and at 1 ns steps with the trapezoidal rule. The old circuit gave 12, 14 and 11 spurious pulses at tt, ss_cold and ff_hot, all in the trapezoidal record (pfd bench, schematic). With Gear or with fine steps it gave none, so the race on slow falling clock edges did not show with 0.6 ns edges.

| Figure | Meaning | Limit used |
|---|---|---|
| spurious_pulses | UP or DN rises with no rise of its own clock in the 2 ns before, or a second rise after one clock edge | 0 |
| settled_low_max_v | highest level that up, upb, dn or dnb holds for 1 ns while low, at least 1 ns from a mid-rail crossing | 0.2 V |
| settled_high_min_v | lowest level held the same way while high | 1.6 V |

These figures have no row in the limits yet.

## Fix

The set stack has a third device, driven by a slow inverted copy of the clock. It conducts only for about 0.5 ns after a rising clock edge, before the slow inverter follows. A charged arm node therefore cannot set the output at any other time, including as the clock falls. Weak keepers hold every node that floated before:

- u_qb and d_qb, through a weak inverter from up and dn
- the arm node while the output is set, through a PMOS gated by the set node
- timeout_b between time-outs, through a PMOS gated by rst

The PFD now has 51 transistors. The function, the reset delay and the time-out are unchanged.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| reset_pulse_ns | 3.36 | 4.53 | 2.64 |
| swallow_margin_ns | 2.87 | 4.57 | 1.82 |
| dn_1ns_ns | 4.36 | 5.54 | 3.65 |
| dn_10ns_ns | 13.39 | 14.58 | 12.67 |
| up_width_ns | 3.41 | 4.60 | 2.68 |
| timeout_dn_T | 0.807 | 0.812 | 0.804 |
| timeout_end_T | 0.823 | 0.834 | 0.817 |
| idd_ua | 5.89 | 5.60 | 6.35 |
| spurious_pulses | 0 | 0 | 0 |
| settled_low_max_v | 0.000 | 0.000 | 0.000 |
| settled_high_min_v | 1.800 | 1.709 | 1.890 |

These figures come from the pfd bench (`signoff sim signoff/bpsk_demod.toml pfd`, schematic). The supply current rose from 3.0 uA at tt because the window node and the keepers switch every cycle.

## Caveats

The trapezoidal rule at trtol=20 is still not safe for the whole circuit. With the step limit moved to 0.8 ns or 1.2 ns at tt, its ringing on the reset delay gave one output held at 0.41 V in one case and two spurious pulses in the other (the same bench with only the step changed, run outside CI, schematic). Keep Gear integration for whole-circuit runs.

Each clock input now drives about 10 fF of gate, estimated from gate area, against about 1 fF before. Most of this is the slow inverter. Note it when you check the ref2x edge timing in the doubler bench.
