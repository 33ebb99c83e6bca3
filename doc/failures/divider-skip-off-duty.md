# Divider skipped a toggle at ff_hot with the carrier off 50% duty

Still open. With the carrier at 48% and at 52% duty, the decode bench at ff_hot counts 4 and 1 bit errors (`signoff sim signoff/bpsk_demod.toml decode --corner ff_hot --samples 0 --at carrier_duty=0.48,0.52`, schematic; the same in CI's sign-off run of 408eb35 as the decode_duty bench); at 50% duty it counts none at all three corners. The loop itself stays locked: a rerun with the PFD's nodes saved showed every VCO edge within 2 ns of its reference edge from 39.8 to 47 us, apart from the time-out at the missing edge of a flip, and no slip. Instead carrier_out skipped a toggle in the middle of a bit, with no flip near, and the XOR data path followed an inversion that the input never had.

What the saved nodes show: at the failing rising edge of vco_out, the master latch's stored node fell from 1.9 V to 0.5 V within 0.2 ns while its input stayed high, so the divider held its state for a cycle. Standalone with a clean supply and pulse clocks of 0.05 to 2 ns edges, at 0.02 ns steps and at the whole circuit's settings (gear, trtol 20, 0.2 ns steps), the divider did not fail, and its stored node moved by at most 48 mV (run by hand, schematic).

Attempt 1: read as a race of the new qb through both latches while ckb has fallen and ck not yet risen; two slow inverters (0.44 to 0.68 ns together at ff and 85 C) between qb and the master. Result: 3 errors at 48% and 3 at 52% (decode bench at ff_hot, schematic). Taken out.

Attempt 2: read as charge sharing. Each latch's clocked feedback has its clocked transistor next to the stored node and its data-gated one at the rail, so the stack's inner node can hold the opposite rail and share it with the stored node as the latch closes. The order was swapped in the divider and in the retime block's flip-flops and clock-gate latches. Result: 1 error at 48% and 1 at 52% (`signoff sim signoff/bpsk_demod.toml decode_duty --corner ff_hot --samples 0 --at carrier_duty=0.48,0.52`, schematic), none at 50% at tt and ss_cold, none in the calibration at ss_cold and ff_hot, but 3 errors at 50% duty at ff_hot, where the committed divider has none (decode bench, schematic). Taken out, so the design is the one of before both attempts.

The cause is therefore not yet understood: the inversion moves with small changes of the divider's and the latches' timing, which points at a margin in the divider's sampling of vco_out at ff_hot rather than at one node. Next: save the divider's supply, its clock inverters and the VCO's output stage around a failing edge, and try a divider clocked from a buffered, sharpened vco_out. The row decode_errors_duty stays unmet in signoff/pending.
