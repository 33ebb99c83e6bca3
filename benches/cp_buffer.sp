* Charge-pump buffer bench: loop gain over the control range and pump currents

* supplies, the pump and buffer on their own source
Vdd vdd 0 {vdd}
Vsup vdd vdda 0
.csparam supply = {vdd}

* bias block feeding the pump and the buffer
* Its VCO sink goes straight to vdd, because no VCO is needed here.
Xbias bias_ref bias_ref vdd ib_cp ib_buf vdd 0 bias

* control voltage held for the sweeps, through an ammeter
Vhold hold 0 dc 0.9
Vmeter hold vctl 0

* buffer with its loop opened for ac only
Xbuf vctl vbuf vfb ib_buf vdda 0 cp_buffer
Lbreak vbuf vfb 1G
Cbreak vfb vinject 1
Vinject vinject 0 dc 0 ac 1

* pump, idle at first, its switches set by static levels
Vup up 0 dc 0
Vupb upb 0 dc {vdd}
Vdn dn 0 dc 0
Vdnb dnb 0 dc {vdd}
Xcp up upb dn dnb vctl vbuf ib_cp vdda 0 charge_pump

.control
set num_threads=1

* report the idle supply current and the follower offset
op
let idd_ua = i(vsup) * 1e6
let offset_mv = (v(vbuf) - v(vctl)) * 1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* Loop gain is the return ratio at the feedback input
alter vhold dc=0.6
ac dec 40 10 1g
let loop = -v(vbuf) / v(vfb)
let loopdb = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac ugf_low when loopdb=0
meas ac pm_low_deg find margin when loopdb=0
meas ac gain_low_db find loopdb at=10

alter vhold dc=0.9
ac dec 40 10 1g
let loop = -v(vbuf) / v(vfb)
let loopdb = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac ugf_mid when loopdb=0
meas ac pm_mid_deg find margin when loopdb=0
meas ac gain_mid_db find loopdb at=10

alter vhold dc=1.2
ac dec 40 10 1g
let loop = -v(vbuf) / v(vfb)
let loopdb = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac ugf_high when loopdb=0
meas ac pm_high_deg find margin when loopdb=0
meas ac gain_high_db find loopdb at=10

* take the worst of the three levels
let pms = vector(3)
let pms[0] = ac1.pm_low_deg
let pms[1] = ac2.pm_mid_deg
let pms[2] = ac3.pm_high_deg
let phase_margin_deg = vecmin(pms)
echo "phase_margin_deg = $&phase_margin_deg"
let ugfs = vector(3)
let ugfs[0] = ac1.ugf_low
let ugfs[1] = ac2.ugf_mid
let ugfs[2] = ac3.ugf_high
let ugf_mhz = vecmin(ugfs) / 1e6
echo "ugf_mhz = $&ugf_mhz"
let gains = vector(3)
let gains[0] = ac1.gain_low_db
let gains[1] = ac2.gain_mid_db
let gains[2] = ac3.gain_high_db
let dc_gain_db = vecmin(gains)
echo "dc_gain_db = $&dc_gain_db"

* sweep the held control voltage with up on, then with down on
* Both currents come from the one pump, whose up source and down sink mirror the same diode as in the core.
alter vup dc=$&supply
alter vupb dc=0
dc vhold 0.6 1.2 0.3
set upplot = $curplot
let iup = -i(vmeter) * 1e6

alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
dc vhold 0.6 1.2 0.3
let idn = i(vmeter) * 1e6

let mismatch = 100 * abs({$upplot}.iup - idn) / (({$upplot}.iup + idn) / 2)
let mismatch_pct = vecmax(mismatch)
let iup_ua = {$upplot}.iup[1]
let idn_ua = idn[1]
print {$upplot}.iup idn
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
quit
.endc

.end
