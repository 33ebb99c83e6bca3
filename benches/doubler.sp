Doubler bench: input buffer and doubler with phase flips

.param duty=0.5
.param period=73.746n

* Supplies, one per block for the current figures
Vdd vdd 0 {vdd}
Vddbuf vdd_buf 0 {vdd}
Vdddbl vdd_dbl 0 {vdd}

* Carrier and data sources, 0.5 ns edges
Vcar car 0 PULSE(0 {vdd} 10n 0.5n 0.5n {duty*period-0.5n} {period})
* Each flip is placed x after a carrier edge, four carrier cycles apart, for
* x = 0 0.5 1 2 5 10 15 18 19 20 21 22 23 25 30 35 37 ns in that order.
Vdata data 0 PWL(0 0 894.9520n 0 895.4520n {vdd} 1227.3090n {vdd} 1227.8090n 0
+ 1485.9200n 0 1486.4200n {vdd} 1818.7770n {vdd} 1819.2770n 0 2079.8880n 0 2080.3880n {vdd}
+ 2416.7450n {vdd} 2417.2450n 0 2679.8560n 0 2680.3560n {vdd} 3014.7130n {vdd} 3015.2130n 0
+ 3273.8240n 0 3274.3240n {vdd} 3606.6810n {vdd} 3607.1810n 0 3865.7920n 0 3866.2920n {vdd}
+ 4198.6490n {vdd} 4199.1490n 0 4457.7600n 0 4458.2600n {vdd} 4791.6170n {vdd} 4792.1170n 0
+ 5054.7280n 0 5055.2280n {vdd} 5391.5850n {vdd} 5392.0850n 0 5651.6960n 0 5652.1960n {vdd})

* Modulate and drive carrier_in through kit cells
Xmod car data 0 0 vdd vdd bpsk sky130_fd_sc_hd__xor2_1
Xdrv bpsk 0 0 vdd vdd carrier_in sky130_fd_sc_hd__buf_2

* Devices under test
Xbuf carrier_in cin vdd_buf 0 input_buffer
Xdbl cin ref2x vdd_dbl 0 doubler

* Loads: data XOR, clock gate and wire on cin, PFD and two clocks on ref2x
Ccin cin 0 30f
Cref ref2x 0 20f

.save v(car) v(data) v(cin) v(ref2x) v(xdbl.dly) i(vddbuf) i(vdddbl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Clean carrier, then the flips
tran 20p 6u 0 50p
wrdata doubler_flips.txt v(car) v(data) v(cin) v(ref2x) v(xdbl.dly) i(vddbuf) i(vdddbl)

* Unequal carrier duty, clean only
alterparam duty=0.48
reset
tran 20p 850n 0 50p
wrdata doubler_duty48.txt v(car) v(cin) v(ref2x)
alterparam duty=0.52
reset
tran 20p 850n 0 50p
wrdata doubler_duty52.txt v(car) v(cin) v(ref2x)
quit
.endc

.end
