Mid-rail hold through the search, from power-up to the close

* Timing of the search, the minimum reset and 32 carrier cycles of settling, then the
* close 214 carrier cycles after reset release
.param carrier_period = {1/13.56e6}
.param reset_width = 4u
.param settle_end = {reset_width + 32*carrier_period}
.param close = {reset_width + 214*carrier_period}
.param edge = 200p
.csparam settle_end = {settle_end}
.csparam close = {close}
.csparam stop_time = {close + 20n}
.csparam supply = {vdd}

* Supplies, the IP ramps up from 0 V and the bench cells have their own rail
Vdd vdd_source 0 pwl(0 0 100n {vdd})
Rdd vdd_source vdd 0.5
Vbench vbench 0 {vdd}

* Precharge and hold through kit buffers, the strength of the logic's and the retime's outputs
Vprech prech_source 0 pwl(0 {vdd} {settle_end} {vdd} {settle_end+edge} 0)
Xprech prech_source 0 0 vdd vdd prech sky130_fd_sc_hd__buf_1
Vhold hold_source 0 {vdd}
Xhold hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* Ring and reference standing still, so that the run takes seconds
* ring = 1 runs both at 27.12 MHz, as in the search. At tt that moved the drift by less
* than 0.01 mV and took six minutes of CPU.
.param ring = 0
.csparam max_step = {ring > 0 ? 0.2n : 10n}
Vref ref_source 0 pulse(0 {ring*vdd} 10n {edge} {edge} {carrier_period/4-edge} {carrier_period/2})
Xref ref_source 0 0 vbench vbench ref2x sky130_fd_sc_hd__buf_2

* Trim 10000 and the enable through kit buffers, as from the logic
Vone one 0 {vdd}
Vring ring_on 0 {ring*vdd}
Xtrim4 one 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
Xvco_en ring_on 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_1

* Mid-rail and the blocks on the held node, as in the core
Xmidrail prech hold vmid vctrl c1top vdd 0 midrail
Xfilter vctrl c1top vdd 0 loop_filter
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xpump up upb dn dnb vctrl vbuf ib_cp vdd 0 charge_pump
Xbuffer vctrl vbuf vbuf ib_buf vdd 0 cp_buffer
Xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd 0 vco
Xpfd ref2x vco_out tap hold up upb dn dnb vdd 0 pfd
Xdivider vco_out carrier_out vdd 0 divider

* Estimated wire loads of the core
Cw_ref2x ref2x 0 5f
Cw_vco_out vco_out 0 8f
Cw_tap tap 0 3f
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_vbuf vbuf 0 3f
Cw_vmid vmid 0 10f
Cw_hold hold 0 10f
Cw_prech prech 0 10f
Cw_vco_en vco_en 0 4f
Cw_ib_vco ib_vco 0 5f
Cw_ib_cp ib_cp 0 5f
Cw_ib_buf ib_buf 0 5f
Cw_carrier_out carrier_out 0 5f
Ccarrier_out carrier_out 0 50f

.control
set num_threads=1
option klu method=gear
save v(vmid) v(vctrl) v(c1top) v(prech) v(xmidrail.pmid)
tran $&max_step $&stop_time uic

* Held node over 200 ns after the settle step and before the close
* The averages take out the ring's kickback when it runs.
let window = 200n
let start_from = settle_end + 20n
let start_to = start_from + window
let end_from = close - window
meas tran node_start avg v(vmid) from=$&start_from to=$&start_to
meas tran node_close avg v(vmid) from=$&end_from to=$&close
meas tran vctrl_close avg v(vctrl) from=$&end_from to=$&close
meas tran pmid_close find v(xmidrail.pmid) at=$&close
let drift_mv = (node_close - node_start) * 1e3
let node_error_mv = (node_close - supply/2) * 1e3
let vctrl_vmid_mv = (vctrl_close - node_close) * 1e3
echo "node_v = $&node_close"
echo "pmid_v = $&pmid_close"
echo "node_error_mv = $&node_error_mv"
echo "vctrl_vmid_mv = $&vctrl_vmid_mv"
echo "drift_mv = $&drift_mv"
quit
.endc
.end
