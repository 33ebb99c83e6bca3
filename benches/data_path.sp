Data path bench: locked carriers, a phase flip each way at 330 kb/s

.param period=73.746n
.param edge=0.5n
.param bit=3.0303u
.param lag=1.1n
.param flip1={10n + edge/2 + 7*period + 10n}
* Each phase is held for two bits, so that a path slowed past one bit still gives figures.
.param flip2={flip1 + 2*bit}
.csparam flip1={flip1}
.csparam flip2={flip2}
.csparam stop_time={flip2 + 2*bit}

* Supplies, the data path on its own
Vdd vdd 0 {vdd}
Vdp vdd_dp 0 {vdd}

* Carrier and data, 0.5 ns edges, each flip 10 ns after a carrier edge
Vcar car 0 pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Vdata data 0 pwl(0 0 {flip1-edge/2} 0 {flip1+edge/2} {vdd} {flip2-edge/2} {vdd} {flip2+edge/2} 0)

* Modulate and drive carrier_in through kit cells and the input buffer
Xmod car data 0 0 vdd vdd bpsk sky130_fd_sc_hd__xor2_1
Xdrv bpsk 0 0 vdd vdd carrier_in sky130_fd_sc_hd__buf_2
Xbuf carrier_in cin vdd 0 input_buffer

* Recovered carrier, locked in phase and lagging by about the PLL's offset
Vrec rec 0 pulse(0 {vdd} {10n+lag} {edge} {edge} {period/2-edge} {period})
Xrec rec 0 0 vdd vdd carrier_out sky130_fd_sc_hd__buf_2

* Data path
Xdp cin carrier_out data_out vdd_dp 0 data_path

* Loads: doubler, retime and wire on cin, output pins on carrier_out and data_out
Ccin cin 0 30f
Cco carrier_out 0 50f
Cdo data_out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(data) v(carrier_in) v(cin) v(carrier_out) v(xdp.phase) v(xdp.lp) v(data_out)
echo "data_path: flip to 180 degrees, then back to 0"
tran 0.1n $&stop_time 0 0.2n
wrdata data_path.txt v(data) v(carrier_in) v(cin) v(carrier_out) v(xdp.phase) v(xdp.lp) v(data_out)
quit
.endc

.end
