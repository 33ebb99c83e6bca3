* Mid-rail reference, precharge and hold

.subckt midrail prech hold vmid vctrl c1top vdd vss

* Always-on divider, 2 x 0.9 MOhm for 1 uA, in 103 um segments
XRU1 vdd u1 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU2 u1 u2 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU3 u2 u3 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU4 u3 u4 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU5 u4 u5 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU6 u5 u6 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU7 u6 u7 vss sky130_fd_pr__res_high_po_0p35 l=103
XRU8 u7 vmid vss sky130_fd_pr__res_high_po_0p35 l=103
XRL1 vmid l1 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL2 l1 l2 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL3 l2 l3 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL4 l3 l4 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL5 l4 l5 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL6 l5 l6 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL7 l6 l7 vss sky130_fd_pr__res_high_po_0p35 l=103
XRL8 l7 vss vss sky130_fd_pr__res_high_po_0p35 l=103

* Decoupling, 2 pF against the 450 kOhm source keeps pair kickback off vmid
* Split between the rails like the loop filter, so that vmid and vctrl move alike on a supply step
XCM1a vmid vdd sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XCM1b vmid vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* Enable inverter, drives the wide top switch
XMI1 prech_b prech vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 prech_b prech vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Precharge divider, 2 x 18 kOhm for 50 uA in reset and the settle step only
* About 9 kOhm against 63 pF brings the node from 0 V to within 0.2 mV of its level in the
* 6.4 us of minimum reset and settle step. What is left then drifts toward the always-on
* divider's level through the search, with a time constant of 28 us.
* The switches' on-resistances unbalance the divider by 25 uV an ohm, so the top switch is
* a wide LVT device, whose 33 to 42 Ohm varies little over the corners, and the bottom one
* matches it at tt. The node starts the search within 0.3 mV of vdd/2 at every corner.
XMP1 ptop prech_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
XRP1 ptop pmid vss sky130_fd_pr__res_high_po w=1 l=55
XRP2 pmid pbot vss sky130_fd_pr__res_high_po w=1 l=55
XMN1 pbot prech vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Precharge switch onto C1, about 1 kOhm at mid-rail and 1.71 V
* Off, the divider floats toward vdd behind its top switch, and this switch holds about
* 0.9 V with its gate 0.9 V below both ends, so its leakage stays in the picoamperes.
XMS1 c1top prech pmid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Hold switches, join vctrl and vmid to C1 through the search
* Both ends sit near mid-rail, so an LVT NMOS conducts alone and, off, sees its gate at
* least 0.6 V below both ends.
XMH1 vctrl hold c1top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 vmid hold c1top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends midrail
