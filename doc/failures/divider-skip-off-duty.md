# Divider skipped a toggle at ff_hot with the carrier off 50% duty

With the carrier at 48% and at 52% duty, the decode bench at ff_hot counted 4 and 1 bit errors in the sign-off run of CI on a clean clone of 408eb35 (decode_duty bench, schematic). At 50% duty it counted none at all three corners. The loop stayed locked. A rerun with the PFD's nodes saved showed every VCO edge within 2 ns of its reference edge, apart from the time-out at the missing edge of a flip, and no slip. Instead carrier_out skipped a toggle in the middle of a bit, and the XOR data path followed an inversion that the input never had.

## Cause

The whole-circuit decks ran at a truncation-error tolerance of 20, for the XSPICE devices too (`set xtrtol=20`). At the failing edges vco_out rose from 0 to 1.1 V within one time step of 0.18 ns, and the divider's ck and ckb crossed inside the same step, so the master latch was solved across the whole clock edge and its skew. Its stored node then fell from 1.9 V to 0.5 V while its input stayed high, and the divider held its state for a cycle. The same deck at ngspice's default tolerance of 7 decoded with no error, and so did a run at tolerance 1. The failure was the simulator's, not the divider's.

Standalone, with a clean supply and pulse clocks of 0.05 to 2 ns edges, the divider never failed at 0.02 ns steps or at the loose settings, which is why the first two attempts looked for a circuit cause.

## Attempts on the circuit

Both were taken out, so the divider is the one of before them.

1. Two slow inverters between qb and the master, read as a race of the new qb through both latches: 3 errors at 48% and 3 at 52% (decode bench at ff_hot, schematic, at tolerance 20).
2. The clocked transistor of each latch's feedback stack moved to the rail side, read as charge sharing: 1 error at 48% and 1 at 52%, and 3 at 50% at ff_hot where the committed divider had none (same settings).

That both moved the error count without removing it fits a numerical cause that follows the time points, not a margin of the circuit.

## Fix

Every whole-circuit deck now runs at ngspice's default tolerance of 7 for every device, XSPICE included, with the step held to 0.2 ns (the run block in `benches/harness.inc`). The decode deck at ff_hot then decodes 1 1 1 0 0 1 with no error at 52% duty (`signoff sim signoff/bpsk_demod.toml decode --corner ff_hot --samples 0 --at carrier_duty=0.52`, schematic) and at 48% duty (`signoff sim signoff/bpsk_demod.toml decode_duty --corner ff_hot --samples 0 --at carrier_duty=0.48`, schematic). Any setting kept for speed is compared with a run at tolerance 1 first; that comparison is in the README under simulation cost.

## Recurrence at tolerance 7

With device bypass taken out, the same bench lost a bit again at ff_hot with 52% duty: 1 error, decoded 0 1 1 0 0 1, in the sign-off run of CI on e401eca, and again in a rerun with the divider's nodes saved (`signoff sim` of the decode_duty bench at ff_hot, `--at carrier_duty=0.52`, extracted VCO, trapezoidal rule at trtol 7, 0.2 ns steps). carrier_out skipped six toggles in the first 30 us and one at 40.64 us, just after the first flip, which cancelled that flip. At each skip vco_out rose from 0.03 V to 1.16 V in one 0.2 ns step and overshot to 1.95 V in the next, and the master latch's stored node fell from 1.89 V to 0.36 V within that step while its input stayed high.

The lock deck at ff_hot with 52% duty and the divider's nodes saved, 30 us from power-up, was run four ways:

| Integration | trtol | Largest step | Skipped toggles | CPU |
|---|---|---|---|---|
| trapezoidal | 7 | 0.2 ns | 6 | 639 s |
| Gear | 7 | 0.2 ns | 0 | 834 s |
| trapezoidal | 7 | 0.1 ns | 0 | 1,024 s |
| trapezoidal | 1 | 0.2 ns | 0 | 1,077 s |

With Gear at trtol 7 the decode bench at ff_hot decodes 1 1 1 0 0 1 with no error at 52% duty (ripple 14.9 mV) and at 48% (14.7 mV), extracted VCO, and the lock bench at tt gives 1.179 us, as the tight run (tolerance 1, reltol 1e-4, 50 ps steps) did. The trapezoidal rule's own error across the steepest edge in the circuit is the cause, so the divider is left as it is. Every whole-circuit deck now integrates with Gear at trtol 7, the cheapest of the three settings that lost no toggle.
