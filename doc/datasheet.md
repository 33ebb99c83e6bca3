# BPSK command demodulator datasheet

The demodulator recovers the differentially encoded BPSK commands that a reader sends over an implant's 13.56 MHz inductive link, at up to 330 kb/s, and gives you the recovered carrier as well. It is built in SKY130 on 1.8 V devices and runs from one 1.71 V to 1.89 V supply from -10 C to 85 C. It contains no analog multiplier. A frequency doubler removes the modulation, a charge-pump PLL locks to the doubled carrier, a divide-by-2 gives the carrier back, and an XOR of the input with that carrier, low-pass filtered and sliced, gives the phase state on data_out. Your controller differences successive data_out samples, one per bit, so the divider's 180 degree ambiguity does no harm.

## Operation

After you release rst_n, the IP holds the VCO's control voltage at mid-rail and a binary search sets the VCO's 5-bit current trim, counting VCO half cycles over 32 carrier cycles for each bit. It then closes the loop and raises cal_done. Calibration takes 214 carrier cycles (15.8 us), and the loop locks within a few microseconds after that. The reader's unmodulated preamble must therefore last at least 40 us from the release of rst_n, and data_out is valid once that preamble has passed.

The trim is set after each release of rst_n and held until the next reset, and at the held code the loop follows only a small change of supply. After the supply moves, assert rst_n again and send a new preamble. A part calibrated at 1.71 V at ss and -10 C whose supply then rises to 1.89 V loses lock and decodes with errors.

Sample data_out once per bit, three quarters of the way into the bit, and take the level during the preamble as the reference for the first bit. A change of level between two samples is a 1.

| Requirement | Value |
|---|---|
| carrier_in | 13.56 MHz, rail to rail, duty cycle 48% to 52% |
| Data rate | up to 330 kb/s |
| Preamble, unmodulated, from the release of rst_n | at least 40 us |
| rst_n low width | at least 4 us, from power-up too |
| freerun | tie low in use |
| Supply | 1.71 V to 1.89 V, reset again after it moves |
| Temperature | -10 C to 85 C |

The minimum reset width comes from the precharge of the loop filter. From power-up, the 2 x 18 kOhm precharge divider needs 4 us of reset and the 32-cycle settle step to bring vctrl, C1 and vmid within a fraction of a millivolt of mid-rail before the first search window. The divider then turns off, and hold switches keep the three nodes on the 1.8 MOhm mid-rail divider up to the close.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| carrier_in | input | shaped BPSK carrier |
| rst_n | input | asynchronous reset, active low; the search starts at its release |
| freerun | input | test mode that keeps the loop open after calibration |
| data_out | output | sliced phase state |
| carrier_out | output | recovered 13.56 MHz carrier, 50 fF load |
| cal_done | output | high once the trim is set and the loop is closed |

