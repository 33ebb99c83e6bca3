# Block results

Each block has its own bench, which drives the block from ideal sources or kit cells and prints its figures. The tables below were made on the schematic at the three corners that CI runs: tt (1.80 V, 27 C), ss_cold (1.71 V, -10 C, resistors and capacitors high) and ff_hot (1.89 V, 85 C, resistors and capacitors low). Every run used ngspice's default integration (trapezoidal rule, trtol 7), because the configuration no longer sets simulator options. The circuits and benches were those of commit f8a5866. Each run has its own folder, made by

```
signoff sim signoff/bpsk_demod.toml BENCH --corner CORNER --samples 0 --out build/blocks/BENCH_CORNER
```

and the sign-off run repeats every one of them. You can rerun one with `make bench BENCH=pfd CORNER=ss_cold`.

## Block rows

Every block row of the specification is met at the three corners in the sign-off run of CI's `.ci/run` on a clean clone of 965ac97 (extracted VCO, every other block on the schematic), where the VCO bench takes vmid from the mid-rail block, vctrl through the loop filter and its trims from kit buffers, the bias bench sinks into its consumers' diodes, the pump of the cp_buffer bench is biased from the bias block, and the PFD drives the pump's switches. The project's own supply-step row is not met.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vco_trim_step | at most 5% | 2.84 | 2.22 | 3.49 |
| vco_range_low | at most 25.83 MHz | 20.07 | 15.56 | 23.35 |
| vco_range_high | at least 28.48 MHz | 42.05 | 33.16 | 50.49 |
| vco_tap_phase | 0.7 to 0.85 T | 0.764 | 0.770 | 0.760 |
| doubler_edge_offset | at most 1 ns | 0.33 | 0.48 | 0.25 |
| pfd_reset_pulse | at least 2.2 ns | 3.37 | 4.55 | 2.65 |
| pfd_timeout_width | at most 0.85 T | 0.808 | 0.813 | 0.805 |
| pfd_timeout_end | at most 0.95 T | 0.822 | 0.833 | 0.816 |
| pfd_spurious_pulses | 0 | 0 | 0 | 0 |
| pfd_settled_low | at most 0.2 V | 0.000 | 0.001 | 0.000 |
| pfd_settled_high | at least 1.6 V | 1.800 | 1.710 | 1.890 |
| bias_phase_margin | at least 60 deg | 89.5 | 89.9 | 89.2 |
| cp_buffer_phase_margin | at least 60 deg | 89.3 | 89.7 | 88.7 |
| bias_follower_headroom (project) | at least 0.15 V | 0.328 | 0.258 | 0.402 |
| bias_ota_output (project) | at least 0.2 V | 0.447 | 0.253 | 0.673 |
| bias_loop_gain (project) | at least 25 dB | 36.0 | 34.5 | 36.0 |
| midrail_hold_drift (project) | within 0.3 mV | -0.030 | -0.007 | -0.131 |
| supply_rejection (project) | at most 2 MHz/V | 15.3 | 24.1 | 5.1 |

The supply_rejection figure at ff_hot comes from that run's record measured again after the measurement was mended (design-failure note on the supply step). The tables in the sections below are older: each names the commit and the bench as they were when it was made, before the block benches were fed through their neighbours, and they are not yet remade.

## VCO and bias

The VCO is drawn, so the VCO bench simulates its extracted netlist (capacitance only) with the bias block as a schematic. The bench sweeps every trim code at vctrl = vmid, 600 ns a code with 300 ns to settle, then steps vctrl by 100 mV either side at the code nearest 27.12 MHz. 27.12 MHz needs fmin at or below 25.83 MHz and fmax at or above 28.48 MHz to leave 5% at both ends. tap_phase is the worst over all 32 codes. The table below was made by `signoff sim build/crossings.toml vco --corner tt,ss_cold,ff_hot,ff_cold --samples 0 -j 4` on commit 2a943cc, extracted VCO, and ff_cold is the crossing at ff, -10 C and 1.89 V with the passives low, where the VCO is fastest.

