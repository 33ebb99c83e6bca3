* Loop filter

.subckt loop_filter vctrl c1top vss

* R1 19 kOhm, sets the zero with C1 for about 57 degrees of margin
XR1 vctrl c1top vss sky130_fd_pr__res_high_po w=1 l=52

* C1 56 pF in 16 unit plates, natural frequency near 150 kHz at 2.5 uA and 20 MHz/V
XC1a c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1b c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1c c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1d c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1e c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1f c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1g c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1h c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1i c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1j c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1k c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1l c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1m c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1n c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1o c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XC1p c1top vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* C2 5 pF ripple capacitor, C1/C2 near 11 keeps a one-off 0.85 T pulse under 15 mV
XC2a vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2b vctrl vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends loop_filter
