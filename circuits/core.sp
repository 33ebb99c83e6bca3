* Demodulator core

.subckt core carrier_in rst_n trim4 trim3 trim2 trim1 trim0 hold_in prech vco_en_in clk_en
+ clk_ref clk_vco data_out carrier_out vdd vss

* Carrier in and doubler
xinput carrier_in cin vdd vss input_buffer
xdoubler cin ref2x vdd vss doubler

* Loop
xpfd ref2x vco_out tap hold up upb dn dnb vdd vss pfd
xpump up upb dn dnb vctrl vbuf ib_cp vdd vss charge_pump
xbuffer vctrl vbuf vbuf ib_buf vdd vss cp_buffer
xfilter vctrl c1top vdd vss loop_filter
xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd vss vco
xdivider vco_out carrier_out vdd vss divider

* References
xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd vss bias
xmidrail prech hold vmid vctrl c1top vdd vss midrail

* Data
xdata cin carrier_out data_out vdd vss data_path

* Loop close and logic clocks
xretime ref2x rst_n hold_in vco_en_in clk_en cin vco_out hold vco_en clk_ref clk_vco vdd vss retime

* Estimated wire loads, about 0.1 fF/um of route
Cw_cin cin vss 8f
Cw_ref2x ref2x vss 5f
Cw_vco_out vco_out vss 8f
Cw_tap tap vss 3f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_vbuf vbuf vss 3f
Cw_vmid vmid vss 10f
Cw_hold hold vss 10f
Cw_prech prech vss 10f
Cw_vco_en vco_en vss 4f
Cw_ib_vco ib_vco vss 5f
Cw_ib_cp ib_cp vss 5f
Cw_ib_buf ib_buf vss 5f
Cw_carrier_out carrier_out vss 5f
Cw_clk_ref clk_ref vss 5f
Cw_clk_vco clk_vco vss 5f

.ends core
