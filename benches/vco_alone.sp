VCO alone, trim sweep and tuning at the nearest code

* Reference current of the bias block at tt, ideal
* An ideal source keeps the bias block's corners out of the figure, so the sweep judges the
* drawn trim array alone.
Iref ib_vco 0 1.22u

* Ideal mid-rail, control voltage and trim word, for the same reason
Vmid vmid 0 {vdd/2}
Vtune vctrl vtune 0
Vword0 trim0 word0 0
Vword1 trim1 word1 0
Vword2 trim2 word2 0
Vword3 trim3 word3 0
Vword4 trim4 word4 0

.include $ROOT/benches/vco.inc
.end
