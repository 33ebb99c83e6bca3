Doubler for the model, clean carrier then single flips

.param period=73.746n
.param edge=0.5n
.param rise_time={10n + edge/2}
.param spacing={6*period}

* Each flip lands x after a rising edge of the unmodulated carrier, for x = 0, 1, 20
* and 30 ns, one flip every six carrier cycles.
.param flip1={rise_time + 1*spacing + 0}
.param flip2={rise_time + 2*spacing + 1n}
.param flip3={rise_time + 3*spacing + 20n}
.param flip4={rise_time + 4*spacing + 30n}
.csparam flip1={flip1}
.csparam flip2={flip2}
.csparam flip3={flip3}
.csparam flip4={flip4}
.csparam stop_time={flip4 + 260n}

* Supplies
Vdd vdd 0 {vdd}

* Carrier and data, 0.5 ns edges
Vcar car 0 pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Vdata data 0 pwl(0 0 {flip1-edge/2} 0 {flip1+edge/2} {vdd} {flip2-edge/2} {vdd} {flip2+edge/2} 0
+ {flip3-edge/2} 0 {flip3+edge/2} {vdd} {flip4-edge/2} {vdd} {flip4+edge/2} 0)

* Modulate and drive carrier_in through kit cells
Xmod car data 0 0 vdd vdd bpsk sky130_fd_sc_hd__xor2_1
Xdrv bpsk 0 0 vdd vdd carrier_in sky130_fd_sc_hd__buf_2

* Input buffer and doubler
Xbuf carrier_in cin vdd 0 input_buffer
Xdbl cin ref2x vdd 0 doubler

* Loads of the data XOR, clock gate and wire on cin, and of the PFD and retime on ref2x
Ccin cin 0 30f
Cref ref2x 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(car) v(data) v(carrier_in) v(ref2x) v(xdbl.rc) v(xdbl.sch)
echo "model_doubler: clean carrier, then flips at 0, 1, 20 and 30 ns"
tran 20p $&stop_time 0 50p
wrdata model_doubler.txt v(car) v(data) v(carrier_in) v(ref2x) v(xdbl.rc) v(xdbl.sch)
echo "flip_times = $&flip1 $&flip2 $&flip3 $&flip4"
quit
.endc

.end
