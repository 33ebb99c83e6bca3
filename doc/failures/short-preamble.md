# Decode error with a 30 us preamble on the drawn VCO

To save CPU time the decode benches started the pattern 30 us after the first carrier edge instead of the 40 us that the reader guarantees, which leaves the circuit less time and so was taken as a harder test. With the drawn VCO, the decode_duty bench at ff_hot with the carrier at 48% duty decoded 0 1 1 0 0 1 for 1 1 1 0 0 1 (sign-off run of commit 2a943cc, extracted VCO). The same deck at 52% duty, and a rerun of the 48% deck with more nodes saved, decoded with no error.

## Cause

The drawn VCO locks more slowly at ff_hot (6.9 us from the end of calibration against 3.9 us on the schematic), because calibration leaves it 1.8% low and its Kv is lower. At 50% duty the lock bench's criterion was met at 26.7 us, but the loop was still ringing. In the rerun at 48%, the phase error at the PFD averaged 1.2 ns and reached 2.1 ns between 27 and 28 us, and only settled to within 1 ns by 29 us. The first flip, on a carrier edge at 30 us, therefore met a loop that had not settled, and in one of the two runs the recovered carrier slipped a cycle within the first bit. That two runs of one deck differ in this way shows how little margin there was.

## Fix

The decode benches start the pattern at 40 us again, the preamble that the reader guarantees. The CPU time that the shorter preamble saved is lost. The simulation-cost section of the README gives the budget with it.
