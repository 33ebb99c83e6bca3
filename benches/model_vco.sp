VCO table for the model, every code at three control voltages

* Slot of one code: 300 ns to settle after the code changes, then 200 ns windows
* at vdd/2, vdd/2 + 100 mV and vdd/2 - 100 mV, with 150 ns to settle after each step.
* msb = 0 sweeps codes 0 to 15 and msb = 1 codes 16 to 31, so that two runs share the table.
* The ring is stopped for two carrier cycles early in each slot to time its restart.
.param settle_code=300n settle_tune=150n window=200n
.param slot={settle_code + 3*window + 2*settle_tune}
.param stop_start=20n stop_width=147.5n
.param tune_step=0.1
.param edge=200p
.csparam slot={slot}
.param msb=0
.csparam sweep_end={16*slot}

* Supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Mid-rail divider with the precharge off, and the bias it feeds
Vhold hold 0 0
Xmidrail hold vmid vctrl c1top vdd 0 midrail
Xbias vmid bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbud ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Control voltage, stepped up and then down in every slot, through 1 kOhm
* The loop filter is left off, so that each step settles in a few nanoseconds.
Vctl_mid vctl_a 0 {vdd/2}
Vctl_up vctl_b vctl_a pulse(0 {tune_step} {settle_code+window} {edge} {edge} {settle_tune+window} {slot})
Vctl_dn vctl_src vctl_b pulse(0 {-tune_step} {settle_code+2*window+settle_tune} {edge} {edge} {settle_tune+window} {slot})
Rctl vctl_src vctrl 1k

* Trim word as a binary count, one code a slot
Vt0 trim0 0 pulse(0 {vdd} {1*slot} {edge} {edge} {1*slot-edge} {2*slot})
Vt1 trim1 0 pulse(0 {vdd} {2*slot} {edge} {edge} {2*slot-edge} {4*slot})
Vt2 trim2 0 pulse(0 {vdd} {4*slot} {edge} {edge} {4*slot-edge} {8*slot})
Vt3 trim3 0 pulse(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {16*slot})
Vt4 trim4 0 {msb*vdd}

* Enable through a cell buffer, the strength of the retime output
Ven en_src 0 pulse({vdd} 0 {stop_start} {edge} {edge} {stop_width} {slot})
Xen en_src 0 0 vdrv vdrv vco_en sky130_fd_sc_hd__buf_1

* VCO
Xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd 0 vco

* Loads on vco_out and tap, the blocks of the core with their inputs static
Vpfd_hold pfd_hold 0 {vdd}
Xpfd 0 vco_out tap pfd_hold up upb dn dnb vdd 0 pfd
Xdivider vco_out carrier_out vdd 0 divider
Xretime 0 vdd 0 0 vdd 0 vco_out hold_out vco_en_out clk_ref clk_vco vdd 0 retime
Xdata 0 carrier_out data_out vdd 0 data_path

* Estimated wire loads of the core
Cw_vco_out vco_out 0 8f
Cw_tap tap 0 3f
Cw_vmid vmid 0 10f
Cw_vco_en vco_en 0 4f
Cw_ib_vco ib_vco 0 5f
Cw_carrier_out carrier_out 0 5f
Cw_clk_vco clk_vco 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Integrate with Gear, because the trapezoidal rule at 0.2 ns steps lost divider toggles at ff_hot
option method=gear
save v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(carrier_out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "model_vco: sweeping 16 codes at three control voltages"
tran 0.2n $&sweep_end
wrdata model_vco.txt v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(carrier_out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc

.end
