* Whole-circuit harness

* Supplies, the IP ramps up from 0 V and the bench cells have their own rail
* supply_step moves the IP's supply in 10 ns at supply_step_time, inside the source's own PWL
* because a second source in series slows the run two to three times. The default time lies
* past every stop time, so that the other decks get no extra breakpoint.
.param carrier_period = {1/13.56e6}
.param supply_step = 0 supply_step_time = 1
Vdd vdd_source 0 pwl(0 0 100n {vdd} {supply_step_time} {vdd} {supply_step_time+10n} {vdd+supply_step})
Rdd vdd_source vdd 0.5
Vbench vbench 0 {vdd}

* Carrier, a pulse and the data made into BPSK by a kit XOR and buffer. Its high time,
* between the 50% points of the 1 ns edges, is carrier_duty of the period (each deck sets it).
Vcarrier carrier_pulse 0 pulse(0 {vdd} 0 1n 1n {carrier_duty*carrier_period-1n} {carrier_period})
Xmodulator carrier_pulse data 0 0 vbench vbench carrier_xor sky130_fd_sc_hd__xor2_1
Xcarrier_driver carrier_xor 0 0 vbench vbench carrier_in sky130_fd_sc_hd__buf_4

* Reset, held for the minimum width only
Vreset reset_source 0 pwl(0 0 {reset_width} 0 {reset_width+1n} {vdd})
Xreset_driver reset_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Vfreerun freerun 0 {freerun*vdd}

* Search logic in Icarus
aclocks [clk_ref clk_vco rst_n freerun] [logic_clk_ref logic_clk_vco logic_rst_n logic_freerun] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
asearch [logic_clk_ref logic_clk_vco logic_rst_n logic_freerun]
+ [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_hold logic_prech logic_vco_en logic_clk_en
+ logic_cal_done] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_search.vvp"] delay=20p
* The logic's outputs drive the core through the bridge's 200 ps ramps. Ten kit buffers
* here, which stood for the logic's output cells, cost about 11% of the lock bench's CPU
* time at tt (40 transistors evaluated at every step, switching only during the search),
* and leaving them out moved its phase error after the close by at most 0.07 ns.
aoutputs [logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0 logic_hold logic_prech logic_vco_en logic_clk_en
+ logic_cal_done]
+ [trim4 trim3 trim2 trim1 trim0 hold_in prech vco_en_in clk_en cal_done] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* Core
Xcore carrier_in rst_n trim4 trim3 trim2 trim1 trim0 hold_in prech vco_en_in clk_en
+ clk_ref clk_vco data_out carrier_out vdd 0 core

* Search logic's supply current while its clocks run
* 24 uA against the 19.95 uA that the OpenROAD flow's power analysis of the routed logic
* gives at tt over calibration, a margin of 20% for the glitches that its unit-delay
* simulation leaves out and for VCO frequencies away from tt. The logic itself runs in
* Icarus and draws nothing from vdd.
Blogic vdd 0 i = {24u} * min(max(v(clk_en) / {vdd}, 0), 1)

* Loads, the logic's clock trees and the output pins
Cclk_ref clk_ref 0 20f
Cclk_vco clk_vco 0 20f
Cdata_out data_out 0 50f
Ccarrier_out carrier_out 0 50f
Ccal_done cal_done 0 50f

* Nodes of the trim code
.save v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* Simulator settings and the run
* ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is present, so
* set the XSPICE tolerance back to ngspice's default of 7. Integrate with Gear, because
* the trapezoidal rule stepped across the divider's clock edge and lost toggles at ff_hot.
* Hold the step to 0.2 ns, because a 0.5 ns step made the divider chatter. Leave device
* bypass off, because it moved the VCO's phase by 0.6 ns over the first 40 cycles after
* the loop closed. tight = 1 gives the comparison run.
* max_step is the largest step in use; a proposed change is tried with signoff's --at.
.param tight = 0
.param max_step = 0.2n
.csparam tight = {tight}
.csparam max_step = {max_step}
.csparam stop_time = {stop_time}
.control
set num_threads=1
if tight
  set xtrtol=1
  option trtol=1 reltol=1e-4 method=gear
  let step_limit = 50p
else
  set xtrtol=7
  option klu method=gear
  let step_limit = max_step
end
tran $&step_limit $&stop_time uic

* Trim code kept by the search
meas tran cal_end when v(cal_done)=0.9 rise=1
let settled = cal_end + 0.5u
meas tran bit4 find v(trim4) at=$&settled
meas tran bit3 find v(trim3) at=$&settled
meas tran bit2 find v(trim2) at=$&settled
meas tran bit1 find v(trim1) at=$&settled
meas tran bit0 find v(trim0) at=$&settled
let trim_code = 16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
echo "trim_code = $&trim_code"
.endc
