* Six-bit command after the preamble

* Bits 1 1 1 0 0 1 flip the phase at the starts of bits 1, 2, 3 and 6. Each flip is
* moved to a set distance after a carrier edge: on the edge, 0.5 ns, 20 ns and 30 ns.
.param bit_time = {1/rate}
.param half_period = {carrier_period/2}
.param flip1 = {floor(data_start/half_period)*half_period + 0.5n}
.param flip2 = {floor((data_start+bit_time)/half_period)*half_period + 0.5n + 0.5n}
.param flip3 = {floor((data_start+2*bit_time)/half_period)*half_period + 0.5n + 20n}
.param flip6 = {floor((data_start+5*bit_time)/half_period)*half_period + 0.5n + 30n}
Vdata data 0 pwl(0 0 {flip1-0.5n} 0 {flip1+0.5n} {vdd} {flip2-0.5n} {vdd} {flip2+0.5n} 0
+ {flip3-0.5n} 0 {flip3+0.5n} {vdd} {flip6-0.5n} {vdd} {flip6+0.5n} 0)
