VCO and bias, trim sweep and tuning at the nearest code

* Reference from the bias block, with the pump and buffer diodes as its other loads
Xbias bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbud ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mid-rail block with the precharge off, as after the close
Xmidrail 0 0 vmid vctrl vtune vdd 0 midrail

* Control source on the loop filter's far node, so that vctrl sees R1 and C2
Xfilter vctrl vtune vdd 0 loop_filter

* Trim word through kit buffers, as from the search logic
Xword0 word0 0 0 vdrv vdrv trim0 sky130_fd_sc_hd__buf_1
Xword1 word1 0 0 vdrv vdrv trim1 sky130_fd_sc_hd__buf_1
Xword2 word2 0 0 vdrv vdrv trim2 sky130_fd_sc_hd__buf_1
Xword3 word3 0 0 vdrv vdrv trim3 sky130_fd_sc_hd__buf_1
Xword4 word4 0 0 vdrv vdrv trim4 sky130_fd_sc_hd__buf_1

.include $ROOT/benches/vco.inc
.end
