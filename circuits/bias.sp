* Bias reference

.subckt bias vmid vref vfb ib_vco ib_cp ib_buf vdd vss

* Reference resistor, vdd/2 across about 360 kOhm for 2.5 uA
* Forcing vdd/2 rather than a Vgs makes the current rise with vdd, as the ring's need does.
XR1 vdd r1 vss sky130_fd_pr__res_high_po_0p35 l=92
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=92
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=92
XR4 r3 vref vss sky130_fd_pr__res_high_po_0p35 l=92

* Follower, LVT with its well on the source to keep its gate off the rail
XMP1 nd g vref vref sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA holding vref at vmid, PMOS input so that g can sit low
* The feedback input vfb is a port of its own, tied to vref in the core, so that a bench can open the loop.
XMP2 a vmid tp tp sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* Sink diode, two units of 1/4
XMN1A nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1B nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pump sink, 2.5 uA
XMCPA ib_cp nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCPB ib_cp nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer sink, 2.5 uA
XMBUA ib_buf nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUB ib_buf nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCO reference sink, 1.25 uA
XMVC ib_vco nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
