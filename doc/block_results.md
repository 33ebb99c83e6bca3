# Block results

Each table below was made by `signoff sim signoff/bpsk_demod.toml BENCH --corner CORNER --samples 0` on the schematic, at the three corners that CI runs: tt (1.80 V, 27 C), ss_cold (1.71 V, -10 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, resistors and capacitors low). The sign-off run repeats every one of them.

## VCO and bias

The VCO bench sweeps every trim code at vctrl = vmid, then steps vctrl by 100 mV either side at the code nearest 27.12 MHz. 27.12 MHz needs fmin at or below 25.83 MHz and fmax at or above 28.48 MHz to leave 5% at both ends. tap_phase is the worst over all 32 codes.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fmin_mhz (code 0) | 20.59 | 17.26 | 22.13 |
| fmax_mhz (code 31) | 44.73 | 35.49 | 51.75 |
| step_max_pct (share of 27.12 MHz) | 3.06 | 2.31 | 3.65 |
| msb_step_lsb | 0.95 | 0.93 | 0.97 |
| kv_mhz_per_v | 23.1 | 18.6 | 23.2 |
| duty_pct | 50.9 | 51.7 | 49.2 |
| tap_phase (periods) | 0.786 | 0.792 | 0.784 |
| start_delay_ns | 20.8 | 20.6 | 20.7 |
| idd_ua (VCO, bias and the two 2.5 uA sinks) | 18.6 | 15.6 | 26.1 |

The crossing ff at -10 C and 1.89 V with the passives low, where the VCO is fastest, was run with `signoff sim signoff/bpsk_demod.toml vco --corner ff_hot --at temp=-10 --samples 0` on the schematic: fmin 23.52 MHz, fmax 53.35 MHz, largest step 3.75%, msb_step_lsb 0.98, Kv 27.3 MHz/V, duty cycle 50.7% and tap_phase 0.785. The other crossings have not been run.

The bias bench opens the reference loop at the OTA's feedback input for `.ac` only.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg | 90.0 | 92.3 | 89.5 |
| icp_ua (pump sink) | 2.45 | 2.13 | 2.84 |
| ivco_ua (VCO reference sink) | 1.22 | 1.06 | 1.42 |

The bias is not self-biased (the OTA's tail is a poly resistor to vdd), so it needs no start-up circuit.

## Doubler

The doubler bench drives the input buffer and the doubler from a kit XOR and buffer, first with a clean carrier and then with flips placed x after a carrier edge for x from 0 to 37 ns. The edge list for each flip position is printed in the run log.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| edge_offset_ns | 0.33 | 0.48 | 0.25 |
| duty_pct | 47.3 | 60.2 | 36.2 |
| delay_ns | 17.6 | 22.4 | 13.5 |
| extra_edges | 5 | 1 | 8 |
| missing_edges | 2 | 3 | 2 |
| early_edges | 3 | 4 | 2 |
| idd_ua (doubler) | 8.31 | 7.51 | 9.05 |
| buffer_idd_ua (input buffer) | 1.15 | 1.11 | 1.26 |
| duty48_spacing_short_ns / long | 35.42 / 38.33 | 35.37 / 38.37 | 35.39 / 38.35 |
| duty52_spacing_short_ns / long | 35.37 / 38.37 | 35.42 / 38.33 | 35.40 / 38.34 |

This table was made on 2026-12-23 by `signoff sim signoff/bpsk_demod.toml doubler --corner tt,ss_cold,ff_hot --samples 0` on the schematic.

The delay of the RC branch moves only the falling edges of ref2x and the flip positions that give extra or early edges. At tt, a flip on a carrier edge loses one edge, flips 0.5 to 18 ns after an edge change nothing, flips 19 to 23 ns after give one extra edge, and flips 25 to 35 ns after move the next edge early by 12 to 2 ns. With a carrier of 48% or 52% duty, the spacing of ref2x rising edges alternates between 0.48 and 0.52 of a period at every corner (the duty48 and duty52 rows above: 36.87 ns less or more 1.5 ns).

## Phase-frequency detector

The pfd bench drives the PFD through kit buffers with the VCO leading by 1 ns and by 10 ns, with one reference edge missing, and with an extra reference edge while the VCO leads by 1.74 ns. Two more parts drive both clocks through weak inverters (about 0.6 ns edges) at the duty cycles of the doubler's and the VCO's corners (ref2x 36% and 60%, vco_out 55% and 45%) with the VCO 5% off frequency, each at fine steps, at 1 ns steps and at 1 ns steps with the trapezoidal rule.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dn_1ns_ns (VCO leading by 1 ns, with the reset) | 4.36 | 5.54 | 3.65 |
| dn_10ns_ns | 13.39 | 14.58 | 12.67 |
| reset_pulse_ns | 3.36 | 4.53 | 2.64 |
| timeout_dn_t (periods) | 0.807 | 0.812 | 0.804 |
| timeout_end_t (periods) | 0.823 | 0.834 | 0.817 |
| swallow_margin_ns | 2.87 | 4.57 | 1.82 |
| spurious_pulses | 0 | 0 | 0 |
| settled_low_max_v | 0.000 | 0.000 | 0.000 |
| settled_high_min_v | 1.800 | 1.709 | 1.890 |
| idd_ua | 5.89 | 5.60 | 6.35 |

swallow_margin_ns is how long the reset lasts past the normal reference edge that follows an extra edge. The PFD has 51 transistors.

## Charge-pump buffer

The cp_buffer bench opens the buffer's loop at its feedback input for `.ac` only, at vctrl of 0.6, 0.9 and 1.2 V, and reads the pump's currents into a held control voltage.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg (worst level) | 89.3 | 89.6 | 88.9 |
| ugf_mhz (lowest) | 5.50 | 4.67 | 5.91 |
| dc_gain_db (lowest) | 32.2 | 31.9 | 32.3 |
| iup_ua at 0.9 V | 2.49 | 2.49 | 2.50 |
| idn_ua at 0.9 V | 2.52 | 2.49 | 2.53 |
| mismatch_pct (worst level) | 1.34 | 0.50 | 2.02 |

## Data path

The data path was run once on its own, from a deck outside the benches: the time from a phase flip at its input to data_out changing was 145 to 155 ns at tt, 192 to 211 ns at ss_cold and 108 to 112 ns at ff_hot, at both 330 and 660 kb/s. The decode benches cover it in the whole circuit.
