* VCO trim sweep and tuning at the nearest code

* fixed = -1 sweeps the codes, tune = 1 steps vctrl
.param fixed=-1 tune=0
.func pick(j) {fixed < 0 ? j : fixed}
.func bit(n,k) {floor(n/pwr(2,k)) - 2*floor(n/pwr(2,k+1))}

* Supplies, the DUT on its own source
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Control source, vmid then +100 mV then -100 mV, onto vtune
* Each step lasts 800 ns, so that vctrl settles behind a loop filter too.
.param step_time = 800n
.csparam tune_end = {500n + 2*step_time}
Vctl vtune 0 pwl(0 {vdd/2} 500n {vdd/2} 501n {vdd/2+0.1*tune} {500n+step_time} {vdd/2+0.1*tune}
+ {501n+step_time} {vdd/2-0.1*tune} {500n+2*step_time} {vdd/2-0.1*tune})

* Trim word onto word4 to word0, one code each slot, with 200 ps edges
* The slot leaves 300 ns to settle, because the switched units kick the mirror's gate node,
* which recovers slowly with the drawn wiring on it.
.param slot = 600n
.csparam slot = {slot}
.csparam sweep_end = {32*slot}
Vt0 word0 0 pwl(0 {vdd*bit(pick(0),0)} {1*slot} {vdd*bit(pick(0),0)} {1*slot+0.2n} {vdd*bit(pick(1),0)} {2*slot} {vdd*bit(pick(1),0)}
+ {2*slot+0.2n} {vdd*bit(pick(2),0)} {3*slot} {vdd*bit(pick(2),0)} {3*slot+0.2n} {vdd*bit(pick(3),0)} {4*slot} {vdd*bit(pick(3),0)}
+ {4*slot+0.2n} {vdd*bit(pick(4),0)} {5*slot} {vdd*bit(pick(4),0)} {5*slot+0.2n} {vdd*bit(pick(5),0)} {6*slot} {vdd*bit(pick(5),0)}
+ {6*slot+0.2n} {vdd*bit(pick(6),0)} {7*slot} {vdd*bit(pick(6),0)} {7*slot+0.2n} {vdd*bit(pick(7),0)} {8*slot} {vdd*bit(pick(7),0)}
+ {8*slot+0.2n} {vdd*bit(pick(8),0)} {9*slot} {vdd*bit(pick(8),0)} {9*slot+0.2n} {vdd*bit(pick(9),0)} {10*slot} {vdd*bit(pick(9),0)}
+ {10*slot+0.2n} {vdd*bit(pick(10),0)} {11*slot} {vdd*bit(pick(10),0)} {11*slot+0.2n} {vdd*bit(pick(11),0)} {12*slot} {vdd*bit(pick(11),0)}
+ {12*slot+0.2n} {vdd*bit(pick(12),0)} {13*slot} {vdd*bit(pick(12),0)} {13*slot+0.2n} {vdd*bit(pick(13),0)} {14*slot} {vdd*bit(pick(13),0)}
+ {14*slot+0.2n} {vdd*bit(pick(14),0)} {15*slot} {vdd*bit(pick(14),0)} {15*slot+0.2n} {vdd*bit(pick(15),0)} {16*slot} {vdd*bit(pick(15),0)}
+ {16*slot+0.2n} {vdd*bit(pick(16),0)} {17*slot} {vdd*bit(pick(16),0)} {17*slot+0.2n} {vdd*bit(pick(17),0)} {18*slot} {vdd*bit(pick(17),0)}
+ {18*slot+0.2n} {vdd*bit(pick(18),0)} {19*slot} {vdd*bit(pick(18),0)} {19*slot+0.2n} {vdd*bit(pick(19),0)} {20*slot} {vdd*bit(pick(19),0)}
+ {20*slot+0.2n} {vdd*bit(pick(20),0)} {21*slot} {vdd*bit(pick(20),0)} {21*slot+0.2n} {vdd*bit(pick(21),0)} {22*slot} {vdd*bit(pick(21),0)}
+ {22*slot+0.2n} {vdd*bit(pick(22),0)} {23*slot} {vdd*bit(pick(22),0)} {23*slot+0.2n} {vdd*bit(pick(23),0)} {24*slot} {vdd*bit(pick(23),0)}
+ {24*slot+0.2n} {vdd*bit(pick(24),0)} {25*slot} {vdd*bit(pick(24),0)} {25*slot+0.2n} {vdd*bit(pick(25),0)} {26*slot} {vdd*bit(pick(25),0)}
+ {26*slot+0.2n} {vdd*bit(pick(26),0)} {27*slot} {vdd*bit(pick(26),0)} {27*slot+0.2n} {vdd*bit(pick(27),0)} {28*slot} {vdd*bit(pick(27),0)}
+ {28*slot+0.2n} {vdd*bit(pick(28),0)} {29*slot} {vdd*bit(pick(28),0)} {29*slot+0.2n} {vdd*bit(pick(29),0)} {30*slot} {vdd*bit(pick(29),0)}
+ {30*slot+0.2n} {vdd*bit(pick(30),0)} {31*slot} {vdd*bit(pick(30),0)} {31*slot+0.2n} {vdd*bit(pick(31),0)} {32*slot} {vdd*bit(pick(31),0)})
Vt1 word1 0 pwl(0 {vdd*bit(pick(0),1)} {1*slot} {vdd*bit(pick(0),1)} {1*slot+0.2n} {vdd*bit(pick(1),1)} {2*slot} {vdd*bit(pick(1),1)}
+ {2*slot+0.2n} {vdd*bit(pick(2),1)} {3*slot} {vdd*bit(pick(2),1)} {3*slot+0.2n} {vdd*bit(pick(3),1)} {4*slot} {vdd*bit(pick(3),1)}
+ {4*slot+0.2n} {vdd*bit(pick(4),1)} {5*slot} {vdd*bit(pick(4),1)} {5*slot+0.2n} {vdd*bit(pick(5),1)} {6*slot} {vdd*bit(pick(5),1)}
+ {6*slot+0.2n} {vdd*bit(pick(6),1)} {7*slot} {vdd*bit(pick(6),1)} {7*slot+0.2n} {vdd*bit(pick(7),1)} {8*slot} {vdd*bit(pick(7),1)}
+ {8*slot+0.2n} {vdd*bit(pick(8),1)} {9*slot} {vdd*bit(pick(8),1)} {9*slot+0.2n} {vdd*bit(pick(9),1)} {10*slot} {vdd*bit(pick(9),1)}
+ {10*slot+0.2n} {vdd*bit(pick(10),1)} {11*slot} {vdd*bit(pick(10),1)} {11*slot+0.2n} {vdd*bit(pick(11),1)} {12*slot} {vdd*bit(pick(11),1)}
+ {12*slot+0.2n} {vdd*bit(pick(12),1)} {13*slot} {vdd*bit(pick(12),1)} {13*slot+0.2n} {vdd*bit(pick(13),1)} {14*slot} {vdd*bit(pick(13),1)}
+ {14*slot+0.2n} {vdd*bit(pick(14),1)} {15*slot} {vdd*bit(pick(14),1)} {15*slot+0.2n} {vdd*bit(pick(15),1)} {16*slot} {vdd*bit(pick(15),1)}
+ {16*slot+0.2n} {vdd*bit(pick(16),1)} {17*slot} {vdd*bit(pick(16),1)} {17*slot+0.2n} {vdd*bit(pick(17),1)} {18*slot} {vdd*bit(pick(17),1)}
+ {18*slot+0.2n} {vdd*bit(pick(18),1)} {19*slot} {vdd*bit(pick(18),1)} {19*slot+0.2n} {vdd*bit(pick(19),1)} {20*slot} {vdd*bit(pick(19),1)}
+ {20*slot+0.2n} {vdd*bit(pick(20),1)} {21*slot} {vdd*bit(pick(20),1)} {21*slot+0.2n} {vdd*bit(pick(21),1)} {22*slot} {vdd*bit(pick(21),1)}
+ {22*slot+0.2n} {vdd*bit(pick(22),1)} {23*slot} {vdd*bit(pick(22),1)} {23*slot+0.2n} {vdd*bit(pick(23),1)} {24*slot} {vdd*bit(pick(23),1)}
+ {24*slot+0.2n} {vdd*bit(pick(24),1)} {25*slot} {vdd*bit(pick(24),1)} {25*slot+0.2n} {vdd*bit(pick(25),1)} {26*slot} {vdd*bit(pick(25),1)}
+ {26*slot+0.2n} {vdd*bit(pick(26),1)} {27*slot} {vdd*bit(pick(26),1)} {27*slot+0.2n} {vdd*bit(pick(27),1)} {28*slot} {vdd*bit(pick(27),1)}
+ {28*slot+0.2n} {vdd*bit(pick(28),1)} {29*slot} {vdd*bit(pick(28),1)} {29*slot+0.2n} {vdd*bit(pick(29),1)} {30*slot} {vdd*bit(pick(29),1)}
+ {30*slot+0.2n} {vdd*bit(pick(30),1)} {31*slot} {vdd*bit(pick(30),1)} {31*slot+0.2n} {vdd*bit(pick(31),1)} {32*slot} {vdd*bit(pick(31),1)})
Vt2 word2 0 pwl(0 {vdd*bit(pick(0),2)} {1*slot} {vdd*bit(pick(0),2)} {1*slot+0.2n} {vdd*bit(pick(1),2)} {2*slot} {vdd*bit(pick(1),2)}
+ {2*slot+0.2n} {vdd*bit(pick(2),2)} {3*slot} {vdd*bit(pick(2),2)} {3*slot+0.2n} {vdd*bit(pick(3),2)} {4*slot} {vdd*bit(pick(3),2)}
+ {4*slot+0.2n} {vdd*bit(pick(4),2)} {5*slot} {vdd*bit(pick(4),2)} {5*slot+0.2n} {vdd*bit(pick(5),2)} {6*slot} {vdd*bit(pick(5),2)}
+ {6*slot+0.2n} {vdd*bit(pick(6),2)} {7*slot} {vdd*bit(pick(6),2)} {7*slot+0.2n} {vdd*bit(pick(7),2)} {8*slot} {vdd*bit(pick(7),2)}
+ {8*slot+0.2n} {vdd*bit(pick(8),2)} {9*slot} {vdd*bit(pick(8),2)} {9*slot+0.2n} {vdd*bit(pick(9),2)} {10*slot} {vdd*bit(pick(9),2)}
+ {10*slot+0.2n} {vdd*bit(pick(10),2)} {11*slot} {vdd*bit(pick(10),2)} {11*slot+0.2n} {vdd*bit(pick(11),2)} {12*slot} {vdd*bit(pick(11),2)}
+ {12*slot+0.2n} {vdd*bit(pick(12),2)} {13*slot} {vdd*bit(pick(12),2)} {13*slot+0.2n} {vdd*bit(pick(13),2)} {14*slot} {vdd*bit(pick(13),2)}
+ {14*slot+0.2n} {vdd*bit(pick(14),2)} {15*slot} {vdd*bit(pick(14),2)} {15*slot+0.2n} {vdd*bit(pick(15),2)} {16*slot} {vdd*bit(pick(15),2)}
+ {16*slot+0.2n} {vdd*bit(pick(16),2)} {17*slot} {vdd*bit(pick(16),2)} {17*slot+0.2n} {vdd*bit(pick(17),2)} {18*slot} {vdd*bit(pick(17),2)}
+ {18*slot+0.2n} {vdd*bit(pick(18),2)} {19*slot} {vdd*bit(pick(18),2)} {19*slot+0.2n} {vdd*bit(pick(19),2)} {20*slot} {vdd*bit(pick(19),2)}
+ {20*slot+0.2n} {vdd*bit(pick(20),2)} {21*slot} {vdd*bit(pick(20),2)} {21*slot+0.2n} {vdd*bit(pick(21),2)} {22*slot} {vdd*bit(pick(21),2)}
+ {22*slot+0.2n} {vdd*bit(pick(22),2)} {23*slot} {vdd*bit(pick(22),2)} {23*slot+0.2n} {vdd*bit(pick(23),2)} {24*slot} {vdd*bit(pick(23),2)}
+ {24*slot+0.2n} {vdd*bit(pick(24),2)} {25*slot} {vdd*bit(pick(24),2)} {25*slot+0.2n} {vdd*bit(pick(25),2)} {26*slot} {vdd*bit(pick(25),2)}
+ {26*slot+0.2n} {vdd*bit(pick(26),2)} {27*slot} {vdd*bit(pick(26),2)} {27*slot+0.2n} {vdd*bit(pick(27),2)} {28*slot} {vdd*bit(pick(27),2)}
+ {28*slot+0.2n} {vdd*bit(pick(28),2)} {29*slot} {vdd*bit(pick(28),2)} {29*slot+0.2n} {vdd*bit(pick(29),2)} {30*slot} {vdd*bit(pick(29),2)}
+ {30*slot+0.2n} {vdd*bit(pick(30),2)} {31*slot} {vdd*bit(pick(30),2)} {31*slot+0.2n} {vdd*bit(pick(31),2)} {32*slot} {vdd*bit(pick(31),2)})
Vt3 word3 0 pwl(0 {vdd*bit(pick(0),3)} {1*slot} {vdd*bit(pick(0),3)} {1*slot+0.2n} {vdd*bit(pick(1),3)} {2*slot} {vdd*bit(pick(1),3)}
+ {2*slot+0.2n} {vdd*bit(pick(2),3)} {3*slot} {vdd*bit(pick(2),3)} {3*slot+0.2n} {vdd*bit(pick(3),3)} {4*slot} {vdd*bit(pick(3),3)}
+ {4*slot+0.2n} {vdd*bit(pick(4),3)} {5*slot} {vdd*bit(pick(4),3)} {5*slot+0.2n} {vdd*bit(pick(5),3)} {6*slot} {vdd*bit(pick(5),3)}
+ {6*slot+0.2n} {vdd*bit(pick(6),3)} {7*slot} {vdd*bit(pick(6),3)} {7*slot+0.2n} {vdd*bit(pick(7),3)} {8*slot} {vdd*bit(pick(7),3)}
+ {8*slot+0.2n} {vdd*bit(pick(8),3)} {9*slot} {vdd*bit(pick(8),3)} {9*slot+0.2n} {vdd*bit(pick(9),3)} {10*slot} {vdd*bit(pick(9),3)}
+ {10*slot+0.2n} {vdd*bit(pick(10),3)} {11*slot} {vdd*bit(pick(10),3)} {11*slot+0.2n} {vdd*bit(pick(11),3)} {12*slot} {vdd*bit(pick(11),3)}
+ {12*slot+0.2n} {vdd*bit(pick(12),3)} {13*slot} {vdd*bit(pick(12),3)} {13*slot+0.2n} {vdd*bit(pick(13),3)} {14*slot} {vdd*bit(pick(13),3)}
+ {14*slot+0.2n} {vdd*bit(pick(14),3)} {15*slot} {vdd*bit(pick(14),3)} {15*slot+0.2n} {vdd*bit(pick(15),3)} {16*slot} {vdd*bit(pick(15),3)}
+ {16*slot+0.2n} {vdd*bit(pick(16),3)} {17*slot} {vdd*bit(pick(16),3)} {17*slot+0.2n} {vdd*bit(pick(17),3)} {18*slot} {vdd*bit(pick(17),3)}
+ {18*slot+0.2n} {vdd*bit(pick(18),3)} {19*slot} {vdd*bit(pick(18),3)} {19*slot+0.2n} {vdd*bit(pick(19),3)} {20*slot} {vdd*bit(pick(19),3)}
+ {20*slot+0.2n} {vdd*bit(pick(20),3)} {21*slot} {vdd*bit(pick(20),3)} {21*slot+0.2n} {vdd*bit(pick(21),3)} {22*slot} {vdd*bit(pick(21),3)}
+ {22*slot+0.2n} {vdd*bit(pick(22),3)} {23*slot} {vdd*bit(pick(22),3)} {23*slot+0.2n} {vdd*bit(pick(23),3)} {24*slot} {vdd*bit(pick(23),3)}
+ {24*slot+0.2n} {vdd*bit(pick(24),3)} {25*slot} {vdd*bit(pick(24),3)} {25*slot+0.2n} {vdd*bit(pick(25),3)} {26*slot} {vdd*bit(pick(25),3)}
+ {26*slot+0.2n} {vdd*bit(pick(26),3)} {27*slot} {vdd*bit(pick(26),3)} {27*slot+0.2n} {vdd*bit(pick(27),3)} {28*slot} {vdd*bit(pick(27),3)}
+ {28*slot+0.2n} {vdd*bit(pick(28),3)} {29*slot} {vdd*bit(pick(28),3)} {29*slot+0.2n} {vdd*bit(pick(29),3)} {30*slot} {vdd*bit(pick(29),3)}
+ {30*slot+0.2n} {vdd*bit(pick(30),3)} {31*slot} {vdd*bit(pick(30),3)} {31*slot+0.2n} {vdd*bit(pick(31),3)} {32*slot} {vdd*bit(pick(31),3)})
Vt4 word4 0 pwl(0 {vdd*bit(pick(0),4)} {1*slot} {vdd*bit(pick(0),4)} {1*slot+0.2n} {vdd*bit(pick(1),4)} {2*slot} {vdd*bit(pick(1),4)}
+ {2*slot+0.2n} {vdd*bit(pick(2),4)} {3*slot} {vdd*bit(pick(2),4)} {3*slot+0.2n} {vdd*bit(pick(3),4)} {4*slot} {vdd*bit(pick(3),4)}
+ {4*slot+0.2n} {vdd*bit(pick(4),4)} {5*slot} {vdd*bit(pick(4),4)} {5*slot+0.2n} {vdd*bit(pick(5),4)} {6*slot} {vdd*bit(pick(5),4)}
+ {6*slot+0.2n} {vdd*bit(pick(6),4)} {7*slot} {vdd*bit(pick(6),4)} {7*slot+0.2n} {vdd*bit(pick(7),4)} {8*slot} {vdd*bit(pick(7),4)}
+ {8*slot+0.2n} {vdd*bit(pick(8),4)} {9*slot} {vdd*bit(pick(8),4)} {9*slot+0.2n} {vdd*bit(pick(9),4)} {10*slot} {vdd*bit(pick(9),4)}
+ {10*slot+0.2n} {vdd*bit(pick(10),4)} {11*slot} {vdd*bit(pick(10),4)} {11*slot+0.2n} {vdd*bit(pick(11),4)} {12*slot} {vdd*bit(pick(11),4)}
+ {12*slot+0.2n} {vdd*bit(pick(12),4)} {13*slot} {vdd*bit(pick(12),4)} {13*slot+0.2n} {vdd*bit(pick(13),4)} {14*slot} {vdd*bit(pick(13),4)}
+ {14*slot+0.2n} {vdd*bit(pick(14),4)} {15*slot} {vdd*bit(pick(14),4)} {15*slot+0.2n} {vdd*bit(pick(15),4)} {16*slot} {vdd*bit(pick(15),4)}
+ {16*slot+0.2n} {vdd*bit(pick(16),4)} {17*slot} {vdd*bit(pick(16),4)} {17*slot+0.2n} {vdd*bit(pick(17),4)} {18*slot} {vdd*bit(pick(17),4)}
+ {18*slot+0.2n} {vdd*bit(pick(18),4)} {19*slot} {vdd*bit(pick(18),4)} {19*slot+0.2n} {vdd*bit(pick(19),4)} {20*slot} {vdd*bit(pick(19),4)}
+ {20*slot+0.2n} {vdd*bit(pick(20),4)} {21*slot} {vdd*bit(pick(20),4)} {21*slot+0.2n} {vdd*bit(pick(21),4)} {22*slot} {vdd*bit(pick(21),4)}
+ {22*slot+0.2n} {vdd*bit(pick(22),4)} {23*slot} {vdd*bit(pick(22),4)} {23*slot+0.2n} {vdd*bit(pick(23),4)} {24*slot} {vdd*bit(pick(23),4)}
+ {24*slot+0.2n} {vdd*bit(pick(24),4)} {25*slot} {vdd*bit(pick(24),4)} {25*slot+0.2n} {vdd*bit(pick(25),4)} {26*slot} {vdd*bit(pick(25),4)}
+ {26*slot+0.2n} {vdd*bit(pick(26),4)} {27*slot} {vdd*bit(pick(26),4)} {27*slot+0.2n} {vdd*bit(pick(27),4)} {28*slot} {vdd*bit(pick(27),4)}
+ {28*slot+0.2n} {vdd*bit(pick(28),4)} {29*slot} {vdd*bit(pick(28),4)} {29*slot+0.2n} {vdd*bit(pick(29),4)} {30*slot} {vdd*bit(pick(29),4)}
+ {30*slot+0.2n} {vdd*bit(pick(30),4)} {31*slot} {vdd*bit(pick(30),4)} {31*slot+0.2n} {vdd*bit(pick(31),4)} {32*slot} {vdd*bit(pick(31),4)})

* Enable through a cell buffer for a real edge
Ven en_src 0 pulse(0 {vdd} 20n 200p 200p 100u 200u)
Xen en_src 0 0 vdrv vdrv vco_en sky130_fd_sc_hd__buf_2

* VCO
Xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd 0 vco

* Loads, PFD, divider and clock gate on vco_out, one flip-flop on tap
Cout vco_out 0 20f
Ctap tap 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(Vdd)

* Sweep every code at vmid
tran 0.2n $&sweep_end
wrdata sweep.txt v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(Vdd)

* Pick the code nearest 27.12 MHz from three periods of each
let vhalf = v(vmid)[0]
let best = 0
let error = 1e9
let j = 0
while j < 32
  let start = j*slot + 300e-9
  meas tran first when v(vco_out)=$&vhalf rise=1 td=$&start
  meas tran third when v(vco_out)=$&vhalf rise=3 td=$&start
  let miss = abs(2/(third - first) - 27.12e6)
  if miss < error
    let error = miss
    let best = j
  end
  let j = j + 1
end
echo nearest code $&best

* Restart at that code and step vctrl
alterparam fixed = $&best
alterparam tune = 1
reset
tran 0.2n $&tune_end
wrdata tune.txt v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(Vdd)
quit
.endc
