* Charge-pump unity-gain buffer

.subckt cp_buffer vctrl vbuf vfb ib_buf vdd vss
* bias diode, two 1.25 uA units for 2.5 uA
Xpd1 ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpd2 ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail bias branch, one unit
Xpnb nbias ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnd1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, three units so the output can source the whole 2.5 uA sink current while up is on
* The tail units are wide to stay saturated with the inputs at 0.6 V.
Xnt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnt3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, low-threshold devices for the 0.6 V end of the control range
* The feedback input is a port of its own, tied to vbuf in the core, so that a bench can open the loop.
Xnin fold vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnip vbuf vfb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, low-threshold devices leave the pair headroom with the inputs at 1.2 V
Xpl1 fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpl2 vbuf fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output capacitor, about 1 pF, sets the unity-gain frequency near 6 MHz
Xcc vbuf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends cp_buffer
