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
.param cz=4.92p
vsupply supply 0 {vdd}
vmid vcm 0 {vdd/2}
ibias bias 0 10u
xcmfb sp sn vcm cmc vdd 0 bias cmfb
isourcep supply zp 10u
isourcen supply zn 10u
xsinkp zp cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xsinkn zn cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
czp zp 0 {cz}
czn zn 0 {cz}
rzp zp vcm 5meg
rzn zn vcm 5meg
ebufferp outp 0 zp 0 1
ebuffern outn 0 zn 0 1
vinjectp sp outp dc 0 ac 1
vinjectn sn outn dc 0 ac 1
.ic v(zp)=0.3 v(zn)=0.3
.control
save sp sn outp vcm cmc zp zn vdd xcmfb.tail bias vdd#branch
op
let cm_err_mv = ((v(sp) + v(sn))/2 - v(vcm))*1e3
let idd_ma = -i(vdd)*1e3
let cmc_v = v(cmc)
echo "cm_err_mv = $&cm_err_mv"
echo "idd_ma = $&idd_ma"
echo "cmc_v = $&cmc_v"
let tail_vsd_v = v(vdd) - v(xcmfb.tail)
let diode_vsg_v = v(vdd) - v(bias)
echo "tail_vsd_v = $&tail_vsd_v"
echo "diode_vsg_v = $&diode_vsg_v"
ac dec 50 1 1g
let loop = -v(outp)/v(sp)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac cmfb_ugf_fast_hz when loopmag=1 fall=1
meas ac phase_fast find loopphase when loopmag=1 fall=1
let cmfb_pm_fast_deg = 180 + phase_fast
let cmfb_gain_fast_db = db(loopmag[0])
echo "cmfb_pm_fast_deg = $&cmfb_pm_fast_deg"
echo "cmfb_gain_fast_db = $&cmfb_gain_fast_db"
tran 10n 30u
let cmerror = (v(sp) + v(sn))/2 - v(vcm)
meas tran cm_settle_fast_s when cmerror=-0.02 rise=1
meas tran cm_final_fast find cmerror at=30u
let cm_err_fast_mv = cm_final_fast*1e3
echo "cm_err_fast_mv = $&cm_err_fast_mv"
alterparam cz=33.5p
reset
ac dec 50 1 1g
let loop = -v(outp)/v(sp)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac cmfb_ugf_slow_hz when loopmag=1 fall=1
meas ac phase_slow find loopphase when loopmag=1 fall=1
let cmfb_pm_slow_deg = 180 + phase_slow
let cmfb_gain_slow_db = db(loopmag[0])
echo "cmfb_pm_slow_deg = $&cmfb_pm_slow_deg"
echo "cmfb_gain_slow_db = $&cmfb_gain_slow_db"
tran 10n 30u
let cmerror = (v(sp) + v(sn))/2 - v(vcm)
meas tran cm_settle_slow_s when cmerror=-0.02 rise=1
meas tran cm_final_slow find cmerror at=30u
let cm_err_slow_mv = cm_final_slow*1e3
echo "cm_err_slow_mv = $&cm_err_slow_mv"
.endc
.param vdd=3.0
.param vdd_core=1.08
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
