# BPSK command demodulator

This IP recovers the differentially encoded BPSK commands of an implant's inductive link, at up to 330 kb/s on a 13.56 MHz carrier, without an analog multiplier. It is built in SKY130 on 1.8 V devices for a 1.71 V to 1.89 V supply from -10 C to 85 C. A frequency doubler strips the modulation, a charge-pump PLL locks to the doubled clock, a divide-by-2 recovers the carrier, and an XOR of input and recovered carrier, filtered and sliced, gives the phase state. The implant's controller differences successive sliced bits, so the 180 degree ambiguity of the divider does no harm.

The VCO's centre frequency spreads too widely for the loop alone. During the reader's unmodulated preamble (at least 40 us), the control voltage is held at mid-rail while a binary search sets a 5-bit current trim, and then the loop is closed. The VCO current is ratiometric: the trim units, the base current and the tail of the tuning pair are all mirrored from one bias current, so the trim only has to cover the spread of the needed current over that bias current.

```
carrier_in ─► input_buffer ─┬─► doubler (RC delay, Schmitt, AOI XOR) ─► ref2x
                            │                                            │
                            │   midrail (vmid, precharge) ─┐             ▼
                            │   bias ──────────────────────┼──► pfd ◄── vco_out, tap
                            │                              ▼     │ up/dn
                            │        loop_filter ◄── charge_pump + cp_buffer
                            │              │ vctrl
                            │              ▼
                            │   vco (V-to-I, 5-bit trim, 5-stage ring) ──► divider ─► carrier_out
                            │              ▲ trim, vco_en                        │
                            │   retime ◄── cal_search (rtl/, the only logic)     │
                            │                                                    │
                            └──────────────────────────► data_path ◄────────────┘ ─► data_out
```

## Results

| Row (specification) | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| VCO frequency error after calibration | within 4% | -1.11% (code 9) | +0.15% (code 20) | -0.15% (code 4) | cal |
| VCO frequency error after calibration, five mismatch samples | within 4% | -1.80% to +0.35% (codes 7 to 10) | | | cal |
| Calibration time from reset release | at most 20 us | 15.76 us | 15.77 us | 15.76 us | cal |
| Lock time from the end of calibration | at most 15 us | 3.91 us | 5.86 us | 1.29 us | lock |
| Bit errors, 6-bit pattern at 330 kb/s | 0 | 0 | 0 | 0 | decode |
| Bit errors, 1,024-bit pseudorandom pattern at 330 kb/s (model) | 0 | 0 | 0 | 0 | model |
| Control-voltage ripple at a phase flip | at most 25 mV | 13.0 mV | 10.2 mV | 16.9 mV | decode |
| Supply current, largest phase average | at most 150 uA at tt | 86.3 uA | 77.3 uA | 104.6 uA | decode |
| Model's lock time against the transistors' (goal) | within 20% at tt | 4.17 us, +6.6% | 5.31 us | 1.36 us | model |
| Bit errors at 660 kb/s (stretch) | 0 at tt | 0 | | | decode_fast |
| Bit errors at 48% and 52% carrier duty | 0 | | | 0 and 0 | decode_duty |
| Buffer phase margin over the control range | at least 60 deg | 89.3 deg | 89.7 deg | 88.7 deg | cp_buffer |
| Self-checking bench of the search logic, failures | 0 | 0 | | | logic |
| Unknown outputs after reset in Icarus | 0 | 0 | | | logic |
| Routing violations of the search logic | 0 | 0 | | | flow |
| Worst slack at the slow and fast corners, 5% derate | at least 0 ns | 0.848 ns slow, 0.099 ns fast | | | flow |

The project holds these margins of its own beyond the specification:

| Row or goal (project) | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Loop phase margin from the block figures | at least 50 deg | 58.4 deg | 57.6 deg | 58.3 deg | model |
| VCO shift per volt of supply 1 us after a 20 mV step, loop open | at most 2 MHz/V | 15.3 (unmet) | 24.1 (unmet) | 5.1 (unmet) | supply_step |
| Bias follower's source-drain voltage | at least 0.15 V | 0.328 V | 0.258 V | 0.402 V | bias |
| Bias OTA output | at least 0.2 V | 0.447 V | 0.253 V | 0.673 V | bias |
| Bias loop gain at 10 Hz | at least 25 dB | 36.0 dB | 34.5 dB | 36.0 dB | bias |
| Drift of the held vctrl, C1 and vmid node up to the close | within 0.3 mV | -0.030 mV | -0.007 mV | -0.131 mV | midrail_hold |
| Pump up to down mismatch, five mismatch samples | at most 10% | 1.6% to 5.4% | | | cp_buffer |
| Supply current at tt (goal) | at most 110 uA | 86.3 uA | | | decode |
| Delay from a phase flip to data_out, rising and falling | at most 500 ns | 143 and 155 ns | 189 and 212 ns | 108 and 111 ns | data_path |
| Largest difference of the model's phase error after the close from the transistors' (goal) | at most 0.3 ns at tt | 0.317 ns (unmet) | | | model, lock |

