# VCO follows a supply step through its bias current and its own ring

The design review (R24) expected a supply step to move the VCO by about -Kv/2, because the pair compared vctrl, whose capacitors went to vss, with vmid = vdd/2. C1, C2 and the vmid capacitor were therefore split between vdd and vss, so that vctrl and vmid both follow vdd/2. The supply_step bench (VCO at code 16 with its loop filter, mid-rail divider, bias, idle pump and buffer, loop open, vdd stepped by 20 mV through 0.5 Ohm) then still gave a large shift 1 us after each step, the other way round from the review's figure.

Figures below are MHz/V of supply, the worse of the step up and the step down, from `signoff sim signoff/bpsk_demod.toml supply_step --corner CORNER --samples 0` (extracted VCO, every other block on the schematic). Rows other than the one in use were run in patched copies of the project.

| Filter and bias | tt | ss_cold | ff_hot |
|---|---|---|---|
| capacitors to vss (first cut) | +15.0 up, +21.3 down | | |
| capacitors split, first bias | +14.3 | +24.9 | +4.1 |
| C1 to vss, C2 and vmid split (the planted fault), first bias | +6.4 | | |
| capacitors split, bias with its own divider (in use; CI run of 965ac97) | 15.3 | 24.1 | 5.1 |
| the same, bias on a steady supply | -1.3 | +9.4 | -13.8 |
| attempt 3: slow reference, one RC section, OTA compensation to vss | 1.8 | 13.4 | 12.7 |
| attempt 4: the same, compensation to vdd | 1.2 | 11.2 | 12.9 |
| attempt 5: slow reference, two RC sections, compensation to vdd | 0.9 | 10.4 | 13.6 |

The ff_hot figure of the run in use was first lost: the ring's current spikes on the falling edge of the supply crossed the halfway level three times, and the measurement, which counted crossings, failed. It now counts a step only when the supply moves from below a quarter of the way between its levels to above three quarters (or back), and its unit test puts a 3 mV spike on the edge.

## Cause

The split does what it should. Both vctrl and vmid move by 9.9 to 10.0 mV for a 20 mV step, within 0.13 mV of each other, so the pair's input hardly changes. Two terms are left.

The first is the bias. Its current is vdd/2 across a poly resistor, forced at once by the OTA, so it rises by 1.1% for 20 mV, and every VCO current is mirrored from it: +14 to +19 MHz/V over the three corners.

The second is the VCO itself at a fixed bias current, measured with the bias block on a steady supply. It is -1.3 MHz/V at tt, but +9.4 at ss_cold and -13.8 at ff_hot. At ss, -10 C and 1.71 V the ring runs faster as vdd rises, and at ff, 85 C and 1.89 V it runs slower, so no share of the bias's term that is the same at every corner can cancel it. To balance the ring 1 us after the step, the bias would have to follow -0.64 of the step at ss_cold, +0.08 at tt and +0.73 at ff_hot. The best a fixed share can do is about 11 MHz/V at both ss_cold and ff_hot.

## Attempts in the bias, not kept

Attempts 3 to 5 fed the OTA from the divider through one or two RC sections of 2.25 MOhm and 2 pF with the capacitors to vdd, so that the voltage across the reference resistor reached vdd/2 only after about 20 us, with the slow nodes joined to the divider through switches during reset and the search (a new prech input). Measured on the bias alone, the resistor's voltage then followed 8.5 to 8.9% of a step after 1 us, and the bias added at most 1.6 MHz/V. They met the row at tt only, because what is left at ss_cold and ff_hot is the ring's own term above. They were not merged: each needs a new input, a divider drawing 4 uA instead of 1 uA and four more resistors, and none meets the row where it is worst.

## Still open

The supply_rejection row (at most 2 MHz/V) is missed at every corner. Meeting it needs a change in the VCO, for example a ring supplied from a regulated node, and then a bias whose current follows vdd slowly as in attempts 3 to 5. The planted fault that returns C1 to vss cannot be caught until the row is met.
