* Charge-pump buffer bench: loop gain over the control range and pump currents

* supplies
Vdd vdd 0 {vdd}
Vsup vdd vdda 0

* buffer with its loop opened for ac only, pump idle as its load
Vctl vctl 0 dc 0.9
Xbuf vctl vbuf vfb ibb vdda 0 cp_buffer
Lbreak vbuf vfb 1G
Cbreak vfb vinject 1
Vinject vinject 0 dc 0 ac 1
Xcp 0 vdd 0 vdd vctl vbuf ibc vdda 0 charge_pump
Ibb ibb 0 2.5u
Ibc ibc 0 2.5u

* pump with up held on, into a held control voltage
Vhold hold 0 0.9
Vmu hold vup 0
Xbu vup bufu bufu ibbu vdd 0 cp_buffer
Xcu vdd 0 0 vdd vup bufu ibcu vdd 0 charge_pump
Ibbu ibbu 0 2.5u
Ibcu ibcu 0 2.5u

* pump with down held on
Vmd hold vdn 0
Xbd vdn bufd bufd ibbd vdd 0 cp_buffer
Xcd 0 vdd vdd 0 vdn bufd ibcd vdd 0 charge_pump
Ibbd ibbd 0 2.5u
Ibcd ibcd 0 2.5u

.control
set num_threads=1

* report the idle supply current and the follower offset
op
let idd_ua = i(vsup) * 1e6
let offset_mv = (v(vbuf) - v(vctl)) * 1e3
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* Loop gain is the return ratio at the feedback input
alter vctl dc=0.6
ac dec 40 10 1g
let loop = -v(vbuf) / v(vfb)
let loopdb = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac ugf_low when loopdb=0
meas ac pm_low_deg find margin when loopdb=0
meas ac gain_low_db find loopdb at=10

alter vctl dc=0.9
ac dec 40 10 1g
let loop = -v(vbuf) / v(vfb)
let loopdb = db(loop)
let margin = 180 + 180 / pi * cph(loop)
meas ac ugf_mid when loopdb=0
meas ac pm_mid_deg find margin when loopdb=0
meas ac gain_mid_db find loopdb at=10

alter vctl dc=1.2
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

* sweep the held control voltage for the pump currents
dc vhold 0.6 1.2 0.3
let iup = -i(vmu) * 1e6
let idn = i(vmd) * 1e6
let mismatch = 100 * abs(iup - idn) / ((iup + idn) / 2)
let mismatch_pct = vecmax(mismatch)
let iup_ua = iup[1]
let idn_ua = idn[1]
print iup idn
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
quit
.endc

.end
