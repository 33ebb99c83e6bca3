Pump currents, loop filter and mid-rail for the model

.param fprobe=150k
.csparam fprobe={fprobe}
.csparam supply={vdd}

* Supplies
Vdd vdd 0 {vdd}

* Mid-rail divider with the precharge off, as after the close
Vopen open 0 0
Xmidrail open open vmid vctrl_mid c1top_mid vdd 0 midrail

* A second divider with the hold switches on, as through the search
Vheld held 0 {vdd}
Xmidheld open held vmid_held vctrl_held c1top_held vdd 0 midrail

* Bias and its loads, the VCO's reference diode in place of the VCO
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xvcod ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 nf=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pump and buffer into a held control voltage
Vctl vctrl 0 {vdd/2}
Xbuffer vctrl vbuf vbuf ib_buf vdd 0 cp_buffer
Xpump up upb dn dnb vctrl vbuf ib_cp vdd 0 charge_pump
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* Filter driven at vctrl with C1 shorted, then at c1top with vctrl shorted
Vfa fa 0 dc {vdd/2} ac 1
Vfa_top fa_top 0 dc {vdd/2}
Xfilter_a fa fa_top vdd 0 loop_filter
Vfb_ctl fb_ctl 0 dc {vdd/2}
Vfb fb_top 0 dc {vdd/2} ac 1
Xfilter_b fb_ctl fb_top vdd 0 loop_filter

.control
set num_threads=1
echo "model_loop: mid-rail, pump currents at vmid, filter at 150 kHz"

* Mid-rail with and without the precharge
op
let vmid_open = v(vmid)
let vctrl_held = v(vctrl_held)
let vmid_held = v(vmid_held)
echo "vmid_open_v = $&vmid_open"
echo "vctrl_held_v = $&vctrl_held"
echo "vmid_held_v = $&vmid_held"

* Pump idle, then up, then down, with vctrl at vmid
alter vctl dc = $&vmid_open
op
let current = i(vctl)
echo "pump_idle_current_a = $&current"
alter vup dc = $&supply
alter vupb dc = 0
op
let current = i(vctl)
echo "pump_up_current_a = $&current"
alter vup dc = 0
alter vupb dc = $&supply
alter vdn dc = $&supply
alter vdnb dc = 0
op
let current = i(vctl)
echo "pump_dn_current_a = $&current"

* Filter admittances at one frequency near the loop bandwidth
ac lin 1 $&fprobe $&fprobe
let omega = 2 * pi * frequency
let r1_a = 1 / real(i(vfa_top))
let cap_two = imag(-i(vfa)) / omega
let cap_one = imag(-i(vfb)) / omega
let r1_b = 1 / real(i(vfb_ctl))
echo "filter_r1_a_ohm = $&r1_a"
echo "filter_r1_b_ohm = $&r1_b"
echo "filter_c1_f = $&cap_one"
echo "filter_c2_f = $&cap_two"
quit
.endc

.end
