# VCO follows a supply step through its bias current

The design review (R24) expected a supply step to move the VCO by about -Kv/2, because the pair compared vctrl, whose capacitors went to vss, with vmid = vdd/2. C1, C2 and the vmid capacitor were therefore split between vdd and vss, so that vctrl and vmid both follow vdd/2. The supply_step bench (VCO at code 16 with its loop filter, mid-rail divider, bias, idle pump and buffer, loop open, vdd stepped by 20 mV through 0.5 Ohm) then still gave a large shift 1 us after each step, the other way round from the review's figure:

| Filter and bias | tt | ss_cold | ff_hot |
|---|---|---|---|
| capacitors to vss (first cut) | +15.0 up, +21.3 down | | |
| capacitors split | +14.3 | +24.9 | +4.1 |
| capacitors split, bias on a steady supply and reference | -2.6 | | |
| C1 to vss, C2 and vmid split (the planted fault) | +6.4 | | |
| C1 to vss, bias on a steady supply and reference | -10.6 | | |

Figures are MHz/V of supply, the worse of the step up and the step down (extracted VCO, every other block on the schematic). The rows other than "capacitors split" were run in patched copies of the worktree with `signoff sim signoff/bpsk_demod.toml supply_step --corner CORNER --samples 0`, with a maximum step of 0.1 ns like the bench.

## Cause

The split does what it should. Both vctrl and vmid move by 9.9 to 10.0 mV for a 20 mV step, within 0.12 mV of each other, so the pair's input hardly changes. The shift comes from the bias. Its current is vdd/2 across a poly resistor, so it rises by 1.1% for 20 mV at 1.8 V, and every VCO current is mirrored from it. With the bias held on a steady supply the ring alone gives -2.6 MHz/V at tt, so the bias adds about +17 MHz/V there. With the capacitors on vss, the -Kv/2 of the review partly cancels that term, which is why the planted fault gives a smaller figure than the split filter.

## Fix

None in the loop filter. The filter and vmid now remove the pair's term, which depends on Kv and so on the corner and the code, and leave the bias's term, which has to be reduced in the bias itself. For example, its current could follow vdd only slowly, with a time constant well above the loop's 1 to 2 us, or follow vdd less so that it balances the ring's own -2.6 MHz/V. The supply_rejection row (at most 2 MHz/V) is missed at every corner until then.
