* PFD bench: VCO leading by 1 ns and 10 ns, missing and extra reference edges, slow edges

.param T=36.87n
.param tref=20n
.param thold=70n
.param tedge=100p
.param tmiss={tref+5*T}
.param textra={tref+4*T}
.param lead={1.74n}
.param tslow={1.05*T}
.param tfast={0.95*T}

* supplies
Vdd vdd 0 {vdd}
Vdda vdda vdd 0
Vddb vddb vdd 0
Vddc vddc vdd 0
Vddd vddd vdd 0
Vdrv vdrv 0 {vdd}

* hold release between edges
Vhold hold_src 0 pulse({vdd} 0 {thold} {tedge} {tedge} 1 2)
Xbhold hold_src 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2

* Each part's outputs drive a charge pump with its own bias, buffer and loop filter
* The filter's far node is held at mid-rail, so that vctrl sees R1 and C2. The bias block's
* VCO sink goes to vdd, and the caps are the core's estimated wire loads.
.subckt pump_load up upb dn dnb vdd vss
Xbias bias_ref bias_ref vdd ib_cp ib_buf vdd vss bias
Xbuffer vctrl vbuf vbuf ib_buf vdd vss cp_buffer
Xpump up upb dn dnb vctrl vbuf ib_cp vdd vss charge_pump
Xfilter vctrl c1top vdd vss loop_filter
Vfar c1top vss {vdd/2}
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
.ends pump_load

