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
xbias ibias vcm vg bd1 bd2 bb1 bb2 bb3 bb4 bc1 bc2 vdd 0 bias
iref vdd ibias 10u
cladder vg 0 21p
vmeter1 vdd shift1 0
vshift shift1 load1 0
vmeter2 vdd load2 0
vmeter3 vdd load3 0
vmeter4 vdd load4 0
vmeter5 vdd load5 0
vmeter6 vdd load6 0
vmeter7 vdd load7 0
vmeter8 vdd load8 0
xload1 bd1 bd1 load1 load1 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload2 bd2 bd2 load2 load2 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload3 bb1 bb1 load3 load3 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload4 bb2 bb2 load4 load4 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload5 bb3 bb3 load5 load5 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload6 bb4 bb4 load6 load6 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload7 bc1 bc1 load7 load7 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload8 bc2 bc2 load8 load8 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
.control
op
let vcm_v = v(vcm)
let vg_v = v(vg)
let ibd1_ua = i(vmeter1)*1e6
let ibd2_ua = i(vmeter2)*1e6
let ibb1_ua = i(vmeter3)*1e6
let ibb2_ua = i(vmeter4)*1e6
let ibb3_ua = i(vmeter5)*1e6
let ibb4_ua = i(vmeter6)*1e6
let ibc1_ua = i(vmeter7)*1e6
let ibc2_ua = i(vmeter8)*1e6
let idd_ma = -i(vdd)*1e3
let ibias_v = v(ibias)
echo "vcm_v = $&vcm_v"
echo "vg_v = $&vg_v"
echo "ibd1_ua = $&ibd1_ua"
echo "ibd2_ua = $&ibd2_ua"
echo "ibb1_ua = $&ibb1_ua"
echo "ibb2_ua = $&ibb2_ua"
echo "ibb3_ua = $&ibb3_ua"
echo "ibb4_ua = $&ibb4_ua"
echo "ibc1_ua = $&ibc1_ua"
echo "ibc2_ua = $&ibc2_ua"
echo "idd_ma = $&idd_ma"
echo "ibias_v = $&ibias_v"
dc vshift 0 0.6 0.05
let ibd1_min_ua = minimum(i(vmeter1))*1e6
let ibd1_max_ua = maximum(i(vmeter1))*1e6
let bd1_low_v = minimum(v(bd1))
echo "ibd1_min_ua = $&ibd1_min_ua"
echo "ibd1_max_ua = $&ibd1_max_ua"
echo "bd1_low_v = $&bd1_low_v"
alter vdd ac = 1
ac dec 20 100 1meg
let vcm_rej_db = -db(v(vcm)[length(frequency)-1])
let vg_rej_db = -db(v(vg)[length(frequency)-1])
let vcm_edge = vm(vcm)[0]/sqrt(2)
let vg_edge = vm(vg)[0]/sqrt(2)
meas ac vcm_fc_hz when vm(vcm)=$&vcm_edge
meas ac vg_fc_hz when vm(vg)=$&vg_edge
echo "vcm_rej_db = $&vcm_rej_db"
echo "vg_rej_db = $&vg_rej_db"
.endc
.param vdd=3.0
.param vdd_core=1.08
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
