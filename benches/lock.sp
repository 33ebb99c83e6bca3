BPSK demodulator lock from power-up

.param reset_width = 4u
.param carrier_duty = 0.5
.param freerun = 0
Vdata data 0 0
.include $ROOT/circuits/core.sp
.include $ROOT/benches/harness.inc

.control
set num_threads=1
* ngspice drops trtol to 1 once an XSPICE device is present, which made the
* whole circuit five times slower, so keep the tolerance of the [spice] options.
* Hold the step to 0.2 ns, because with 1 ns steps the retime latches flipped
* between clock edges.
set xtrtol=20
save v(cal_done) v(xcore.ref2x) v(xcore.vco_out)
tran 0.2n 36u uic

* Edges at the PFD inputs, at the simulator's own time points
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(cal_done) v(xcore.ref2x) v(xcore.vco_out)
quit
.endc
.end
