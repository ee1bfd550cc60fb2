* run at ss, 3 V, -20 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear maxord=2
.temp -20
.param vdd=3.0
.param vdd_core=1.08
.include cells.spice
vdd vdd 0 {vdd}
vripple vdd_dut vdd dc 0 ac 0
vcm vcm 0 {vdd/2}
vsense vdd_dut vdd_sense dc 0
vsig sig vcm dc 0 ac 1
xclosed_out sig out_cl_out out_cl_out vdd_dut 0 bias_cl_out buffer
ibias_cl_out bias_cl_out 0 10u
rload_cl_out out_cl_out vcm 8k
cfeed_cl_out out_cl_out vcm 0.3p
rsense_cl_out out_cl_out vcm 100k
cload_cl_out out_cl_out 0 2p
xclosed_bp sig out_cl_bp out_cl_bp vdd_sense 0 bias_cl_bp buffer
ibias_cl_bp bias_cl_bp 0 10u
rload2_cl_bp out_cl_bp vcm 8k
rloadq_cl_bp out_cl_bp vcm 5.66k
rsense_cl_bp out_cl_bp vcm 100k
vtest test 0 dc 0 ac 0
xopen_out vcm inn_ol_out out_ol_out vdd_dut 0 bias_ol_out buffer
ibias_ol_out bias_ol_out 0 10u
lbreak_ol_out out_ol_out inn_ol_out 1e6
cbreak_ol_out inn_ol_out test 1
rload_ol_out out_ol_out vcm 8k
cfeed_ol_out out_ol_out vcm 0.3p
rsense_ol_out out_ol_out vcm 100k
cload_ol_out out_ol_out 0 2p
xopen_bp vcm inn_ol_bp out_ol_bp vdd_dut 0 bias_ol_bp buffer
ibias_ol_bp bias_ol_bp 0 10u
lbreak_ol_bp out_ol_bp inn_ol_bp 1e6
cbreak_ol_bp inn_ol_bp test 1
rload2_ol_bp out_ol_bp vcm 8k
rloadq_ol_bp out_ol_bp vcm 5.66k
rsense_ol_bp out_ol_bp vcm 100k
.control
set wr_singlescale
op
let idd = i(vsense)*1e3
let offset = (v(out_cl_bp) - v(sig))*1e3
echo "idd_ma = $&idd"
echo "offset_mv = $&offset"
print v(xclosed_bp.tail) v(xclosed_bp.fold_out) v(xclosed_bp.fold_mirror) v(xclosed_bp.gate_p) v(xclosed_bp.gate_n) v(xclosed_bp.mirror_gate) v(xclosed_bp.sink_out) v(xclosed_bp.pcasc) v(xclosed_bp.ncasc) v(xclosed_bp.abp) v(xclosed_bp.abn) v(bias_cl_bp) v(out_cl_bp)
print @n.xclosed_bp.xout_p.nsg13_hv_pmos[ids] @n.xclosed_bp.xout_n.nsg13_hv_nmos[ids] @n.xclosed_bp.xab_p.nsg13_hv_pmos[ids] @n.xclosed_bp.xab_n.nsg13_hv_nmos[ids] @n.xclosed_bp.xtail.nsg13_hv_nmos[ids] @n.xclosed_bp.xpcasc_out.nsg13_hv_pmos[ids]
print @n.xclosed_bp.xout_p.nsg13_hv_pmos[gm] @n.xclosed_bp.xout_n.nsg13_hv_nmos[gm] @n.xclosed_bp.xinput_pos.nsg13_hv_nmos[gm]
alter @vtest[acmag] = 1
alter @vsig[acmag] = 0
ac dec 20 10 10g
let loop_out = -v(out_ol_out)/v(inn_ol_out)
let loop_bp = -v(out_ol_bp)/v(inn_ol_bp)
let mag_out = mag(loop_out)
let mag_bp = mag(loop_bp)
let phase_out = 180/pi*cph(loop_out)
let phase_bp = 180/pi*cph(loop_bp)
meas ac loop_gain_out find mag_out at=100
meas ac loop_gain_bp find mag_bp at=100
meas ac ugf_out when mag_out=1
meas ac ugf_bp when mag_bp=1
meas ac phase_ugf_out find phase_out when mag_out=1
meas ac phase_ugf_bp find phase_bp when mag_bp=1
let ugf_out_mhz = ugf_out/1e6
let ugf_bp_mhz = ugf_bp/1e6
let pm_out_deg = 180 + phase_ugf_out
let pm_bp_deg = 180 + phase_ugf_bp
let dbg_mag_out = db(loop_out)
let dbg_mag_bp = db(loop_bp)
print frequency dbg_mag_out phase_out dbg_mag_bp phase_bp > /tmp/bufwork/loop.txt
echo "loop_gain_out = $&loop_gain_out"
echo "loop_gain_bp = $&loop_gain_bp"
echo "ugf_out_mhz = $&ugf_out_mhz"
echo "ugf_bp_mhz = $&ugf_bp_mhz"
echo "pm_out_deg = $&pm_out_deg"
echo "pm_bp_deg = $&pm_bp_deg"
alter @vtest[acmag] = 0
alter @vsig[acmag] = 1
ac dec 20 10 10g
let closed_out = v(out_cl_out)/v(sig,vcm)
let closed_bp = v(out_cl_bp)/v(sig,vcm)
let cmag_out = mag(closed_out)
let cmag_bp = mag(closed_bp)
let cphase_out = cph(closed_out)
let cphase_bp = cph(closed_bp)
meas ac gain_out find cmag_out at=100
meas ac gain_bp find cmag_bp at=100
meas ac ph_out find cphase_out at=2e6
meas ac ph_bp find cphase_bp at=2e6
meas ac peak_out max cmag_out
meas ac peak_bp max cmag_bp
meas ac bw_out when cmag_out=0.7071 fall=last
meas ac bw_bp when cmag_bp=0.7071 fall=last
let delay_out_ns = -ph_out/(2*pi*2e6)*1e9
let delay_bp_ns = -ph_bp/(2*pi*2e6)*1e9
let gain_error_out_pct = (1 - gain_out)*100
let gain_error_bp_pct = (1 - gain_bp)*100
let peaking_out_db = 20*log10(peak_out)
let peaking_bp_db = 20*log10(peak_bp)
let bw_out_mhz = bw_out/1e6
let bw_bp_mhz = bw_bp/1e6
echo "delay_out_ns = $&delay_out_ns"
echo "delay_bp_ns = $&delay_bp_ns"
echo "gain_error_out_pct = $&gain_error_out_pct"
echo "gain_error_bp_pct = $&gain_error_bp_pct"
echo "peaking_out_db = $&peaking_out_db"
echo "peaking_bp_db = $&peaking_bp_db"
echo "bandwidth_out_mhz = $&bw_out_mhz"
echo "bandwidth_bp_mhz = $&bw_bp_mhz"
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
.endc
.param vdd=3.0
.param vdd_core=1.08
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
