buffer block bench, unity gain into the output and band-pass loads
vdd vdd 0 {vdd}

* supply ripple, sensing and common mode
vripple vdd_dut vdd dc 0 ac 0
vsense vdd_dut vdd_sense dc 0
vcm vcm 0 {vdd/2}

* Cf as circuits/spelf.sp draws it, the kit's cap_cmim with its bottom plate on the buffer side
.param cf_side=25.2u

* input around vcm, shared by both closed-loop copies
vsig sig vcm dc 0 ac 1

* loads as in the filter: R or R2 and Rq into virtual grounds, the cmfb sense (100 kOhm, 0.3 pF),
* cf, 2 pF at the output, bottom plates and wiring

* closed loop, output load
xclosed_out sig out_cl_out out_cl_out vdd_dut 0 bias_cl_out buffer
ibias_cl_out bias_cl_out 0 10u
rload_cl_out out_cl_out vcm 8k
xcfeed_cl_out vcm out_cl_out cap_cmim w={cf_side} l={cf_side}
cbottom_cl_out out_cl_out 0 9f
rsense_cl_out out_cl_out vcm 100k
csense_cl_out out_cl_out vcm 0.3p
cload_cl_out out_cl_out 0 2p
cwire_cl_out out_cl_out 0 0.11p

* closed loop, band-pass load
xclosed_bp sig out_cl_bp out_cl_bp vdd_sense 0 bias_cl_bp buffer
ibias_cl_bp bias_cl_bp 0 10u
rload2_cl_bp out_cl_bp vcm 8k
rloadq_cl_bp out_cl_bp vcm 5.66k
rsense_cl_bp out_cl_bp vcm 100k
csense_cl_bp out_cl_bp vcm 0.3p
cwire_cl_bp out_cl_bp 0 0.13p

* open loop, both loads
* a 1 MH inductor closes the loop at dc and a 1 F capacitor injects the test signal,
* so the open-loop copies keep the unity-gain operating point
vtest test 0 dc 0 ac 0

xopen_out vcm inn_ol_out out_ol_out vdd_dut 0 bias_ol_out buffer
ibias_ol_out bias_ol_out 0 10u
lbreak_ol_out out_ol_out inn_ol_out 1e6
cbreak_ol_out inn_ol_out test 1
rload_ol_out out_ol_out vcm 8k
xcfeed_ol_out vcm out_ol_out cap_cmim w={cf_side} l={cf_side}
cbottom_ol_out out_ol_out 0 9f
rsense_ol_out out_ol_out vcm 100k
csense_ol_out out_ol_out vcm 0.3p
cload_ol_out out_ol_out 0 2p
cwire_ol_out out_ol_out 0 0.11p

xopen_bp vcm inn_ol_bp out_ol_bp vdd_dut 0 bias_ol_bp buffer
ibias_ol_bp bias_ol_bp 0 10u
lbreak_ol_bp out_ol_bp inn_ol_bp 1e6
cbreak_ol_bp inn_ol_bp test 1
rload2_ol_bp out_ol_bp vcm 8k
rloadq_ol_bp out_ol_bp vcm 5.66k
rsense_ol_bp out_ol_bp vcm 100k
csense_ol_bp out_ol_bp vcm 0.3p
cwire_ol_bp out_ol_bp 0 0.13p

.control

* operating point
op
let idd_ma = i(vsense)*1e3
let input_offset_mv = (v(out_cl_bp) - v(sig))*1e3
let iq_out_ua = @n.xclosed_bp.xout_n.nsg13_hv_nmos[ids]*1e6
echo "idd_ma = $&idd_ma"
echo "input_offset_mv = $&input_offset_mv"
echo "iq_out_ua = $&iq_out_ua"

* loop gain
alter @vtest[acmag] = 1
alter @vsig[acmag] = 0
ac dec 20 10 10g
let loop_out = -v(out_ol_out)/v(inn_ol_out)
let loop_bp = -v(out_ol_bp)/v(inn_ol_bp)
let loop_mag_out = mag(loop_out)
let loop_mag_bp = mag(loop_bp)
let loop_phase_out = 180/pi*cph(loop_out)
let loop_phase_bp = 180/pi*cph(loop_bp)
meas ac loop_gain_out find loop_mag_out at=100
meas ac loop_gain_bp find loop_mag_bp at=100
meas ac ugf_out_hz when loop_mag_out=1
meas ac ugf_bp_hz when loop_mag_bp=1
meas ac ugf_phase_out_deg find loop_phase_out when loop_mag_out=1
meas ac ugf_phase_bp_deg find loop_phase_bp when loop_mag_bp=1
let pm_out_deg = 180 + ugf_phase_out_deg
let pm_bp_deg = 180 + ugf_phase_bp_deg
echo "pm_out_deg = $&pm_out_deg"
echo "pm_bp_deg = $&pm_bp_deg"

