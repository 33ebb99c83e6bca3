VCO and bias, trim sweep and tuning at the nearest code

* fixed = -1 sweeps the codes, tune = 1 steps vctrl
.param fixed=-1 tune=0
.func pick(j) {fixed < 0 ? j : fixed}
.func bit(n,k) {floor(n/pwr(2,k)) - 2*floor(n/pwr(2,k+1))}

* Supplies, the DUT on its own source
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vmid vmid 0 {vdd/2}

* Control voltage, vmid then +100 mV then -100 mV
Vctl vctrl 0 pwl(0 {vdd/2} 500n {vdd/2} 501n {vdd/2+0.1*tune} 800n {vdd/2+0.1*tune}
+ 801n {vdd/2-0.1*tune} 1100n {vdd/2-0.1*tune})

* Trim word, one code each 350 ns, with 200 ps edges
Vt0 trim0 0 pwl(0 {vdd*bit(pick(0),0)} 350n {vdd*bit(pick(0),0)} 350.2n {vdd*bit(pick(1),0)} 700n {vdd*bit(pick(1),0)}
+ 700.2n {vdd*bit(pick(2),0)} 1050n {vdd*bit(pick(2),0)} 1050.2n {vdd*bit(pick(3),0)} 1400n {vdd*bit(pick(3),0)}
+ 1400.2n {vdd*bit(pick(4),0)} 1750n {vdd*bit(pick(4),0)} 1750.2n {vdd*bit(pick(5),0)} 2100n {vdd*bit(pick(5),0)}
+ 2100.2n {vdd*bit(pick(6),0)} 2450n {vdd*bit(pick(6),0)} 2450.2n {vdd*bit(pick(7),0)} 2800n {vdd*bit(pick(7),0)}
+ 2800.2n {vdd*bit(pick(8),0)} 3150n {vdd*bit(pick(8),0)} 3150.2n {vdd*bit(pick(9),0)} 3500n {vdd*bit(pick(9),0)}
+ 3500.2n {vdd*bit(pick(10),0)} 3850n {vdd*bit(pick(10),0)} 3850.2n {vdd*bit(pick(11),0)} 4200n {vdd*bit(pick(11),0)}
+ 4200.2n {vdd*bit(pick(12),0)} 4550n {vdd*bit(pick(12),0)} 4550.2n {vdd*bit(pick(13),0)} 4900n {vdd*bit(pick(13),0)}
+ 4900.2n {vdd*bit(pick(14),0)} 5250n {vdd*bit(pick(14),0)} 5250.2n {vdd*bit(pick(15),0)} 5600n {vdd*bit(pick(15),0)}
+ 5600.2n {vdd*bit(pick(16),0)} 5950n {vdd*bit(pick(16),0)} 5950.2n {vdd*bit(pick(17),0)} 6300n {vdd*bit(pick(17),0)}
+ 6300.2n {vdd*bit(pick(18),0)} 6650n {vdd*bit(pick(18),0)} 6650.2n {vdd*bit(pick(19),0)} 7000n {vdd*bit(pick(19),0)}
+ 7000.2n {vdd*bit(pick(20),0)} 7350n {vdd*bit(pick(20),0)} 7350.2n {vdd*bit(pick(21),0)} 7700n {vdd*bit(pick(21),0)}
+ 7700.2n {vdd*bit(pick(22),0)} 8050n {vdd*bit(pick(22),0)} 8050.2n {vdd*bit(pick(23),0)} 8400n {vdd*bit(pick(23),0)}
+ 8400.2n {vdd*bit(pick(24),0)} 8750n {vdd*bit(pick(24),0)} 8750.2n {vdd*bit(pick(25),0)} 9100n {vdd*bit(pick(25),0)}
+ 9100.2n {vdd*bit(pick(26),0)} 9450n {vdd*bit(pick(26),0)} 9450.2n {vdd*bit(pick(27),0)} 9800n {vdd*bit(pick(27),0)}
+ 9800.2n {vdd*bit(pick(28),0)} 10150n {vdd*bit(pick(28),0)} 10150.2n {vdd*bit(pick(29),0)} 10500n {vdd*bit(pick(29),0)}
+ 10500.2n {vdd*bit(pick(30),0)} 10850n {vdd*bit(pick(30),0)} 10850.2n {vdd*bit(pick(31),0)} 11200n {vdd*bit(pick(31),0)})
Vt1 trim1 0 pwl(0 {vdd*bit(pick(0),1)} 350n {vdd*bit(pick(0),1)} 350.2n {vdd*bit(pick(1),1)} 700n {vdd*bit(pick(1),1)}
+ 700.2n {vdd*bit(pick(2),1)} 1050n {vdd*bit(pick(2),1)} 1050.2n {vdd*bit(pick(3),1)} 1400n {vdd*bit(pick(3),1)}
+ 1400.2n {vdd*bit(pick(4),1)} 1750n {vdd*bit(pick(4),1)} 1750.2n {vdd*bit(pick(5),1)} 2100n {vdd*bit(pick(5),1)}
+ 2100.2n {vdd*bit(pick(6),1)} 2450n {vdd*bit(pick(6),1)} 2450.2n {vdd*bit(pick(7),1)} 2800n {vdd*bit(pick(7),1)}
+ 2800.2n {vdd*bit(pick(8),1)} 3150n {vdd*bit(pick(8),1)} 3150.2n {vdd*bit(pick(9),1)} 3500n {vdd*bit(pick(9),1)}
+ 3500.2n {vdd*bit(pick(10),1)} 3850n {vdd*bit(pick(10),1)} 3850.2n {vdd*bit(pick(11),1)} 4200n {vdd*bit(pick(11),1)}
+ 4200.2n {vdd*bit(pick(12),1)} 4550n {vdd*bit(pick(12),1)} 4550.2n {vdd*bit(pick(13),1)} 4900n {vdd*bit(pick(13),1)}
+ 4900.2n {vdd*bit(pick(14),1)} 5250n {vdd*bit(pick(14),1)} 5250.2n {vdd*bit(pick(15),1)} 5600n {vdd*bit(pick(15),1)}
+ 5600.2n {vdd*bit(pick(16),1)} 5950n {vdd*bit(pick(16),1)} 5950.2n {vdd*bit(pick(17),1)} 6300n {vdd*bit(pick(17),1)}
+ 6300.2n {vdd*bit(pick(18),1)} 6650n {vdd*bit(pick(18),1)} 6650.2n {vdd*bit(pick(19),1)} 7000n {vdd*bit(pick(19),1)}
+ 7000.2n {vdd*bit(pick(20),1)} 7350n {vdd*bit(pick(20),1)} 7350.2n {vdd*bit(pick(21),1)} 7700n {vdd*bit(pick(21),1)}
+ 7700.2n {vdd*bit(pick(22),1)} 8050n {vdd*bit(pick(22),1)} 8050.2n {vdd*bit(pick(23),1)} 8400n {vdd*bit(pick(23),1)}
+ 8400.2n {vdd*bit(pick(24),1)} 8750n {vdd*bit(pick(24),1)} 8750.2n {vdd*bit(pick(25),1)} 9100n {vdd*bit(pick(25),1)}
+ 9100.2n {vdd*bit(pick(26),1)} 9450n {vdd*bit(pick(26),1)} 9450.2n {vdd*bit(pick(27),1)} 9800n {vdd*bit(pick(27),1)}
+ 9800.2n {vdd*bit(pick(28),1)} 10150n {vdd*bit(pick(28),1)} 10150.2n {vdd*bit(pick(29),1)} 10500n {vdd*bit(pick(29),1)}
+ 10500.2n {vdd*bit(pick(30),1)} 10850n {vdd*bit(pick(30),1)} 10850.2n {vdd*bit(pick(31),1)} 11200n {vdd*bit(pick(31),1)})
Vt2 trim2 0 pwl(0 {vdd*bit(pick(0),2)} 350n {vdd*bit(pick(0),2)} 350.2n {vdd*bit(pick(1),2)} 700n {vdd*bit(pick(1),2)}
+ 700.2n {vdd*bit(pick(2),2)} 1050n {vdd*bit(pick(2),2)} 1050.2n {vdd*bit(pick(3),2)} 1400n {vdd*bit(pick(3),2)}
+ 1400.2n {vdd*bit(pick(4),2)} 1750n {vdd*bit(pick(4),2)} 1750.2n {vdd*bit(pick(5),2)} 2100n {vdd*bit(pick(5),2)}
+ 2100.2n {vdd*bit(pick(6),2)} 2450n {vdd*bit(pick(6),2)} 2450.2n {vdd*bit(pick(7),2)} 2800n {vdd*bit(pick(7),2)}
+ 2800.2n {vdd*bit(pick(8),2)} 3150n {vdd*bit(pick(8),2)} 3150.2n {vdd*bit(pick(9),2)} 3500n {vdd*bit(pick(9),2)}
+ 3500.2n {vdd*bit(pick(10),2)} 3850n {vdd*bit(pick(10),2)} 3850.2n {vdd*bit(pick(11),2)} 4200n {vdd*bit(pick(11),2)}
+ 4200.2n {vdd*bit(pick(12),2)} 4550n {vdd*bit(pick(12),2)} 4550.2n {vdd*bit(pick(13),2)} 4900n {vdd*bit(pick(13),2)}
+ 4900.2n {vdd*bit(pick(14),2)} 5250n {vdd*bit(pick(14),2)} 5250.2n {vdd*bit(pick(15),2)} 5600n {vdd*bit(pick(15),2)}
+ 5600.2n {vdd*bit(pick(16),2)} 5950n {vdd*bit(pick(16),2)} 5950.2n {vdd*bit(pick(17),2)} 6300n {vdd*bit(pick(17),2)}
+ 6300.2n {vdd*bit(pick(18),2)} 6650n {vdd*bit(pick(18),2)} 6650.2n {vdd*bit(pick(19),2)} 7000n {vdd*bit(pick(19),2)}
+ 7000.2n {vdd*bit(pick(20),2)} 7350n {vdd*bit(pick(20),2)} 7350.2n {vdd*bit(pick(21),2)} 7700n {vdd*bit(pick(21),2)}
+ 7700.2n {vdd*bit(pick(22),2)} 8050n {vdd*bit(pick(22),2)} 8050.2n {vdd*bit(pick(23),2)} 8400n {vdd*bit(pick(23),2)}
+ 8400.2n {vdd*bit(pick(24),2)} 8750n {vdd*bit(pick(24),2)} 8750.2n {vdd*bit(pick(25),2)} 9100n {vdd*bit(pick(25),2)}
+ 9100.2n {vdd*bit(pick(26),2)} 9450n {vdd*bit(pick(26),2)} 9450.2n {vdd*bit(pick(27),2)} 9800n {vdd*bit(pick(27),2)}
+ 9800.2n {vdd*bit(pick(28),2)} 10150n {vdd*bit(pick(28),2)} 10150.2n {vdd*bit(pick(29),2)} 10500n {vdd*bit(pick(29),2)}
+ 10500.2n {vdd*bit(pick(30),2)} 10850n {vdd*bit(pick(30),2)} 10850.2n {vdd*bit(pick(31),2)} 11200n {vdd*bit(pick(31),2)})
Vt3 trim3 0 pwl(0 {vdd*bit(pick(0),3)} 350n {vdd*bit(pick(0),3)} 350.2n {vdd*bit(pick(1),3)} 700n {vdd*bit(pick(1),3)}
+ 700.2n {vdd*bit(pick(2),3)} 1050n {vdd*bit(pick(2),3)} 1050.2n {vdd*bit(pick(3),3)} 1400n {vdd*bit(pick(3),3)}
+ 1400.2n {vdd*bit(pick(4),3)} 1750n {vdd*bit(pick(4),3)} 1750.2n {vdd*bit(pick(5),3)} 2100n {vdd*bit(pick(5),3)}
+ 2100.2n {vdd*bit(pick(6),3)} 2450n {vdd*bit(pick(6),3)} 2450.2n {vdd*bit(pick(7),3)} 2800n {vdd*bit(pick(7),3)}
+ 2800.2n {vdd*bit(pick(8),3)} 3150n {vdd*bit(pick(8),3)} 3150.2n {vdd*bit(pick(9),3)} 3500n {vdd*bit(pick(9),3)}
+ 3500.2n {vdd*bit(pick(10),3)} 3850n {vdd*bit(pick(10),3)} 3850.2n {vdd*bit(pick(11),3)} 4200n {vdd*bit(pick(11),3)}
+ 4200.2n {vdd*bit(pick(12),3)} 4550n {vdd*bit(pick(12),3)} 4550.2n {vdd*bit(pick(13),3)} 4900n {vdd*bit(pick(13),3)}
+ 4900.2n {vdd*bit(pick(14),3)} 5250n {vdd*bit(pick(14),3)} 5250.2n {vdd*bit(pick(15),3)} 5600n {vdd*bit(pick(15),3)}
+ 5600.2n {vdd*bit(pick(16),3)} 5950n {vdd*bit(pick(16),3)} 5950.2n {vdd*bit(pick(17),3)} 6300n {vdd*bit(pick(17),3)}
+ 6300.2n {vdd*bit(pick(18),3)} 6650n {vdd*bit(pick(18),3)} 6650.2n {vdd*bit(pick(19),3)} 7000n {vdd*bit(pick(19),3)}
+ 7000.2n {vdd*bit(pick(20),3)} 7350n {vdd*bit(pick(20),3)} 7350.2n {vdd*bit(pick(21),3)} 7700n {vdd*bit(pick(21),3)}
+ 7700.2n {vdd*bit(pick(22),3)} 8050n {vdd*bit(pick(22),3)} 8050.2n {vdd*bit(pick(23),3)} 8400n {vdd*bit(pick(23),3)}
+ 8400.2n {vdd*bit(pick(24),3)} 8750n {vdd*bit(pick(24),3)} 8750.2n {vdd*bit(pick(25),3)} 9100n {vdd*bit(pick(25),3)}
+ 9100.2n {vdd*bit(pick(26),3)} 9450n {vdd*bit(pick(26),3)} 9450.2n {vdd*bit(pick(27),3)} 9800n {vdd*bit(pick(27),3)}
+ 9800.2n {vdd*bit(pick(28),3)} 10150n {vdd*bit(pick(28),3)} 10150.2n {vdd*bit(pick(29),3)} 10500n {vdd*bit(pick(29),3)}
+ 10500.2n {vdd*bit(pick(30),3)} 10850n {vdd*bit(pick(30),3)} 10850.2n {vdd*bit(pick(31),3)} 11200n {vdd*bit(pick(31),3)})
Vt4 trim4 0 pwl(0 {vdd*bit(pick(0),4)} 350n {vdd*bit(pick(0),4)} 350.2n {vdd*bit(pick(1),4)} 700n {vdd*bit(pick(1),4)}
+ 700.2n {vdd*bit(pick(2),4)} 1050n {vdd*bit(pick(2),4)} 1050.2n {vdd*bit(pick(3),4)} 1400n {vdd*bit(pick(3),4)}
+ 1400.2n {vdd*bit(pick(4),4)} 1750n {vdd*bit(pick(4),4)} 1750.2n {vdd*bit(pick(5),4)} 2100n {vdd*bit(pick(5),4)}
+ 2100.2n {vdd*bit(pick(6),4)} 2450n {vdd*bit(pick(6),4)} 2450.2n {vdd*bit(pick(7),4)} 2800n {vdd*bit(pick(7),4)}
+ 2800.2n {vdd*bit(pick(8),4)} 3150n {vdd*bit(pick(8),4)} 3150.2n {vdd*bit(pick(9),4)} 3500n {vdd*bit(pick(9),4)}
+ 3500.2n {vdd*bit(pick(10),4)} 3850n {vdd*bit(pick(10),4)} 3850.2n {vdd*bit(pick(11),4)} 4200n {vdd*bit(pick(11),4)}
+ 4200.2n {vdd*bit(pick(12),4)} 4550n {vdd*bit(pick(12),4)} 4550.2n {vdd*bit(pick(13),4)} 4900n {vdd*bit(pick(13),4)}
+ 4900.2n {vdd*bit(pick(14),4)} 5250n {vdd*bit(pick(14),4)} 5250.2n {vdd*bit(pick(15),4)} 5600n {vdd*bit(pick(15),4)}
+ 5600.2n {vdd*bit(pick(16),4)} 5950n {vdd*bit(pick(16),4)} 5950.2n {vdd*bit(pick(17),4)} 6300n {vdd*bit(pick(17),4)}
+ 6300.2n {vdd*bit(pick(18),4)} 6650n {vdd*bit(pick(18),4)} 6650.2n {vdd*bit(pick(19),4)} 7000n {vdd*bit(pick(19),4)}
+ 7000.2n {vdd*bit(pick(20),4)} 7350n {vdd*bit(pick(20),4)} 7350.2n {vdd*bit(pick(21),4)} 7700n {vdd*bit(pick(21),4)}
+ 7700.2n {vdd*bit(pick(22),4)} 8050n {vdd*bit(pick(22),4)} 8050.2n {vdd*bit(pick(23),4)} 8400n {vdd*bit(pick(23),4)}
+ 8400.2n {vdd*bit(pick(24),4)} 8750n {vdd*bit(pick(24),4)} 8750.2n {vdd*bit(pick(25),4)} 9100n {vdd*bit(pick(25),4)}
+ 9100.2n {vdd*bit(pick(26),4)} 9450n {vdd*bit(pick(26),4)} 9450.2n {vdd*bit(pick(27),4)} 9800n {vdd*bit(pick(27),4)}
+ 9800.2n {vdd*bit(pick(28),4)} 10150n {vdd*bit(pick(28),4)} 10150.2n {vdd*bit(pick(29),4)} 10500n {vdd*bit(pick(29),4)}
+ 10500.2n {vdd*bit(pick(30),4)} 10850n {vdd*bit(pick(30),4)} 10850.2n {vdd*bit(pick(31),4)} 11200n {vdd*bit(pick(31),4)})

* Enable through a cell buffer for a real edge
Ven en_src 0 pulse(0 {vdd} 20n 200p 200p 100u 200u)
Xen en_src 0 0 vdrv vdrv vco_en sky130_fd_sc_hd__buf_2

* DUT
Xbias vmid bias_ref bias_ref ib_vco ib_cp ib_buf vdd 0 bias
Xvco vctrl vmid trim4 trim3 trim2 trim1 trim0 vco_en ib_vco vco_out tap vdd 0 vco

* Pump and buffer reference diodes
Xcpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbud ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Loads, PFD, divider and clock gate on vco_out, one flip-flop on tap
Cout vco_out 0 20f
Ctap tap 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(Vdd)

* Sweep every code at vmid
tran 50p 11200n
wrdata sweep.txt v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(Vdd)

* Pick the code nearest 27.12 MHz from three periods of each
let vhalf = v(vmid)[0]
let best = 0
let error = 1e9
let j = 0
while j < 32
  let start = j*350e-9 + 150e-9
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
tran 50p 1100n
wrdata tune.txt v(vco_out) v(tap) v(vco_en) v(vctrl) v(vmid) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(Vdd)
quit
.endc
.end