Each figure comes from the sign-off run of CI's `.ci/run` on a clean clone of commit 8494cbc on 2026-12-24 (`signoff run signoff/bpsk_demod.toml`, which ended SIGNOFF OPEN, and `signoff run signoff/vco.toml`, which ended SIGNOFF PASS), except the supply-step figure at ff_hot, which the run of 965ac97 lost to a spike on the supply's edge and its mended measurement then read from that run's record (5.1 MHz/V, design-failure note on the supply step); 8494cbc's run gives the same 5.07 MHz/V. Every row of the specification passed. What stayed open is listed in `signoff/pending`: the supply-step row, the planted fault that needs it, the trajectory goal, the settings that miss the tight run at ff_hot, and the CPU budget. Since 965ac97 the harness drives the core from the logic's bridge without kit buffers, which changed the mismatch draws of the five cal samples (-0.59% to +1.23% on 965ac97) and moved the lock time at tt from 3.98 to 3.91 us.

The transistor figures simulate the extracted VCO (capacitance only) with every other block on the schematic, with junction areas and estimated wire loads on the nets between blocks, and with the search logic co-simulated in Icarus. The model's figures come from the real-number model with its parameters from block runs at the same corner, its VCO table from the extracted VCO. The logic's figures are RTL in Icarus, and the flow's come from the routed layout of the search logic. The supply current at ss_cold and ff_hot is printed by the same decode runs, where the specification holds it at tt only. It is the largest of the averages over calibration, lock and data, which is the calibration average at every corner, and it counts the search logic as a 24 uA load on vdd while the logic's clocks run. The flow's power analysis gives 19.95 uA for the routed logic at tt, so the load carries 4.05 uA of margin.

The model and the transistors keep the same trim code at every corner (9, 20 and 4). The loop's phase margin is 57.6 to 58.4 degrees over the three corners with R1 at 39.7 kOhm, and the lock time at tt no longer sits on the 32-cycle floor of the lock definition: the phase error after the close peaks at 5.68 ns, and the 32 cycles under 2 ns end 3.91 us after the close. The phase error after the close (lock bench, transistors, on 965ac97 with the harness's buffers, against the model; without them the lock bench at tt moves by at most 0.07 ns after cycle 32):

| Cycle after the close | 1 | 8 | 16 | 32 | 64 | 128 | 256 | peak |
|---|---|---|---|---|---|---|---|---|
| tt, transistors, ns | 1.96 | 4.46 | 5.51 | 5.31 | 2.73 | 0.45 | -0.10 | 5.69 |
| tt, model, ns | 1.94 | 4.15 | 5.42 | 5.45 | 3.04 | 0.64 | 0.05 | 5.72 |
| ss_cold, transistors, ns | 7.03 | 6.48 | 4.34 | 0.41 | -2.89 | -1.87 | -0.07 | 7.11 |
| ss_cold, model, ns | 6.75 | 5.57 | 3.65 | 0.36 | -2.37 | -1.59 | 0.00 | 6.65 |
| ff_hot, transistors, ns | -2.56 | -1.28 | -0.30 | 0.65 | 0.57 | -0.23 | -0.16 | -2.36 |
| ff_hot, model, ns | -2.64 | -1.58 | -0.26 | 0.98 | 0.79 | 0.12 | 0.03 | -2.55 |

The block benches (VCO, bias, doubler, PFD, buffer, mid-rail hold, supply step) and their figures at the three corners are in `doc/block_results.md`, and the datasheet in `doc/datasheet.md` gives the results as a user guide.

## Getting started

