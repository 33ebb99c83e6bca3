VCO and bias, trim sweep and tuning at the nearest code

* Reference from the bias block, with the pump and buffer diodes as its other loads
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbud ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.include $ROOT/benches/vco.inc
.end
