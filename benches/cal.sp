BPSK demodulator calibration from power-up, freerun high

.param reset_width = 4u
.param carrier_duty = 0.5
.param freerun = 1
.param stop_time = 21u
Vdata data 0 0
.include $ROOT/circuits/core.sp
.include $ROOT/benches/harness.inc
.save v(rst_n) v(xcore.vco_out)

.control
* Calibration time from reset release
meas tran release when v(rst_n)=0.9 rise=1
meas tran done when v(cal_done)=0.9 rise=1
let cal_time_us = (done - release) * 1e6
echo "cal_time_us = $&cal_time_us"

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