The project needs these tools on the machine, where they are called by name: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with NumPy, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen for the layout checks, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` for the search logic, GNU make, and `signoff`, the sign-off command. The kit is SKY130 (sky130A) under `$PDK_ROOT`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make main` | compiles the search logic, draws the VCO and runs the whole circuit decoding the 6-bit pattern at the typical corner, then prints the sent and decoded bits |
| `make test` | runs the measurement tests, then `signoff run` whole on every configuration in `signoff/` |

Both install NumPy into a private environment under `build/venv` first. `make main` says what it simulates before it starts, prints the simulated time once a minute (from ngspice's own progress lines, through `benches/progress.py`), and takes about 30 minutes on one core: it took 38 minutes on d8858b5 with seven other runs on the machine, and the harness without its logic buffers takes about 11% less since. `make bench BENCH=vco CORNER=ff_hot` runs one bench at one corner. CI runs `.ci/run`, which installs make if it is missing, checks the tools and then calls `make test`.

Longer runs are make targets outside CI: `make tight` compares the simulator settings with a tight run cycle by cycle (`make tight SETTINGS="--at max_step=0.1e-9"` for a proposal), `make crossings` runs the benches at the crossings of the corners, `make supply-step` decodes the 6-bit pattern at tt with vdd stepped up by 20 mV at 50 us, between the third and the last flip, and prints the loop's phase error around the step (about 35 CPU minutes), `make jitter` estimates the VCO's period jitter from a `.noise` run, `make plots` draws the datasheet's plots from the records of the last sign-off run (it installs matplotlib into the private environment), and `make layout-png` draws the layout picture in `doc/`.

## Sign-off

`signoff` is the project's sign-off, and the project needs it. `signoff run signoff/bpsk_demod.toml` runs every bench at tt, ss_cold and ff_hot, with five fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limits, which are locked in `signoff/bpsk_demod.limits.toml`. `signoff run signoff/vco.toml` checks the drawn VCO alone: DRC in the kit's KLayout deck and in Magic, LVS against `circuits/vco.sp`, extraction, one row on the extracted netlist, and the planted layout fault. Only SIGNOFF PASS, the last line, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V, reset again after it moves |
| carrier_in | input | shaped BPSK carrier, 13.56 MHz, duty cycle 48 to 52% |
| rst_n | input | asynchronous reset, active low, at least 4 us wide; the search starts at its release |
| freerun | input | test mode that keeps the loop open after calibration; tie low in use |
| data_out | output | sliced phase state, one level per bit |
| carrier_out | output | recovered 13.56 MHz carrier |
| cal_done | output | high once the trim is set and the loop is closed |

The minimum reset width of 4 us comes from the precharge of the loop filter. From power-up, the 2 x 18 kOhm precharge divider needs 4 us of reset plus the 32-cycle settle step to bring vctrl, C1 and vmid within a fraction of a millivolt of vdd/2 before the first search window. The divider then turns off, and the hold switches keep the three nodes on the 1.8 MOhm mid-rail divider, where they move by less than 0.3 mV up to the close (midrail_hold bench).

## Blocks

Each block is one subcircuit in `circuits/`, and `circuits/core.sp` joins them. The search logic is `rtl/cal_search.sv`, and `rtl/cal_search_cosim.sv` wraps it with one input vector and one output vector for d_cosim.

| Block | File | Function |
|---|---|---|
| input buffer | input_buffer.sp | squares up carrier_in |
| doubler | doubler.sp | RC delay of a quarter carrier period into a non-inverting Schmitt trigger, AOI XOR |
| pfd | pfd.sp | data-high flip-flops, reset pulse of at least 2.2 ns, DN time-out fired by the ring tap's edge |
| charge pump | charge_pump.sp | current steering, 2.5 uA up and down, idle current into vbuf |
| buffer | cp_buffer.sp | unity-gain OTA that holds vbuf at vctrl |
| loop filter | loop_filter.sp | R1 39.7 kOhm in two segments with C1 56 pF, C2 5 pF, both split between vdd and vss |
| VCO | vco.sp | pair against vmid, base current, 5-bit trim, five current-starved stages, tap for the time-out; drawn by `layout/vco.py` |
| divider | divider.sp | static master-slave toggle flip-flop |
| data path | data_path.sp | XOR, RC low-pass, Schmitt slicer |
| bias | bias.sp | its own vdd/2 across a poly resistor, held by a small loop, LVT sinks |
| mid-rail | midrail.sp | 1.8 MOhm divider for vmid, a switched 36 kOhm divider that precharges vctrl, C1 and vmid in reset and the settle step, and hold switches that keep them one node through the search |
| retime | retime.sp | hold and vco_en retimed on the falling edge of ref2x, latch clock gates for the logic |

## Layout

The VCO with its V-to-I stage and trim array is drawn by one klayout.db script, `layout/vco.py`, which `make layout` runs into `build/layout/vco.gds`. The diode, the tail, the base current and the 31 trim units are 72 fingers of 0.5 um by 4 um on four shared poly columns, interleaved so that each group spreads evenly over the array, with dummy rows on vdd at both ends. The tuning pair is one diffusion in the order A B B A, in a well of its own tied to the tail. The five ring stages are alike, at a pitch of 7.5 um in one row, with the output and tap buffers after them. Every port is labelled on metal 1. The cell is 72.7 um by 39.7 um (2,886 um2).

![VCO layout](doc/vco_layout.png)

`signoff run signoff/vco.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules and an LVS match of 78 devices and 13 ports. Magic's capacitance-only extraction gives 273 fF of wiring, and every whole-circuit bench and the VCO bench simulate that netlist through the VCO's layout key in `signoff/bpsk_demod.toml`. The rest of the core is still schematic, with estimated wire loads on the nets between blocks, because the routing between blocks is not drawn. The VCO's subcircuit never carried estimated loads of its own.

## Calibration search

| Step | Carrier cycles | Action |
|---|---|---|
| reset | | trim = 10000, hold = 1, prech = 1, vco_en = 1, clk_en = 1, cal_done = 0 |
| settle | 32 | vctrl and the VCO settle, prech falls at its end |
| bit 4 to bit 0 | 5 x (32 + 4) | set the bit, count VCO half cycles over 32 carrier cycles, clear the bit if the count exceeds 128 |
| round | 0 | keep c or c + 1, whichever count lies nearer 128 |
| stop | 2 | vco_en = 0 |
| close | | vco_en = 1, hold = freerun, clk_en = 0, cal_done = 1 |

## Model

The real-number SystemVerilog model under `model/` carries the 1,024-bit pseudorandom pattern, which is far too long for the transistors. It runs the search logic `rtl/cal_search.sv` unchanged in Icarus, with one module for each block: the doubler's delayed branch as an RC node into a Schmitt trigger with two thresholds, the PFD with its reset pulse and DN time-out, the pump's up and down currents, the loop filter solved exactly between events, the VCO from its table of frequency against code and control voltage, the divider, and the data path's low-pass and slicer. The loop starts from the retimed close with the ring's measured start delay.

The model bench (`benches/model.py`) takes every parameter from block runs that it makes at the corner, through the configuration's netlists: the VCO table on the extracted VCO with the core's own bias, mid-rail divider and loads, the ring's restart delay, the doubler's time constant and thresholds, the PFD's delay, reset pulse and time-out, the pump currents, the loop filter, the divider delay and the data path bench. The VCO table is the 32 codes at vmid, each after 300 ns of settling over a 200 ns window, in two decks of 16 codes, and the gain at the code nearest 27.12 MHz and its two neighbours, each at vmid and 25 mV and 100 mV either side of it; Kv comes from the points nearest vmid, where the loop works. The model's VCO follows the filter's voltage less the decay term of its series branch, and the PFD's time-out counts its delay once, as tests/test_model_equations.py checks against the closed-form step response. It prints the model's lock time, the bit errors on the pattern, the frequency error left at the close, the phase error after the close at cycles 1, 8, 16, 32, 64, 128 and 256 and its peak (as the lock bench does on the transistors), vmid less vctrl at the close, the loop's phase margin from the block figures, and the largest difference between the model's ref2x edges around a flip and the doubler's. A goal holds the largest difference between the model's phase error and the transistors' at tt to 0.3 ns.

## Search logic

The search logic has a self-checking testbench around the model's VCO in Icarus (`benches/logic/`): calibration at a slow, a typical and a fast VCO table, the rounding between c and c + 1 with unequal errors in both orders, codes 0 and 31, freerun raised after cal_done, the minimum reset width and a second reset during data. A reset test fails on any unknown output. `flow/run.py` takes the logic through OpenROAD-flow-scripts on sky130hd, times the routed design at the slow and the fast corner with a 5% derate, and estimates the logic's current during calibration from a power analysis with the activity of a gate-level simulation of the routed netlist. The step registers and the window synchronisers load through clock gates, the counters ripple and show their counts to the compare only in its read step, and the compare is frozen outside that step, so that the flow gives 19.95 uA at tt, from the activity of a gate-level run against the model's VCO table at tt, taken from the extracted VCO (`flow/vco_tt.table`). Every whole-circuit bench carries the logic as a 24 uA load on vdd while its clocks run, and a goal of the configuration holds the load above the flow's figure (4.05 uA of margin in CI's run of 965ac97). `flow/timing.tcl` prints the 5% derate that it applies, and the flow's report fails without that line.

## Simulation settings

Every whole-circuit deck takes its settings from one run block in `benches/harness.inc`. It runs at ngspice's default truncation tolerance of 7 for every device, the XSPICE bridges included (`set xtrtol=7`, because ngspice otherwise lowers trtol to 1 once an XSPICE device is present), with Gear integration, the KLU solver and the step held to 0.2 ns (`max_step`, which a proposed setting can change with signoff's `--at`). Device bypass is off. `tight=1` gives the comparison run: tolerance 1 for every device, reltol 1e-4, Gear and 50 ps steps.

`make tight` (`benches/tight.sh`) runs lock at tt and ff_hot and decode at ff_hot with 52% duty, each at the settings in use, or at those that `SETTINGS` proposes, and at the tight settings, and `benches/tight_compare.py` holds each run to the tight one on what the rows see (design review, R29 and R33): the same trim code and bit errors, the VCO's frequency over the first four periods after the close within 0.05%, the ripple within 5%, and the phase error at every reference cycle from 33 to 300 after the close within 0.3 ns; the first cycle and the peak are printed and not judged. Decode starts its pattern at 30 us there, 10 us earlier than the benches do, because the tight run with the pattern at 40 us stopped at 39.97 us with a time step too small at the pattern's first breakpoint. Each side is kept by a key of the circuits, logic and decks, so a proposal reruns only its own side.

The record below was made on d8858b5 (extracted VCO, other blocks on the schematic, with the harness's kit buffers on the logic's outputs, which a later commit took out), by `make tight` with the six runs at once next to other runs on the machine. The tight lock runs took about 6,070 CPU seconds each, the runs in use 1,193 (tt) and 1,244 (ff_hot).

| Lock run | Code | Frequency after the close | Cycle 1 | Peak | Largest difference, cycles 33 to 300 | Verdict |
|---|---|---|---|---|---|---|
| tt, tight | 9 | -0.978% | +2.112 ns | +5.473 ns | | |
| tt, in use | 9 | -1.016% (-0.037) | +1.962 ns | +5.685 ns | +0.283 ns at cycle 34 | kept |
| ff_hot, tight | 4 | -0.410% | -2.422 ns | -2.278 ns | | |
| ff_hot, in use | 4 | -0.553% (-0.142) | -2.563 ns | -2.364 ns | +0.609 ns at cycle 35 | **rejected** |

The phase error of both lock runs against the tight ones, in ns:

| Cycle | 1 | 8 | 16 | 32 | 33 | 48 | 64 | 96 | 128 | 192 | 256 | 300 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, tight | 2.112 | 4.453 | 5.370 | 5.026 | 4.875 | 3.791 | 2.616 | 1.082 | 0.365 | -0.078 | -0.160 | -0.171 |
| tt, in use | 1.962 | 4.459 | 5.507 | 5.310 | 5.112 | 3.996 | 2.729 | 1.208 | 0.451 | -0.014 | -0.097 | -0.134 |
| ff_hot, tight | -2.422 | -1.465 | -0.749 | 0.050 | 0.004 | 0.242 | 0.196 | 0.017 | -0.082 | -0.127 | -0.129 | -0.130 |
| ff_hot, in use | -2.563 | -1.277 | -0.298 | 0.653 | 0.611 | 0.792 | 0.572 | 0.026 | -0.226 | -0.196 | -0.156 | -0.158 |

Decode at ff_hot with 52% duty and the pattern at 30 us: the tight run (about 9,500 CPU seconds, 1,474,600 time points) and the run in use (about 2,030 s, 308,040 points) both decoded 1 1 1 0 0 1 with no error at code 4, with a ripple of 10.493 mV tight and 10.551 mV in use (+0.6%): kept.

The settings in use therefore miss the test at ff_hot: the ring restarts at the close 0.14% slower than in the tight run, and the loop's answer to that start stays up to 0.61 ns apart from the tight run's for about 60 cycles. At tt they pass, with 0.28 ns. The lock times move little: 1.29 us at ff_hot both in use and tight, and 3.98 us at tt in use against 3.91 us tight, with the same codes. The settings are to change first, at any cost, and that change is not made yet: it stands in `signoff/pending` as sim_settings, with the candidates below.

| Proposed setting, lock at ff_hot | Code | Frequency after the close | Largest difference, cycles 33 to 300 | CPU | Verdict |
|---|---|---|---|---|---|
| in use (0.2 ns, trtol 7) | 4 | -0.553% (-0.142) | +0.609 ns at cycle 35 | 1,244 s | rejected |
| trtol 1 for every device, 0.2 ns | 4 | -0.549% (-0.138) | +0.473 ns at cycle 33 | 2,106 s | rejected |
| largest step 0.1 ns, trtol 7 | 4 | -0.402% (+0.009) | +0.200 ns at cycle 42 | 1,765 s | kept at ff_hot |

These ran on the same circuits as the tight run (d8858b5 with the harness's buffers), two at a time next to CI's sign-off run: `signoff sim build/tight.toml lock --corner ff_hot --samples 0 --at max_step=0.1e-9`, and the same with trtol 1 set in a copy of the harness. The tolerance does not help, the step does: 0.1 ns keeps the restart's frequency and the loop's answer at ff_hot, at about 1.4 times the CPU time of the settings in use (346,114 time points against 204,324).

The 0.1 ns step also passes at tt (code 9, frequency after the close -1.001%, 0.023% off, phase within 0.124 ns at cycle 36; 1,641 CPU seconds, 342,666 time points). Its decode run at ff_hot with 52% duty decoded with no error at code 4 and a ripple of 10.574 mV (+0.8% against the tight run), in about 2,410 CPU seconds against about 2,030 at 0.2 ns: kept. It is not adopted yet: at about 1.4 times the CPU time, CI's sign-off, which took 93 minutes on 8 cores at the settings in use, would pass CI's 120 minutes, so the change waits for the cost work that it makes more urgent.

Levers for cost, each compared the same way (lock at tt, 3 at a time next to other runs):

| Setting | Lock at tt against the tight run | CPU of the lock run | Verdict |
|---|---|---|---|
| in use | 0.283 ns, close frequency -0.037% | 1,193 s | kept at tt |
| largest step 0.3 ns | 0.598 ns, close frequency -0.084%; 22% fewer time points | 1,173 s | rejected |
| device bypass | 0.185 ns, close frequency -0.155% | 921 s | rejected |
| harness without the ten kit buffers on the logic's outputs (circuit of the bench, not a setting) | 0.290 ns, close frequency -0.046%; within 0.07 ns of the run in use | 1,057 s | kept |

Measured on the first 8 us of the cal deck at tt (`rusage all`, three runs at once): `option itl4=30` changed no count at all (58,343 time points, 237,059 iterations, 7,485 rejected), so the rejected points are truncation-error rejections and not Newton failures; a carrier made by a smooth B-source in place of the pulse's four breakpoints a period gave 2% fewer time points and the same CPU time (290 s against 288 s). Neither is used. Device evaluation took 64% of that run, factoring 12%.

At tt the loop locks in 3.98 us now, no longer on the 32-cycle floor of the lock definition, but lock time still judges no setting: the phase error cycle by cycle does.

## Simulation cost

CI's `make test` on a clean clone of 8494cbc (2026-12-24, 8 cores, empty HOME) took 458.5 CPU minutes (455.2 user and 3.3 system) and 102.8 minutes of wall time: about 2 minutes for the measurement tests and the layout, 98.3 for `signoff run signoff/bpsk_demod.toml` (its planted faults 4.6 of that) and 2.4 for `signoff run signoff/vco.toml`. Four runs of the settings comparison (the tight decode and three candidates, one thread each) shared the machine with it for most of that time, so its wall time and the minutes below are longer than on a quiet machine. CI's run of 965ac97, with nothing else on the machine, took 468.6 CPU minutes and 93.2 minutes of wall time.

Minutes of wall time of each run in the sign-off of 8494cbc, from the times of its run folder, each ngspice run one thread, with up to twelve runs on 8 cores:

| Bench | tt | ss_cold | ff_hot | Other runs |
|---|---|---|---|---|
| decode | 48.0 | 46.3 | 49.5 | |
| decode_duty | | | 35.7 and 34.5 | 48% and 52% duty |
| decode_fast | 38.2 | | | |
| lock | 27.8 | 26.6 | 29.0 | |
| cal | 17.2 | 16.2 | 18.1 | 16.8, 18.4, 17.8, 17.6 and 17.5 for the five mismatch samples |
| model, CPU of its block runs | 9.9 | 8.8 | 11.7 | plus about 1 minute of Icarus each |
| vco | 3.6 | 3.4 | 4.2 | |
| pfd | 6.8 | 6.4 | 6.0 | |
| supply_step | 5.2 | 4.3 | 4.2 | |
| midrail_hold | 0.7 | 0.8 | 0.6 | |
| data_path | 0.5 | 0.6 | 0.8 | |
| doubler | 0.8 | 0.9 | 0.8 | 0.9 to 1.0 for each of five mismatch samples |
| bias, cp_buffer, logic | under 0.1 each | | | cp_buffer also at five mismatch samples |
| fault data_path_lowpass_cap (data_path at three corners) | 0.4 | 0.4 | 0.3 | |
| fault filter_c1_to_vss (supply_step at three corners) | 2.3 | 2.3 | 2.2 | |
| fault doubler_inverting_schmitt (doubler at three corners) | 0.7 | 0.7 | 0.5 | |
| fault search_compare (logic) | 0.1 | | | |

Alone on the machine, one run at a time, the first 8 us of the cal deck at tt took 250 s of CPU (31 s a simulated microsecond), on 965ac97 and on bc62701 alike; with ten other runs, 288 s. CI's cal runs of 965ac97, eight at once at the start of the sign-off, averaged 57 s a microsecond, so the CPU time of a run depends on what else the machine runs, and the per-run minutes above are not CPU minutes. The 17 whole-circuit runs that the locked rows need (cal at three corners and five samples, lock at three corners, decode at three corners, two duty cycles and 660 kb/s) simulate 612 us, about 320 CPU minutes at 31 s a microsecond before the harness change, which alone is over the budget.

What this round changed, against CI's run of 965ac97:

| Attempt | Effect | Verdict |
|---|---|---|
| harness without the ten kit buffers on the logic's outputs | 11% less CPU on the lock bench at tt, phase within 0.07 ns of the run with them | kept |
| data-path fault caught by data_path_delay_rise on the data path bench alone | the fault stage from 10.2 to 4.6 minutes, about 25 CPU minutes less (three model runs) | kept |
| largest step 0.3 ns | 22% fewer time points but 2% less CPU on the lock bench at tt, and 0.60 ns off the tight run | rejected |
| device bypass | 23% less CPU on the lock bench at tt, close frequency 0.155% off the tight run | rejected |
| `itl4=30` | no count changed (the rejected points are truncation rejections) | not used |
| carrier from a smooth B-source, no breakpoints | 2% fewer time points, the same CPU | not used |
| settings that pass the tight run at ff_hot (0.1 ns step) | about 1.4 times the CPU of each whole-circuit run | needed, waiting (sim_settings) |

Earlier rounds kept KLU (0.83 of the time), the lock window of 32 us and cal window of 21 us, the PFD redrawn to 51 transistors, the VCO to 78 and the model's VCO table cut to the codes at vmid (about 6 CPU minutes a model run), and rejected device bypass at that time, a 30 us preamble and the trapezoidal rule.

The total stays far over the budget of 200 CPU minutes, which a machine of 2 cores needs to finish CI's sign-off within 120 minutes, and over the specification's aim of 30 minutes of wall time on 8 cores; it stands as cpu_budget in `signoff/pending`. Device evaluation takes two thirds of each time point, and the drawn VCO alone brings 126 transistors to every step (its 72 trim-array fingers are extracted one device each), the retime block 86 and the PFD 51, all evaluated at every step after the close although most of them switch only during the search. Levers not yet measured: a retime block of dynamic flip-flops (about 40 transistors fewer), one decode run that also gives the lock rows, which the locked bench names do not allow, and the 0.1 ns step that the settings need, which moves the budget further away.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/block_results.md`: the block benches at the three corners.
- `doc/datasheet.md`: the user guide, with the results over corners and the plots.
- `doc/crossings.md`: the benches at the crossings of the corners.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
