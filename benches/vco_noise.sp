VCO control-path noise at one code

.param code = 10
.func bit(n,k) {floor(n/pwr(2,k)) - 2*floor(n/pwr(2,k+1))}

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vctl vctrl 0 dc {vdd/2} ac 1
Vt4 trim4 0 {vdd*bit(code,4)}
Vt3 trim3 0 {vdd*bit(code,3)}
Vt2 trim2 0 {vdd*bit(code,2)}
Vt1 trim1 0 {vdd*bit(code,1)}
Vt0 trim0 0 {vdd*bit(code,0)}

* Ring held by vco_en low, so the bias, the pair and the trim mirror have an operating point
Ven vco_en 0 0
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbud ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd 0 vco

.control
set num_threads=1

* Refer the noise at the starvers' gate node to vctrl
noise v(xvco.sum) Vctl dec 20 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata vco_noise.txt inoise_spectrum onoise_spectrum
quit
.endc
.end
