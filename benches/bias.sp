Bias reference loop gain and output currents

Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}

* Loop opened for ac only at the OTA's feedback input
Xbias vmid vref vfb ib_vco ib_cp ib_buf vdd 0 bias
Lbreak vref vfb 1G
Cbreak vfb vinject 1
Vinject vinject 0 dc 0 ac 1

* Sinks held where the consumers' diodes sit
Vcp ib_cp 0 {vdd-0.75}
Vbuf ib_buf 0 {vdd-0.75}
Vvco ib_vco 0 {vdd-0.75}

.control
set num_threads=1

* Report the sink currents
op
let icp_ua = -i(vcp) * 1e6
let ibuf_ua = -i(vbuf) * 1e6
let ivco_ua = -i(vvco) * 1e6
echo "icp_ua = $&icp_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "ivco_ua = $&ivco_ua"

* Take the margin from the phase lost between low frequency and unity gain
ac dec 40 10 1g
let loop = -v(vref) / v(vfb)
let loopdb = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf_hz when loopdb=0
meas ac phase_ugf find phase when loopdb=0
meas ac phase_dc find phase at=10
meas ac dc_gain_db find loopdb at=10
let phase_margin_deg = 180 - (phase_dc - phase_ugf)
echo "phase_margin_deg = $&phase_margin_deg"
quit
.endc
.end
