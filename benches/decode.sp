BPSK demodulator decoding six bits at 330 kb/s from power-up

.param reset_width = 4u
.param carrier_duty = 0.5
.param freerun = 0
.param rate = 330e3
.param data_start = 40u
.include $ROOT/circuits/core.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/pattern.inc

.control
set num_threads=1
* ngspice drops trtol to 1 once an XSPICE device is present, which made the
* whole circuit five times slower, so keep the tolerance of the [spice] options.
* Hold the step to 0.2 ns, because with 1 ns steps the retime latches flipped
* between clock edges.
set xtrtol=20
save v(rst_n) v(cal_done) v(data) v(data_out) v(xcore.vctrl) i(Vdd)
tran 0.2n 57.7u uic

* Supply current, the largest average of calibration, lock and data
meas tran release when v(rst_n)=0.9 rise=1
meas tran done when v(cal_done)=0.9 rise=1
meas tran idd_cal avg i(Vdd) from=$&release to=$&done
meas tran idd_lock avg i(Vdd) from=$&done to=40u
meas tran idd_data avg i(Vdd) from=40u to=57.7u
let idd_ua = -idd_cal * 1e6
if -idd_lock * 1e6 > idd_ua
  let idd_ua = -idd_lock * 1e6
end
if -idd_data * 1e6 > idd_ua
  let idd_ua = -idd_data * 1e6
end
echo "idd_ua = $&idd_ua"

* Waveforms for the bit decisions, on the 1 ns output grid
linearize v(data) v(data_out) v(xcore.vctrl)
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(data) v(data_out) v(xcore.vctrl)
quit
.endc
.end
