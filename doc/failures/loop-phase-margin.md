# Loop phase margin of 34 to 39 degrees

The first loop filter had R1 as one res_high_po segment of w=1 l=52, meant for 19 kOhm, which the kit gives as 17.3 kOhm at tt (19.1 k at ss_cold, 15.4 k at ff_hot). With a pump current of about 2.45 uA, Kv near 17 MHz/V, C1 of 56 pF and C2 of 5 pF, the crossover (about 155 kHz) fell on the filter's zero (162 kHz). The model bench printed a phase margin of 38.9 degrees at tt, 34.1 at ss_cold and 37.1 at ff_hot from its block figures (sign-off run of bc62701), and the lock bench at tt overshot to -1.87 ns of the 2 ns lock criterion and rang for 8 us.

## Cause

With C1/C2 near 11 the margin is largest, about 58 degrees, when the crossover sits at the geometric mean of the zero and the pole, about 3.5 times above the zero. An R1 of 17 to 19 kOhm puts the crossover on the zero instead.

## Fix

R1 is two equal segments of res_high_po w=1 l=60, 39.7 kOhm at tt (44.0 k at ss_cold, 35.4 k at ff_hot), with C1 and C2 kept. The model bench (`signoff sim signoff/bpsk_demod.toml model --corner CORNER --samples 0`, extracted VCO) now gives:

| Corner | Kv at the kept code | Crossover | Phase margin | Model lock time | Pseudorandom bit errors |
|---|---|---|---|---|---|
| tt | 17.09 MHz/V (code 10) | 241 kHz | 58.4 deg | 1.18 us | 0 |
| ss_cold | 10.62 MHz/V (code 20) | 149 kHz | 57.3 deg | 5.02 us | 0 |
| ff_hot | 18.51 MHz/V (code 5) | 276 kHz | 58.2 deg | 3.32 us | 0 |

The ripple at a phase flip stays under its 25 mV limit: 16.6 mV at ff_hot on the decode bench with no bit error, and 12.9 mV at tt in the decode run with a supply step (`make supply-step`). The row loop_phase_margin holds the margin to at least 50 degrees at every corner.