* closed loop
* the delay comes from the phase at 2 MHz, far below the closed-loop bandwidth
alter @vtest[acmag] = 0
alter @vsig[acmag] = 1
ac dec 20 10 10g
let closed_out = v(out_cl_out)/v(sig, vcm)
let closed_bp = v(out_cl_bp)/v(sig, vcm)
let closed_mag_out = mag(closed_out)
let closed_mag_bp = mag(closed_bp)
let closed_phase_out = cph(closed_out)
let closed_phase_bp = cph(closed_bp)
meas ac closed_gain_out find closed_mag_out at=100
meas ac closed_gain_bp find closed_mag_bp at=100
meas ac closed_phase_out_rad find closed_phase_out at=2e6
meas ac closed_phase_bp_rad find closed_phase_bp at=2e6
meas ac closed_peak_out max closed_mag_out
meas ac closed_peak_bp max closed_mag_bp
meas ac bandwidth_out_hz when closed_mag_out=0.7071 fall=1
meas ac bandwidth_bp_hz when closed_mag_bp=0.7071 fall=1
let delay_out_ns = -closed_phase_out_rad/(2*pi*2e6)*1e9
let delay_bp_ns = -closed_phase_bp_rad/(2*pi*2e6)*1e9
let gain_error_out_pct = (1 - closed_gain_out)*100
let gain_error_bp_pct = (1 - closed_gain_bp)*100
let peaking_out_db = 20*log10(closed_peak_out)
let peaking_bp_db = 20*log10(closed_peak_bp)
echo "delay_out_ns = $&delay_out_ns"
echo "delay_bp_ns = $&delay_bp_ns"
echo "gain_error_out_pct = $&gain_error_out_pct"
echo "gain_error_bp_pct = $&gain_error_bp_pct"
echo "peaking_out_db = $&peaking_out_db"
echo "peaking_bp_db = $&peaking_bp_db"

* supply gain at 1 MHz
alter @vsig[acmag] = 0
alter @vripple[acmag] = 1
ac lin 1 1meg 1meg
let psr_out_db = db(v(out_cl_out)/v(vdd_dut))
let psr_bp_db = db(v(out_cl_bp)/v(vdd_dut))
let psr_db = psr_out_db
if psr_bp_db > psr_db
  let psr_db = psr_bp_db
end
echo "psr_out_db = $&psr_out_db"
echo "psr_bp_db = $&psr_bp_db"
echo "psr_db = $&psr_db"

* swing at 3.0 V
* walk out from vcm in both directions until the incremental gain leaves 1 +- 1 %
alter @vdd[dc] = 3.0
alter @vcm[dc] = 1.5
dc vsig -1.0 1.0 0.005
let slope_out = deriv(v(out_cl_out))
let slope_bp = deriv(v(out_cl_bp))
let level_out = v(out_cl_out)
let level_bp = v(out_cl_bp)
let last = length(slope_bp) - 1
let centre = floor(last/2)

let k = centre
while k < last
  if abs(slope_out[k] - 1) > 0.01
    break
  end
  let k = k + 1
end
let swing_out_mv = (level_out[k - 1] - 1.5)*1e3
let k = centre
while k > 0
  if abs(slope_out[k] - 1) > 0.01
    break
  end
  let k = k - 1
end
if (1.5 - level_out[k + 1])*1e3 < swing_out_mv
  let swing_out_mv = (1.5 - level_out[k + 1])*1e3
end

let k = centre
while k < last
  if abs(slope_bp[k] - 1) > 0.01
    break
  end
  let k = k + 1
end
let swing_bp_mv = (level_bp[k - 1] - 1.5)*1e3
let k = centre
while k > 0
  if abs(slope_bp[k] - 1) > 0.01
    break
  end
  let k = k - 1
end
if (1.5 - level_bp[k + 1])*1e3 < swing_bp_mv
  let swing_bp_mv = (1.5 - level_bp[k + 1])*1e3
end

echo "swing_out_mv = $&swing_out_mv"
echo "swing_bp_mv = $&swing_bp_mv"
.endc
.end
