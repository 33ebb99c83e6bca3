BPSK demodulator lock from power-up

.param reset_width = 4u
.param carrier_duty = 0.5
.param freerun = 0
.param stop_time = 32u
Vdata data 0 0
.include $ROOT/circuits/core.sp
.include $ROOT/benches/harness.inc
.save v(xcore.ref2x) v(xcore.vco_out) v(xcore.hold) v(xcore.vmid) v(xcore.vctrl)

.control
* Edges at the PFD inputs and the held nodes, at the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(cal_done) v(xcore.ref2x) v(xcore.vco_out) v(xcore.hold) v(xcore.vmid) v(xcore.vctrl)
quit
.endc
.end