| Figure | tt | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|
| fmin_mhz (code 0) | 19.78 | 15.43 | 22.90 | 23.09 |
| fmax_mhz (code 31) | 41.50 | 32.89 | 49.62 | 49.22 |
| step_max_pct (share of 27.12 MHz) | 2.81 | 2.20 | 3.43 | 3.34 |
| msb_step_lsb | 0.98 | 0.98 | 0.99 | 1.00 |
| kv_mhz_per_v | 17.2 | 10.5 | 18.7 | 21.2 |
| duty_pct | 47.9 | 48.9 | 45.9 | 47.5 |
| tap_phase (periods) | 0.764 | 0.770 | 0.760 | 0.761 |
| start_delay_ns | 20.6 | 20.3 | 20.7 | 21.1 |
| idd_ua (VCO, bias and the two 2.5 uA sinks) | 24.2 | 21.1 | 32.6 | 28.4 |

On the schematic, before the drawn wiring was known, the same bench gave 20.6 to 44.7 MHz at tt with a diode of 17 fingers. The design-failure note on the drawn VCO gives the change to 10 fingers.

The bias bench opens the reference loop at the OTA's feedback input for `.ac` only.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg | 90.0 | 92.3 | 89.5 |
| dc_gain_db (loop) | 34.1 | 25.7 | 35.3 |
| icp_ua (pump sink) | 2.45 | 2.13 | 2.84 |
| ivco_ua (VCO reference sink) | 1.22 | 1.06 | 1.42 |

