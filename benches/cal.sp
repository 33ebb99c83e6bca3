BPSK demodulator calibration from power-up, freerun high

.param reset_width = 4u
.param carrier_duty = 0.5
.param freerun = 1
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
save v(rst_n) v(cal_done) v(xcore.vco_out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.2n 21.5u uic

* Calibration time from reset release
meas tran release when v(rst_n)=0.9 rise=1
meas tran done when v(cal_done)=0.9 rise=1
let cal_time_us = (done - release) * 1e6
echo "cal_time_us = $&cal_time_us"

* Trim code kept by the search
let settled = done + 0.5u
meas tran bit4 find v(trim4) at=$&settled
meas tran bit3 find v(trim3) at=$&settled
meas tran bit2 find v(trim2) at=$&settled
meas tran bit1 find v(trim1) at=$&settled
meas tran bit0 find v(trim0) at=$&settled
let trim_code = 16*(bit4 gt 0.9) + 8*(bit3 gt 0.9) + 4*(bit2 gt 0.9) + 2*(bit1 gt 0.9) + (bit0 gt 0.9)
echo "trim_code = $&trim_code"

* Free-running frequency over 27 cycles, from 0.1 us after cal_done
let restarted = done + 0.1u
meas tran first_edge when v(xcore.vco_out)=0.9 rise=1 td=$&restarted
meas tran last_edge when v(xcore.vco_out)=0.9 rise=28 td=$&restarted
let fvco_mhz = 27 / (last_edge - first_edge) / 1e6
let fvco_error_pct = (fvco_mhz / 27.12 - 1) * 100
echo "fvco_mhz = $&fvco_mhz"
echo "fvco_error_pct = $&fvco_error_pct"
quit
.endc
.end
