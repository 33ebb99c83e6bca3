PFD for the model, delay, reset pulse and time-out

.param T=36.87n
.param tref=20n
.param thold=70n
.param tedge=100p
.param tmiss={tref+5*T}

* Supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Hold release between edges
Vhold hold_src 0 pulse({vdd} 0 {thold} {tedge} {tedge} 1 2)
Xbhold hold_src 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2

* VCO leading by 1 ns, tap 0.8 of a period after each VCO edge
Vrefa refa_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vvcoa vcoa_src 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {T/2} {T})
Vtapa tapa_src 0 pulse(0 {vdd} {tref-1n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefa refa_src 0 0 vdrv vdrv refa sky130_fd_sc_hd__buf_2
Xbvcoa vcoa_src 0 0 vdrv vdrv vcoa sky130_fd_sc_hd__buf_2
Xbtapa tapa_src 0 0 vdrv vdrv tapa sky130_fd_sc_hd__buf_2
Xa refa vcoa tapa hold upa upba dna dnba vdd 0 pfd

* The same with one reference pulse cancelled
Vrefc refc_src refc_cut pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vcut refc_cut 0 pulse(0 {-vdd} {tmiss-T/4} {tedge} {tedge} {T} 1)
Vvcoc vcoc_src 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {T/2} {T})
Vtapc tapc_src 0 pulse(0 {vdd} {tref-1n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefc refc_src 0 0 vdrv vdrv refc sky130_fd_sc_hd__buf_2
Xbvcoc vcoc_src 0 0 vdrv vdrv vcoc sky130_fd_sc_hd__buf_2
Xbtapc tapc_src 0 0 vdrv vdrv tapc sky130_fd_sc_hd__buf_2
Xc refc vcoc tapc hold upc upbc dnc dnbc vdd 0 pfd

* Pump switch gates and wire on every output
Cupa upa 0 5f
Cupba upba 0 5f
Cdna dna 0 5f
Cdnba dnba 0 5f
Cupc upc 0 5f
Cupbc upbc 0 5f
Cdnc dnc 0 5f
Cdnbc dnbc 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(hold) v(refa) v(vcoa) v(upa) v(dna) v(refc) v(vcoc) v(tapc) v(upc) v(dnc)
echo "model_pfd: VCO leading by 1 ns, then one reference edge missing"
tran 50p 400n
wrdata model_pfd.txt v(hold) v(refa) v(vcoa) v(upa) v(dna) v(refc) v(vcoc) v(tapc) v(upc) v(dnc)
quit
.endc

.end
