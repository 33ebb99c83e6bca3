VCO frequency against a supply step, loop open

* The supply steps up by step and back down, each in step_edge, through the 0.5 Ohm of the
* whole-circuit harness. The operating point starts vctrl and C1 at vdd/2 with the precharge
* off, as in lock, so that nothing but the supply moves the pair.
.param step = 20m step_edge = 10n
.param vco_start = 100n step_up = 1u step_down = 2.4u
.param stop_time = {step_down + 1.25u}
.param code = 16
.param edge = 200p
.param max_step = 0.1n
.csparam stop_time = {stop_time}
.csparam step_up = {step_up}
.csparam step_down = {step_down}
.csparam max_step = {max_step}
.ic v(vctrl)={vdd/2} v(c1top)={vdd/2}

* Supplies
Vdd vdd_source 0 pwl(0 {vdd} {step_up} {vdd} {step_up+step_edge} {vdd+step}
+ {step_down} {vdd+step} {step_down+step_edge} {vdd})
Rdd vdd_source vdd 0.5
Vbench vbench 0 {vdd}

* Precharge off and enable through kit buffers on the IP supply
Xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
Ven_src en_src 0 pwl(0 0 {vco_start} 0 {vco_start+edge} {vdd})
Xen en_src 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_1

* Trim code, fixed, through kit buffers
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Xtrim4 t4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim3 t3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* References and the loop's analog blocks, as in the core
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xmidrail hold hold vmid vctrl c1top vdd 0 midrail
Xfilter vctrl c1top vdd 0 loop_filter
Xpump up upb dn dnb vctrl vbuf ib_cp vdd 0 charge_pump
Xbuffer vctrl vbuf vbuf ib_buf vdd 0 cp_buffer
Xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd 0 vco

* PFD held in reset, so the pump stays idle and the loop open
Xpfd_hold vbench 0 0 vdd vdd pfd_hold sky130_fd_sc_hd__buf_1
Xpfd 0 vco_out tap pfd_hold up upb dn dnb vdd 0 pfd

* VCO loads of the core with their other inputs static
Xdivider vco_out carrier_out vdd 0 divider
Xretime 0 vdd 0 0 vdd 0 vco_out hold_out vco_en_out clk_ref clk_vco vdd 0 retime

* Estimated wire loads of the core
Cw_vco_out vco_out 0 8f
Cw_tap tap 0 3f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_vbuf vbuf 0 3f
Cw_vmid vmid 0 10f
Cw_hold hold 0 10f
Cw_vco_en vco_en 0 4f
Cw_ib_vco ib_vco 0 5f
Cw_ib_cp ib_cp 0 5f
Cw_ib_buf ib_buf 0 5f
Cw_carrier_out carrier_out 0 5f
Cw_clk_vco clk_vco 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Run with Gear and 0.1 ns steps, which gave the shifts of 50 ps steps within 0.03 MHz/V at tt
option method=gear
save v(vco_out) v(vdd) v(vctrl) v(vmid)
echo "supply_step: VCO at a fixed code, vdd stepped up at $&step_up s and down at $&step_down s"
tran $&max_step $&stop_time
wrdata supply_step.txt v(vco_out) v(vdd) v(vctrl) v(vmid)
quit
.endc

.end
