VCO alone, trim sweep and tuning at the nearest code

* Reference current of the bias block at tt, ideal
* An ideal source keeps the bias block's corners out of the figure, so the sweep judges the
* drawn trim array alone.
Iref ib_vco 0 1.22u

.include $ROOT/benches/vco.inc
.end
