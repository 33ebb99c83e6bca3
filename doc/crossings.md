# Crossings

CI judges every row at tt, ss_cold and ff_hot, where process, supply, temperature and passives move together. The crossings split them apart. You run them once, outside CI, with

```
make crossings
```

which joins `signoff/bpsk_demod.toml` and the extra corners of `benches/crossing_corners.toml` into `build/crossings.toml`, checks it with `signoff validate`, and runs four commands (C stands for ss_hot,ff_cold,ff_hot_low_supply,ss_cold_passives_low,ff_hot_passives_high; the target runs `CROSSINGS_J` = 7 at a time, and the run below used 3 to 5):

```
signoff sim build/crossings.toml doubler pfd cp_buffer bias vco supply_step midrail_hold model --corner C --samples 0 -j 3 --out build/crossings/benches
signoff sim build/crossings.toml cal --corner C --samples 0 -j 4 --out build/crossings/cal
signoff sim build/crossings.toml cal --corner ff_hot,ff_cold --samples 5 -j 5 --out build/crossings/mismatch
signoff sim build/crossings.toml decode_duty --corner tt,ss_cold --at carrier_duty=0.48,0.52 --samples 0 -j 4 --out build/crossings/duty
```

The configuration is kept out of `signoff/` because CI runs every configuration there whole. The figures below come from one run of these commands on 2026-12-24, with the VCO extracted from its layout (capacitance only) and every other block on the schematic, at the settings in use (Gear, trtol 7, KLU, 0.2 ns). The block benches and the model ran on commit d8858b5, whose circuits are those of 965ac97; the cal runs ran on 05722b9, whose whole-circuit harness drives the core from the logic's bridge without the kit buffers (README, simulation cost). The block benches and the model took 118 CPU minutes, the five cal runs 66 and the twelve mismatch runs 158, with other runs on the machine. The first command exits with an error because supply_rejection is missed, as it is at the CI corners. The fourth command, decode at 48% and 52% duty at tt and ss_cold, was stopped once to leave the machine to CI's run and then run whole on 93c6d8c, whose circuits and harness are those of 05722b9.

## Corners

A process keeps the passives of its CI corner (ss with resistors and capacitors high, ff with them low) unless the crossing is about the passives. The two crossings of the passives keep the supply and temperature of their CI corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -10 C | low |
| ff_hot_low_supply | ff | 1.71 V | 85 C | low |
| ss_cold_passives_low | ss | 1.71 V | -10 C | low |
| ff_hot_passives_high | ff | 1.89 V | 85 C | high |

## Rows

| Row | Limit | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|---|
| doubler_edge_offset | at most 1 ns | 0.43 | 0.26 | 0.29 | 0.49 | 0.24 |
| pfd_reset_pulse | at least 2.2 ns | 4.68 | 2.53 | 3.21 | 4.55 | 2.65 |
| pfd_timeout_width | at most 0.85 T | 0.810 | 0.806 | 0.806 | 0.813 | 0.805 |
| pfd_timeout_end | at most 0.95 T | 0.831 | 0.816 | 0.818 | 0.833 | 0.816 |
| pfd_spurious_pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd_settled_low | at most 0.2 V | 0.000 | 0.000 | 0.000 | 0.001 | 0.000 |
| pfd_settled_high | at least 1.6 V | 1.709 | 1.890 | 1.710 | 1.710 | 1.890 |
| bias_phase_margin | at least 60 deg | 89.6 | 89.2 | 89.3 | 89.6 | 89.6 |
| bias_follower_headroom (project) | at least 0.15 V | 0.298 | 0.364 | 0.322 | 0.237 | 0.426 |
| bias_ota_output (project) | at least 0.2 V | 0.433 | 0.497 | 0.589 | 0.237 | 0.693 |
| bias_loop_gain (project) | at least 25 dB | 35.8 | 36.2 | 35.8 | 34.1 | 36.0 |
| cp_buffer_phase_margin | at least 60 deg | 89.6 | 88.9 | 88.9 | 89.1 | 89.5 |
| vco_trim_step | at most 5% | 2.48 | 3.39 | 3.22 | 2.88 | 2.69 |
| vco_range_low | at most 25.83 MHz | 17.72 | 23.48 | 23.05 | 19.83 | 17.49 |
| vco_range_high | at least 28.48 MHz | 36.61 | 49.97 | 47.44 | 42.16 | 39.05 |
| vco_tap_phase | 0.7 to 0.85 T | 0.767 | 0.760 | 0.762 | 0.770 | 0.760 |
| loop_phase_margin (project, model) | at least 50 deg | 58.3 | 58.4 | 57.8 | 51.5 | 58.0 |
| supply_rejection (project) | at most 2 MHz/V | **14.2** | **15.2** | **13.3** | **30.3** | 1.9 |
| midrail_hold_drift (project) | within 0.3 mV | -0.052 | +0.072 | -0.116 | -0.016 | -0.064 |
| prbs_errors (model) | 0 | 0 | 0 | 0 | 0 | 0 |
| fvco_after_cal | within 4% | +0.64 (code 15) | -0.00 (code 4) | +0.73 (code 5) | +1.11 (code 10) | -1.20 (code 13) |
| cal_time | at most 20 us | 15.76 | 15.76 | 15.76 | 15.76 | 15.76 |

