* Loop filter

.subckt loop_filter vctrl c1top vdd vss

* R1 in two equal segments, 39.7 kOhm at tt in the kit (44.0 k at ss_cold, 35.4 k at ff_hot)
* The crossover then sits about 3.5 times above the zero, for 57 to 58 degrees of phase margin
* at tt, ss_cold and ff_hot from the model bench's block figures.
XR1a vctrl r1mid vss sky130_fd_pr__res_high_po w=1 l=60
XR1b r1mid c1top vss sky130_fd_pr__res_high_po w=1 l=60

* C1 56 pF in 16 unit plates, natural frequency near 150 kHz at 2.5 uA and 20 MHz/V
* Half the plates go to vdd and half to vss, so that c1top follows vdd/2 as vmid does and a
* supply step leaves the pair balanced.
XC1a c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1b c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1c c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1d c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1e c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1f c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1g c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1h c1top vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1i c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1j c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1k c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1l c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1m c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1n c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1o c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1p c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* C2 5 pF ripple capacitor, C1/C2 near 11 keeps a one-off 0.85 T pulse under 15 mV
* One plate to each rail, as C1
XC2a vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2b vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends loop_filter
