* Frequency doubler

.subckt doubler cin ref2x vdd vss

* Invert the input to drive the delay line
Xndrv cin_b cin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdrv cin_b cin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay line of about 78 kOhm and 0.2 pF, which switches the
* Schmitt trigger about 18 ns after a cin edge at tt
Xrdel cin_b rc vss sky130_fd_pr__res_high_po_0p35 l=70
Xcdel rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Schmitt trigger on the RC node, inverting back to the input polarity
* Long input devices limit the crowbar current on the slow ramp, and the
* wider p stack centres the thresholds near 0.32 and 0.64 of the supply.
Xns1 nmid rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns2 sch rc nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps1 pmid rc vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xps2 sch rc pmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Hysteresis feedback
Xnfb vdd sch nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpfb vss sch pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer the slow Schmitt output into sharp true and complement copies
Xnsb dly_b sch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpsb dly_b sch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xndb dly dly_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdb dly dly_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* AOI22 XOR, ref2x = not(cin.dly + cin_b.dly_b), sized for 20 fF
* dly must keep the polarity of cin, so that ref2x rises on the cin edge and
* only its falling edge follows the RC delay. An inverted dly puts the
* recovered carrier in quadrature.
Xna1 ref2x cin na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna2 na dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb1 ref2x cin_b nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb2 nb dly_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa1 pa cin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpa2 pa dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb1 ref2x cin_b pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb2 ref2x dly_b pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Estimated wire loads
Cwrc rc vss 2f
Cwref ref2x vss 5f

.ends doubler