## Results

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VCO error after calibration | within 4% | -1.11% (code 9) | +0.15% (code 20) | -0.15% (code 4) |
| VCO error after calibration, five mismatch samples | within 4% | -0.59% to +1.23% | | |
| Calibration time from reset release | at most 20 us | 15.76 us | 15.77 us | 15.76 us |
| Lock time from the end of calibration | at most 15 us | 3.98 us | 5.79 us | 1.29 us |
| Bit errors, 6-bit pattern at 330 kb/s | 0 | 0 | 0 | 0 |
| Bit errors, 6-bit pattern at 48% and 52% carrier duty | 0 | | | 0 and 0 |
| Bit errors, 6-bit pattern at 660 kb/s | 0 at tt (stretch) | 0 | | |
| Bit errors, 1,024-bit pseudorandom pattern at 330 kb/s (model) | 0 | 0 | 0 | 0 |
| Control-voltage ripple at a phase flip | at most 25 mV | 13.0 mV | 10.2 mV | 16.9 mV |
| Model's lock time | within 20% of the transistors' at tt | 4.17 us | 5.31 us | 1.36 us |
| Loop phase margin from the block figures | at least 50 deg (project) | 58.4 deg | 57.6 deg | 58.3 deg |
| VCO shift per volt of supply 1 us after a 20 mV step | at most 2 MHz/V (project), unmet | 15.3 MHz/V | 24.1 MHz/V | 5.1 MHz/V |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -10 C) and ff_hot (ff, 1.89 V, 85 C), with the kit's resistors and capacitors high at ss and low at ff. Five mismatch samples with fixed seeds run at tt. Every figure except the model's comes from the transistors, with the VCO extracted from its layout and the other blocks on the schematic, in the sign-off run of CI on a clean clone of 965ac97. The model's figures come from the real-number model with its parameters from block runs at the same corner, in the same run. The supply-step figure at ff_hot comes from that run's record, measured again after the measurement was mended (the run itself lost it to a spike on the supply's edge). Runs at the crossings of the corners (slow and hot, fast and cold, fast and hot at 1.71 V, passives against transistors) are recorded in `doc/crossings.md`.

## Supply current

| Phase | tt | ss_cold | ff_hot |
|---|---|---|---|
| Calibration, analog core | 62.0 uA | 53.3 uA | 80.6 uA |
| Calibration, search logic (flow estimate at tt) | 19.95 uA | | |
| Lock | 52.7 uA | 46.9 uA | 65.5 uA |
| Data | 52.8 uA | 47.0 uA | 65.7 uA |

The specification limits the supply current to 150 uA at tt. The largest phase average is calibration, 86.0 uA at tt with the search logic counted as a 24 uA load while its clocks run, which lies 4.05 uA above the 19.95 uA that the power analysis of the routed logic gives at tt. The logic's step registers load through clock gates and its counters ripple, and its clocks stop at the close, so lock and data draw the analog core alone. The averages come from the decode runs of the sign-off run named above, and the logic's figure from the flow bench in the same run.

## VCO

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Frequency at code 0, vctrl at mid-rail | 20.07 MHz | 15.56 MHz | 23.35 MHz |
| Frequency at code 31 | 42.05 MHz | 33.16 MHz | 50.49 MHz |
| Largest step between codes | 2.84% | 2.22% | 3.49% |
| Kv | 17.7 MHz/V | 10.8 MHz/V | 19.2 MHz/V |
| Restart delay from vco_en | 20.7 ns | 20.0 ns | 20.8 ns |

These come from the VCO bench on the extracted VCO, fed through the mid-rail block, the loop filter and kit buffers on its trims, in the same sign-off run; the restart delay comes from the model bench's block run there.

![VCO frequency against trim code](fvco_code.png)

The VCO's period jitter is an estimate, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. `make jitter` runs `.noise` on the bias, the tuning pair and the trim mirror at code 10 and tt with the ring held, refers the noise at the starvers' gate node back to vctrl by its low-frequency gain, turns it into frequency noise through the extracted VCO's Kv (17.2 MHz/V on 27c3c38), and integrates it over one period's sinc window. It gives 79 ps rms of period jitter free running (from 1 kHz) and 72 ps above the loop's natural frequency of 150 kHz, which is what the locked loop leaves. The noise of the ring's own switching devices is not in this estimate. The noise deck runs on the schematic VCO, because it reads an internal node by name.

## Lock and decode

![Phase error after calibration, tt](lock_tt.png)

The lock transient above is the lock bench at tt: the VCO-to-reference phase error at each ref2x edge after cal_done. Lock is counted at the end of the first 32 consecutive cycles under 2 ns.

![Decoded pattern, tt](decode_tt.png)

The decoded pattern above is the decode bench at tt: the bench's data, which flips the carrier's phase at every 1 bit, data_out, and vctrl with its ripple at each flip.

## Layout

![VCO layout](vco_layout.png)

The VCO with its V-to-I stage and trim array is drawn (72.7 um by 39.7 um). Its extracted netlist, capacitance only, is what every whole-circuit figure above simulates. The rest of the core is simulated on the schematic with estimated wire loads.

## How the figures were made

| Figures | Run | View |
|---|---|---|
| Results, supply current, VCO | `signoff run signoff/bpsk_demod.toml` in CI on 965ac97 | extracted VCO, other blocks schematic |
| Model figures | the model bench in the same run | model, with block runs on the extracted VCO |
| Supply step at ff_hot | `python3 benches/supply_step_post.py` on that run's record, after the measurement was mended | extracted VCO, other blocks schematic |
| Period jitter | `make jitter` on 27c3c38, before the bias block gained its own divider; not rerun since | schematic noise deck, Kv of the extracted VCO |
| Plots | `make plots` on the records of the CI run | as above |

`make plots` draws the three plots from the records that the sign-off run leaves in `build/signoff/bpsk_demod/spec`, and `make layout-png` draws the layout.
