* Whole circuit decoding six bits after a preamble of data_start

.param reset_width = 4u
.param carrier_duty = 0.5
.param freerun = 0
.param data_start = 40u
.param stop_time = {data_start + 6/rate}
.include $ROOT/circuits/core.sp
.include $ROOT/benches/harness.inc
.include $ROOT/benches/pattern.inc
.csparam data_start = {data_start}
.save v(rst_n) v(data) v(data_out) v(xcore.vctrl) i(Vdd)

.control
* Supply current, the largest average of calibration, lock and data
meas tran release when v(rst_n)=0.9 rise=1
meas tran done when v(cal_done)=0.9 rise=1
meas tran idd_cal avg i(Vdd) from=$&release to=$&done
meas tran idd_lock avg i(Vdd) from=$&done to=$&data_start
meas tran idd_data avg i(Vdd) from=$&data_start to=$&stop_time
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
