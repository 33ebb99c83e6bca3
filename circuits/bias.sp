* Bias reference

.subckt bias vref vfb ib_vco ib_cp ib_buf vdd vss

* Own vdd/2 reference, 2 x 0.9 MOhm for 1 uA, in 103 um segments
* It is always on and reaches no other block, so that the hold switches of the search,
* which join vmid to the control node, can never move the bias current.
XRU1 vdd u1 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU2 u1 u2 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU3 u2 u3 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU4 u3 u4 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU5 u4 u5 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU6 u5 u6 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU7 u6 u7 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU8 u7 half vss sky130_fd_pr__res_high_po_0p35 l=103
XRL1 half l1 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL2 l1 l2 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL3 l2 l3 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL4 l3 l4 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL5 l4 l5 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL6 l5 l6 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL7 l6 l7 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL8 l7 vss vss sky130_fd_pr__res_high_po_0p35 l=103

* Decoupling split between the rails, so that half follows a supply step at once
XCHU vdd half sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHL half vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Reference resistor, vdd/2 across about 360 kOhm for 2.5 uA
* Forcing vdd/2 rather than a Vgs makes the current rise with vdd, as the ring's need does.
XR1 vdd r1 vss sky130_fd_pr__res_high_po_0p35 l=92
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=92
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=92
XR4 r3 vref vss sky130_fd_pr__res_high_po_0p35 l=92

* Follower, LVT with its well on the source to keep its gate off the rail
* Four units of 8/1 hold the OTA output above 0.2 V at ss, -10 C and 1.71 V.
XMP1A nd g vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1B nd g vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1C nd g vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1D nd g vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA holding vref at half, PMOS input so that g can sit low
* The feedback input vfb is a port of its own, tied to vref in the core, so that a bench can open the loop.
XMP2 a half tp tp sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 g vfb tp tp sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 g a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA tail, a resistor so that the loop cannot rest at zero current
XRT1 vdd rt1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRT3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRT4 rt3 tp vss sky130_fd_pr__res_high_po_0p35 l=250

* Compensation, dominant pole at the OTA output
XCC g vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Sink diode, two units of 2/4
* LVT units keep the diode near 0.6 V at ss and -10 C, which leaves the follower about
* 0.25 V where a standard device left it 80 mV.
XMN1A nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pump sink, 2.5 uA
XMCPA ib_cp nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPB ib_cp nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer sink, 2.5 uA
XMBUA ib_buf nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBUB ib_buf nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCO reference sink, 1.25 uA
XMVC ib_vco nd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
