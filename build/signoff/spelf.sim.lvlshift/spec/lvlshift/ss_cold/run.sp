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
vcore vdd_core 0 {vdd_core}
vvg vgsource 0 pwl(0 0 5u {vdd})
rvg vgsource vg 10
vmeter vg vgshift 0
va asource 0 pwl(0 0 12u 0 12.001u {vdd_core} 14u {vdd_core} 14.001u 0)
van ansource 0 pwl(0 0 10u 0 10.001u {vdd_core} 12u {vdd_core} 12.001u 0 14u 0 14.001u {vdd_core} 15u {vdd_core} 15.001u 0)
ra asource a 500
ran ansource an 500
xshift a an y yn vdd_core vgshift 0 lvlshift
cy y 0 1.5p
cyn yn 0 1.5p
.control
save a an y yn vg vdd_core vmeter#branch
tran 0.2n 17u
meas tran yrest find v(y) at=9.5u
meas tran ynrest find v(yn) at=9.5u
let rest_y_v = yrest
let rest_yn_v = ynrest
let ahalf = 0.5*v(vdd_core)
let yhalf = 0.5*v(vg)
let ycross = v(y) - yhalf
let across = v(a) - ahalf
let ancross = v(an) - ahalf
meas tran anrise when ancross=0 rise=1
meas tran yfall when ycross=0 fall=1 from=9.9u
meas tran arise when across=0 rise=1
meas tran yrise when ycross=0 rise=1 from=11.9u
let tplh_ns = (yrise - arise)*1e9
let tphl_ns = (yfall - anrise)*1e9
meas tran ilow avg vmeter#branch from=11.5u to=11.9u
meas tran ihigh avg vmeter#branch from=13.5u to=13.9u
let istat_high_na = abs(ihigh)*1e9
let istat_low_na = abs(ilow)*1e9
let istat_na = max(istat_high_na, istat_low_na)
meas tran yrelease find v(y) at=16.9u
let release_y_v = yrelease
echo "rest_y_v = $&rest_y_v"
echo "rest_yn_v = $&rest_yn_v"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "istat_high_na = $&istat_high_na"
echo "istat_low_na = $&istat_low_na"
echo "istat_na = $&istat_na"
echo "release_y_v = $&release_y_v"
.endc
.param vdd=3.0
.param vdd_core=1.08
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
