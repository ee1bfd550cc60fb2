servo block bench, with the filter's dc transresistance from trim current to band-pass node
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias bias 0 10u

* Z2 to the band-pass node at code 8, R2 over alpha (64 kOhm a side), and an offset voltage
* that opens the loop for the range sweep while closed is 0
.param transres=64k
vclosed closed 0 dc 1
voffset offset 0 dc 0
btrim_p bpp 0 v = v(vcm) + v(offset)/2 - v(closed)*transres*(i(vzp) - i(vzn))/2
btrim_n bpn 0 v = v(vcm) - v(offset)/2 + v(closed)*transres*(i(vzp) - i(vzn))/2

* Z nodes held at vcm, the meters read the current that the servo sinks
vzp vcm zp dc 0
vzn vcm zn dc 0
* differential noise current over sqrt 2, which reads a source at one Z node at its own value
* and one that drives both Z nodes in antiphase at twice its power
hnoise_p noise noise_mid vzp 0.7071
hnoise_n noise_mid 0 vzn -0.7071

xservo bpp bpn out ctl zp zn vcm vdd 0 bias servo
vprobe out ctl dc 0 ac 0

.control

* operating point, loop closed
op
let idd_ua = (-i(vdd) + 10u)*1e6
let sink_p_ua = i(vzp)*1e6
let sink_n_ua = i(vzn)*1e6
let out_v = v(out) - v(vcm)
echo "idd_ua = $&idd_ua"
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
echo "out_from_vcm_v = $&out_v"

* loop gain at code 8, opened at ctl
alter vprobe acmag = 1
ac dec 20 1 1meg
let loop = -v(out)/v(ctl)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_dc find loop_mag at=1
meas ac ugf_c8_hz when loop_mag=1
meas ac ugf_phase_deg find loop_phase when loop_mag=1
let pm_deg = 180 + ugf_phase_deg
echo "pm_deg = $&pm_deg"

* noise current into the Z nodes, differential
alter vprobe acmag = 0
noise v(noise) vprobe lin 2 10k 100k
setplot noise1
let noise_z_10k_pa = onoise_spectrum[0]*1e12
let noise_z_100k_pa = onoise_spectrum[1]*1e12
echo "noise_z_10k_pa = $&noise_z_10k_pa"
echo "noise_z_100k_pa = $&noise_z_100k_pa"
setplot const

* trim range, loop open, band-pass offset swept
alter vclosed dc = 0
dc voffset -0.2 0.2 0.01
let trim_ua = (i(vzp) - i(vzn))/2*1e6
let trim_max_ua = maximum(trim_ua)
let trim_min_ua = minimum(trim_ua)
echo "trim_max_ua = $&trim_max_ua"
echo "trim_min_ua = $&trim_min_ua"
.endc
.end
