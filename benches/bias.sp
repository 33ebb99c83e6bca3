Bias reference loop gain, headroom and sink currents

Vdd vdd 0 {vdd}
Vbias_supply vdd_bias vdd 0

* Loop opened for ac only at the OTA's feedback input
Xbias vref vfb ib_vco ib_cp ib_buf vdd_bias 0 bias
Lbreak vref vfb 1G
Cbreak vfb vinject 1
Vinject vinject 0 dc 0 ac 1

* Sinks into the pump, buffer and VCO, each through an ammeter
Vicp ib_cp ib_cp_load 0
Vibuf ib_buf ib_buf_load 0
Vivco ib_vco ib_vco_load 0

* Consumers as in the search, the precharge holding vctrl, C1 and vmid, pump idle, ring stopped
Xmidrail vdd vdd vmid vctrl c1top vdd 0 midrail
Xfilter vctrl c1top vdd 0 loop_filter
Xpump 0 vdd 0 vdd vctrl vbuf ib_cp_load vdd 0 charge_pump
Xbuffer vctrl vbuf vbuf ib_buf_load vdd 0 cp_buffer
Xvco vctrl vmid 0 0 0 0 0 0 ib_vco_load vco_out tap vdd 0 vco
Cout vco_out 0 20f
Ctap tap 0 5f

.control
set num_threads=1

* Report the sink currents, the follower's and the OTA's headroom and the block's own current
op
let icp_ua = -i(vicp) * 1e6
let ibuf_ua = -i(vibuf) * 1e6
let ivco_ua = -i(vivco) * 1e6
let follower_vsd_v = v(vref) - v(xbias.nd)
let ota_output_v = v(xbias.g)
let reference_error_mv = (v(vref) - v(xbias.half)) * 1e3
let idd_ua = -i(vbias_supply) * 1e6
echo "icp_ua = $&icp_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "ivco_ua = $&ivco_ua"
echo "follower_vsd_v = $&follower_vsd_v"
echo "ota_output_v = $&ota_output_v"
echo "reference_error_mv = $&reference_error_mv"
echo "idd_ua = $&idd_ua"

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