The bias is not self-biased (the OTA's tail is a poly resistor to vdd), so it needs no start-up circuit.

## Doubler

The doubler bench drives the input buffer and the doubler from a kit XOR and buffer, first with a clean carrier and then with flips placed x after a carrier edge for x from 0 to 37 ns. The edge list for each flip position is printed in the post log of each run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| edge_offset_ns | 0.33 | 0.48 | 0.25 |
| duty_pct | 47.3 | 60.2 | 36.2 |
| delay_ns | 17.6 | 22.4 | 13.5 |
| extra_edges | 5 | 1 | 8 |
| missing_edges | 2 | 2 | 2 |
| early_edges | 3 | 4 | 2 |
| idd_ua (doubler) | 8.31 | 7.51 | 9.03 |
| buffer_idd_ua (input buffer) | 1.17 | 1.10 | 1.29 |
| duty48_spacing_short_ns / long | 35.41 / 38.34 | 35.38 / 38.37 | 35.39 / 38.36 |
| duty52_spacing_short_ns / long | 35.39 / 38.36 | 35.41 / 38.33 | 35.41 / 38.34 |

The delay of the RC branch moves only the falling edges of ref2x and the flip positions that give extra or early edges. At tt, a flip on a carrier edge loses one edge, flips 0.5 to 18 ns after an edge change nothing, flips 19 to 23 ns after give one extra edge, and flips 25 to 35 ns after move the next edge early by 12 to 2 ns. With a carrier of 48% or 52% duty, the spacing of ref2x rising edges alternates between 0.48 and 0.52 of a period at every corner (36.87 ns less or more 1.5 ns).

## Phase-frequency detector

The pfd bench drives the PFD through kit buffers with the VCO leading by 1 ns and by 10 ns, with one reference edge missing, and with an extra reference edge while the VCO leads by 1.74 ns. Two more parts drive both clocks through weak inverters (about 0.6 ns edges) at the duty cycles of the doubler's and the VCO's corners (ref2x 36% and 60%, vco_out 55% and 45%) with the VCO 5% off frequency. Those two parts run at fine steps, at 1 ns steps with the configuration's integration, and at the whole circuit's settings (Gear, steps of up to 0.2 ns).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dn_1ns_ns (VCO leading by 1 ns, with the reset) | 4.36 | 5.54 | 3.65 |
| dn_10ns_ns | 13.40 | 14.59 | 12.68 |
| up_width_ns | 3.41 | 4.60 | 2.68 |
| reset_pulse_ns | 3.36 | 4.54 | 2.64 |
| timeout_dn_t (periods) | 0.807 | 0.812 | 0.804 |
| timeout_end_t (periods) | 0.823 | 0.834 | 0.816 |
| swallow_margin_ns | 2.86 | 4.56 | 1.82 |
| spurious_pulses | 0 | 0 | 0 |
| settled_low_max_v | 0.000 | 0.000 | 0.000 |
| settled_high_min_v | 1.800 | 1.709 | 1.890 |
| idd_ua | 5.86 | 5.59 | 6.29 |

swallow_margin_ns is how long the reset lasts past the normal reference edge that follows an extra edge. The PFD has 51 transistors.

## Charge-pump buffer

The cp_buffer bench opens the buffer's loop at its feedback input for `.ac` only, at vctrl of 0.6, 0.9 and 1.2 V, and reads the pump's currents into a held control voltage.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg (worst level) | 89.3 | 89.6 | 88.9 |
| ugf_mhz (lowest) | 5.50 | 4.67 | 5.91 |
| dc_gain_db (lowest) | 32.2 | 31.9 | 32.3 |
| offset_mv (follower) | 6.5 | 2.1 | 12.1 |
| idd_ua | 13.65 | 13.57 | 13.73 |
| iup_ua at 0.9 V | 2.49 | 2.49 | 2.50 |
| idn_ua at 0.9 V | 2.52 | 2.49 | 2.53 |
| mismatch_pct (worst level) | 1.34 | 0.50 | 2.02 |

## Mismatch

Two figures depend on matching, and each was run with five fixed-seed mismatch samples at tt on its own bench:

```
signoff sim signoff/bpsk_demod.toml cp_buffer --corner tt --samples 5 --out build/blocks/cp_buffer_mismatch
signoff sim signoff/bpsk_demod.toml doubler --corner tt --samples 5 --out build/blocks/doubler_mismatch
```

| Figure | nominal | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|---|
| cp_buffer mismatch_pct | 1.34 | 4.14 | 2.93 | 3.64 | 1.89 | 4.70 |
| cp_buffer iup_ua / idn_ua at 0.9 V | 2.49 / 2.52 | 2.42 / 2.51 | 2.52 / 2.47 | 2.51 / 2.45 | 2.47 / 2.50 | 2.56 / 2.47 |
| doubler edge_offset_ns | 0.33 | 0.35 | 0.32 | 0.32 | 0.35 | 0.31 |

Note that the bench takes the up current from one pump instance and the down current from another, each with its own bias diode. In the core the up source and the down sink mirror the same diode, whose error then cancels, so the bench's mismatch under sampling is larger than that of one pump.

The rows cp_mismatch (at most 10%) and doubler_edge_offset_mismatch (at most 1 ns) hold these samples in every sign-off run. The pump's limit keeps the static phase offset, the mismatch times the PFD's reset pulse, to a quarter of the 2 ns lock criterion with the longest pulse seen (4.67 ns, at ss, 85 C and 1.71 V).

Every figure in this document is from the schematic. The block benches at the crossings are in `doc/crossings.md`.

## Run cost

Time of one run in the sign-off run of CI's `.ci/run` on a clean clone of bc62701, one thread each, with all 8 cores busy, to the nearest 6 s (from the run folders' file times; extracted VCO, other blocks on the schematic):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| vco | 126 s | 120 s | 138 s |
| pfd | 72 s | 72 s | 72 s |
| doubler | 36 s | 36 s | 36 s |
| cp_buffer | under 6 s | under 6 s | under 6 s |
| bias | under 6 s | under 6 s | under 6 s |

Each of the five mismatch samples took about as long as the nominal run, 30 to 36 s for the doubler.

## Data path

The data path was run once on its own, from a deck outside the benches, at the earlier settings: the time from a phase flip at its input to data_out changing was 145 to 155 ns at tt, 192 to 211 ns at ss_cold and 108 to 112 ns at ff_hot, at both 330 and 660 kb/s. The decode benches cover it in the whole circuit.