Every row of the specification is met at every crossing. Of the project's own rows, supply_rejection is missed at four crossings, as it is at the CI corners (design-failure note on the supply step), and it is worst at ss_cold_passives_low, where the bias current follows vdd/2 over a low resistor and the ring's own term adds to it. The loop's phase margin falls to 51.5 degrees at ss_cold_passives_low, where R1 is low and Kv is the lowest of all (10.3 MHz/V); it is 57.8 to 58.4 degrees everywhere else. The bias keeps 0.237 V across its follower and on its OTA output at ss_cold_passives_low, the least of all corners, against 0.15 V and 0.2 V.

The model's lock time is 5.57 us at ss_hot, 1.18 us at ff_cold, 3.36 us at ff_hot_low_supply, 4.94 us at ss_cold_passives_low and 5.05 us at ff_hot_passives_high, with the same codes as the cal bench at each crossing.

## Figures

| Figure | ss_hot | ff_cold | ff_hot_low_supply | ss_cold_passives_low | ff_hot_passives_high |
|---|---|---|---|---|---|
| doubler duty_pct | 56.8 | 37.4 | 38.7 | 41.0 | 51.4 |
| doubler delay_ns | 21.2 | 13.9 | 14.4 | 15.4 | 19.1 |
| doubler extra / missing edges over the flip sweep | 2 / 2 | 7 / 2 | 8 / 2 | 7 / 3 | 5 / 2 |
| pfd swallow_margin_ns | 4.69 | 1.65 | 2.58 | 4.55 | 1.81 |
| VCO kv_mhz_per_v | 14.0 | 21.7 | 18.0 | 10.3 | 16.0 |
| VCO msb_step_lsb | 0.96 | 1.00 | 0.99 | 1.00 | 0.98 |
| supply step, up / down, MHz/V | 13.6 / 14.2 | 15.1 / 15.2 | 13.2 / 13.3 | 30.1 / 30.3 | 1.6 / 1.9 |

The least swallow margin of the PFD's reset is at ff_cold (1.65 ns), where the pulse is shortest.

## Mismatch at the fast end

The cal bench with five fixed-seed mismatch samples at ff_hot and at ff_cold, where the trim step is largest (design review R16), on 05722b9.

| Corner | Nominal | Sample 1 | Sample 2 | Sample 3 | Sample 4 | Sample 5 |
|---|---|---|---|---|---|---|
| ff_hot, fvco_error_pct | -0.16 | -0.39 | -0.64 | +0.44 | +0.15 | +0.08 |
| ff_hot, trim code | 4 | 2 | 3 | 4 | 3 | 5 |
| ff_cold, fvco_error_pct | -0.00 | +0.94 | -0.04 | +0.44 | +1.25 | -0.53 |
| ff_cold, trim code | 4 | 2 | 3 | 4 | 3 | 5 |

No sample passes 1.3%, against the row's 4%.

## Carrier duty at tt and ss_cold

The decode_duty bench decodes the 6-bit pattern at 330 kb/s after the 40 us preamble with the carrier at 48% and 52% duty. All four runs decoded 1 1 1 0 0 1 with no error.

| Corner | Duty | Bit errors | Ripple | Supply current | Trim code |
|---|---|---|---|---|---|
| tt | 48% | 0 | 12.9 mV | 86.4 uA | 9 |
| tt | 52% | 0 | 13.2 mV | 86.3 uA | 9 |
| ss_cold | 48% | 0 | 10.1 mV | 77.3 uA | 20 |
| ss_cold | 52% | 0 | 10.5 mV | 77.3 uA | 20 |

## Not run

The decode bench is not run at the crossings' own corners, and lock only through the model, because each whole-circuit decode costs about 30 CPU minutes.
