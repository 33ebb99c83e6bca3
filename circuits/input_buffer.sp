* Carrier input buffer

.subckt input_buffer carrier_in cin vdd vss

* Square up the shaped input with a small first stage
Xn1 mid carrier_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1 mid carrier_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive about 50 fF of gates and wire
Xn2 cin mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp2 cin mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Estimated wire load
Cwire cin vss 5f

.ends input_buffer
