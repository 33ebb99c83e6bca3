* PFD bench: VCO leading by 1 ns and 10 ns, one missing and one extra reference edge

.param T=36.87n
.param tref=20n
.param thold=70n
.param tedge=100p
.param tmiss={tref+5*T}
.param textra={tref+4*T}
.param lead={1.74n}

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

* part a, VCO leading by 1 ns
Vrefa refa_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vvcoa vcoa_src 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {T/2} {T})
Vtapa tapa_src 0 pulse(0 {vdd} {tref-1n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefa refa_src 0 0 vdrv vdrv refa sky130_fd_sc_hd__buf_2
Xbvcoa vcoa_src 0 0 vdrv vdrv vcoa sky130_fd_sc_hd__buf_2
Xbtapa tapa_src 0 0 vdrv vdrv tapa sky130_fd_sc_hd__buf_2
Xa refa vcoa tapa hold upa upba dna dnba vdda 0 pfd
Cupa upa 0 5f
Cupba upba 0 5f
Cdna dna 0 5f
Cdnba dnba 0 5f

* part b, VCO leading by 10 ns
Vrefb refb_src 0 pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vvcob vcob_src 0 pulse(0 {vdd} {tref-10n} {tedge} {tedge} {T/2} {T})
Vtapb tapb_src 0 pulse(0 {vdd} {tref-10n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefb refb_src 0 0 vdrv vdrv refb sky130_fd_sc_hd__buf_2
Xbvcob vcob_src 0 0 vdrv vdrv vcob sky130_fd_sc_hd__buf_2
Xbtapb tapb_src 0 0 vdrv vdrv tapb sky130_fd_sc_hd__buf_2
Xb refb vcob tapb hold upb_ upbb dnb_ dnbb vddb 0 pfd
Cupb upb_ 0 5f
Cupbb upbb 0 5f
Cdnb dnb_ 0 5f
Cdnbb dnbb 0 5f

* part c, VCO leading by 1 ns with one reference pulse cancelled
Vrefc refc_src refc_cut pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vcut refc_cut 0 pulse(0 {-vdd} {tmiss-T/4} {tedge} {tedge} {T} 1)
Vvcoc vcoc_src 0 pulse(0 {vdd} {tref-1n} {tedge} {tedge} {T/2} {T})
Vtapc tapc_src 0 pulse(0 {vdd} {tref-1n-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefc refc_src 0 0 vdrv vdrv refc sky130_fd_sc_hd__buf_2
Xbvcoc vcoc_src 0 0 vdrv vdrv vcoc sky130_fd_sc_hd__buf_2
Xbtapc tapc_src 0 0 vdrv vdrv tapc sky130_fd_sc_hd__buf_2
Xc refc vcoc tapc hold upc dnc_b_unused dnc dnbc vddc 0 pfd
Cupc upc 0 5f
Cupbc dnc_b_unused 0 5f
Cdnc dnc 0 5f
Cdnbc dnbc 0 5f

* part d, VCO leading by 1.74 ns with one extra reference pulse 12 ns before a normal edge
Vrefd refd_src refd_add pulse(0 {vdd} {tref} {tedge} {tedge} {T/2} {T})
Vadd refd_add 0 pulse(0 {vdd} {textra-12n} {tedge} {tedge} 6n 1)
Vvcod vcod_src 0 pulse(0 {vdd} {tref-lead} {tedge} {tedge} {T/2} {T})
Vtapd tapd_src 0 pulse(0 {vdd} {tref-lead-0.2*T} {tedge} {tedge} {T/2} {T})
Xbrefd refd_src 0 0 vdrv vdrv refd sky130_fd_sc_hd__buf_2
Xbvcod vcod_src 0 0 vdrv vdrv vcod sky130_fd_sc_hd__buf_2
Xbtapd tapd_src 0 0 vdrv vdrv tapd sky130_fd_sc_hd__buf_2
Xd refd vcod tapd hold upd upbd dnd dnbd vddd 0 pfd
Cupd upd 0 5f
Cupbd upbd 0 5f
Cdnd dnd 0 5f
Cdnbd dnbd 0 5f

.control
set num_threads=1
save v(vdd) v(hold) v(vcoa) v(upa) v(dna) v(vcob) v(upb_) v(dnb_) v(vcoc) v(upc) v(dnc) v(xc.rst) v(refd) v(vcod) v(upd) v(xd.rst) i(vdda)
tran 50p 400n
set wr_singlescale
set wr_vecnames
wrdata pfd.txt v(vdd) v(hold) v(vcoa) v(upa) v(dna) v(vcob) v(upb_) v(dnb_) v(vcoc) v(upc) v(dnc) v(xc.rst) v(refd) v(vcod) v(upd) v(xd.rst) i(vdda)
quit
.endc

.end
