* Mid-rail reference and precharge

.subckt midrail prech vmid vctrl c1top vdd vss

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

* Enable inverter
XMI1 prech_b prech vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 prech_b prech vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Precharge divider, 2 x 39 kOhm for 23 uA and 18 kOhm with 61 pF of filter
XMP1 ptop prech_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP1 ptop pmid vss sky130_fd_pr__res_high_po w=1 l=108
XRP2 pmid pbot vss sky130_fd_pr__res_high_po w=1 l=108
XMN1 pbot prech vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Switches onto vctrl, C1 and vmid, about 1 kOhm at mid-rail
* vmid is driven too, so that the search runs with vctrl exactly at the pair's balance
XMT5 vmid prech pmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 vmid prech_b pmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 vctrl prech pmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 vctrl prech_b pmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 c1top prech pmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 c1top prech_b pmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends midrail
