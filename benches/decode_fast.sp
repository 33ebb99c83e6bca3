BPSK demodulator decoding six bits at 660 kb/s from power-up

.param rate = 660e3
.include $ROOT/benches/decode.inc
.end
