BPSK demodulator decoding six bits at 330 kb/s from power-up

.param rate = 330e3
.include $ROOT/benches/decode.inc
.end