* part a, VCO leading by 1 ns
Vrefa refa_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vvcoa vcoa_src 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {T/2} {T})
Vtapa tapa_src 0 pulse(0 {vdd} {tref-1n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefa refa_src 0 0 vdrv vdrv refa sky130_fd_sc_hd__buf_2
Xbvcoa vcoa_src 0 0 vdrv vdrv vcoa sky130_fd_sc_hd__buf_2
Xbtapa tapa_src 0 0 vdrv vdrv tapa sky130_fd_sc_hd__buf_2
Xa refa vcoa tapa hold upa upba dna dnba vdda 0 pfd
Xloada upa upba dna dnba vdd 0 pump_load

* part b, VCO leading by 10 ns
Vrefb refb_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vvcob vcob_src 0 pulse(0 {vdd} {tref-10n} {tedge} {tedge} {T/2} {T})
Vtapb tapb_src 0 pulse(0 {vdd} {tref-10n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefb refb_src 0 0 vdrv vdrv refb sky130_fd_sc_hd__buf_2
Xbvcob vcob_src 0 0 vdrv vdrv vcob sky130_fd_sc_hd__buf_2
Xbtapb tapb_src 0 0 vdrv vdrv tapb sky130_fd_sc_hd__buf_2
Xb refb vcob tapb hold upb_ upbb dnb_ dnbb vddb 0 pfd
Xloadb upb_ upbb dnb_ dnbb vdd 0 pump_load

* part c, VCO leading by 1 ns with one reference pulse cancelled
Vrefc refc_src refc_cut pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vcut refc_cut 0 pulse(0 {-vdd} {tmiss-T/4} {tedge} {tedge} {T} 1)
Vvcoc vcoc_src 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {T/2} {T})
Vtapc tapc_src 0 pulse(0 {vdd} {tref-1n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefc refc_src 0 0 vdrv vdrv refc sky130_fd_sc_hd__buf_2
Xbvcoc vcoc_src 0 0 vdrv vdrv vcoc sky130_fd_sc_hd__buf_2
Xbtapc tapc_src 0 0 vdrv vdrv tapc sky130_fd_sc_hd__buf_2
Xc refc vcoc tapc hold upc upbc dnc dnbc vddc 0 pfd
Xloadc upc upbc dnc dnbc vdd 0 pump_load

* part d, VCO leading by 1.74 ns with one extra reference pulse 12 ns before a normal edge
Vrefd refd_src refd_add pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vadd refd_add 0 pulse(0 {vdd} {textra-12n} {tedge} {tedge} 6n 1)
Vvcod vcod_src 0 pulse(0 {vdd} {tref-lead} {tedge} {tedge} {T/2} {T})
Vtapd tapd_src 0 pulse(0 {vdd} {tref-lead-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefd refd_src 0 0 vdrv vdrv refd sky130_fd_sc_hd__buf_2
Xbvcod vcod_src 0 0 vdrv vdrv vcod sky130_fd_sc_hd__buf_2
Xbtapd tapd_src 0 0 vdrv vdrv tapd sky130_fd_sc_hd__buf_2
Xd refd vcod tapd hold upd upbd dnd dnbd vddd 0 pfd
Xloadd upd upbd dnd dnbd vdd 0 pump_load

* Slow clock edges from a weak inverter, about 0.6 ns from 10 to 90%
.subckt slow in out vdd
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cout out 0 20f
.ends slow

* part e, slow edges, ref2x at 36% and vco_out at 55%, the VCO 5% slow and leading by 8 ns at first
Vrefe refe_src 0 pulse({vdd} 0 {tref} {tedge} {tedge} {0.36*T} {T})
Vvcoe vcoe_src 0 pulse({vdd} 0 {tref-8n} {tedge} {tedge} {0.55*tslow} {tslow})
Vtape tape_src 0 pulse({vdd} 0 {tref-8n-0.2*tslow} {tedge} {tedge} {0.5*tslow} {tslow})
Xsrefe refe_src refe vdrv slow
Xsvcoe vcoe_src vcoe vdrv slow
Xstape tape_src tape vdrv slow
Xe refe vcoe tape hold upe upbe dne dnbe vdd 0 pfd
Xloade upe upbe dne dnbe vdd 0 pump_load

* part f, slow edges, ref2x at 60% and vco_out at 45%, the VCO 5% fast and lagging by 8 ns at first
Vreff reff_src 0 pulse({vdd} 0 {tref} {tedge} {tedge} {0.6*T} {T})
Vvcof vcof_src 0 pulse({vdd} 0 {tref+8n} {tedge} {tedge} {0.45*tfast} {tfast})
Vtapf tapf_src 0 pulse({vdd} 0 {tref+8n-0.2*tfast} {tedge} {tedge} {0.5*tfast} {tfast})
Xsreff reff_src reff vdrv slow
Xsvcof vcof_src vcof vdrv slow
Xstapf tapf_src tapf vdrv slow
Xf reff vcof tapf hold upf upbf dnf dnbf vdd 0 pfd
Xloadf upf upbf dnf dnbf vdd 0 pump_load

.control
set num_threads=1
save v(vdd) v(hold) v(vcoa) v(upa) v(dna) v(vcob) v(upb_) v(dnb_) v(vcoc) v(upc) v(dnc) v(xc.rst) v(refd) v(vcod) v(upd) v(xd.rst) i(vdda) v(refe) v(vcoe) v(upe) v(upbe) v(dne) v(dnbe) v(reff) v(vcof) v(upf) v(upbf) v(dnf) v(dnbf)
set wr_singlescale
set wr_vecnames

echo "fine steps"
tran 50p 400n
wrdata pfd.txt v(vdd) v(hold) v(vcoa) v(upa) v(dna) v(vcob) v(upb_) v(dnb_) v(vcoc) v(upc) v(dnc) v(xc.rst) v(refd) v(vcod) v(upd) v(xd.rst) i(vdda)
wrdata pfd_slow.txt v(vdd) v(refe) v(vcoe) v(upe) v(upbe) v(dne) v(dnbe) v(reff) v(vcof) v(upf) v(upbf) v(dnf) v(dnbf)

* Repeat with steps of up to 1 ns at the default integration, and then at the whole
* circuit's settings, Gear with steps of up to 0.2 ns
echo "coarse steps"
tran 1n 400n
wrdata pfd_coarse.txt v(vdd) v(refe) v(vcoe) v(upe) v(upbe) v(dne) v(dnbe) v(reff) v(vcof) v(upf) v(upbf) v(dnf) v(dnbf)
echo "whole-circuit settings"
option method=gear
tran 0.2n 400n
wrdata pfd_in_use.txt v(vdd) v(refe) v(vcoe) v(upe) v(upbe) v(dne) v(dnbe) v(reff) v(vcof) v(upf) v(upbf) v(dnf) v(dnbf)
quit
.endc

.end
