VCO table for the model

* The model bench writes schedule.inc beside this deck: the trim word, the enable and the
* control voltage for a sweep of codes at vdd/2 or for one code at three control voltages.
.param edge=200p
.include schedule.inc

* Supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Mid-rail divider with the precharge off, and the bias it feeds
Vhold hold 0 0
Xmidrail hold hold vmid vctrl c1top vdd 0 midrail
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbud ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Control voltage through 1 kOhm
* The loop filter is left off, so that each step settles in a few nanoseconds.
Rctl vctl_src vctrl 1k

* Trim word through cell buffers
Xtb0 trim_src0 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1
Xtb1 trim_src1 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
Xtb2 trim_src2 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
Xtb3 trim_src3 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
Xtb4 trim_src4 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1

* Enable through a cell buffer, the strength of the retime output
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
option klu method=gear
save v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(carrier_out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "model_vco: the codes and control voltages of schedule.inc"
tran 0.2n $&sweep_end
wrdata model_vco.txt v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(carrier_out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc

.end
