* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear maxord=2
.temp 27
.param vdd=3.3
.param vdd_core=1.2
.include cells.spice
vdd vdd 0 {vdd}
vss vss 0 0
vcmref vcm 0 {vdd/2}
vgref vg 0 {vdd}
ibias bias 0 10u
icmc vdd cmc 10u
xcmc cmc cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
rlxp xpl vcm 2.667k noisy=0
rlxn xnl vcm 2.667k noisy=0
clxp xpl 0 150f
clxn xnl 0 150f
ixp 0 xpl dc 0 ac 1
ixn 0 xnl dc 0 ac -1
vxp xpl xp 0
vxn xnl xn 0
vzp zpl zp 0
vzn znl zn 0
vzpr zpl vcm 0 ac 0
vznr znl vcm 0
hzp nzp 0 vzp 1
hzn nzn 0 vzn 1
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbn5 bn5 0 {vdd}
vbn4 bn4 0 {vdd}
vbn3 bn3 0 0
vbn2 bn2 0 {vdd}
vbn1 bn1 0 {vdd}
vbn0 bn0 0 {vdd}
xdut xp xn zp zn cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias dcca
.control
op
print v(xp) v(xn) v(xdut.xhp.mid) v(xdut.xhp.gn) v(xdut.xhp.gp) v(xdut.xhp.pin) v(xdut.xhp.nin)
print v(xdut.xhp.on) v(xdut.xhp.dn) v(xdut.xhp.op) v(xdut.xhp.dp) v(xdut.xhp.fn) v(xdut.xhp.fp)
print v(xdut.vcn) v(xdut.vcp) v(xdut.rn) v(xdut.rp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) v(bias)
print v(xdut.xhp.pm) v(xdut.xhp.nm) v(xdut.xhp.c1) v(xdut.xhp.e1) v(xdut.xhp.a2) v(xdut.xhp.tail)
print i(vzp) i(vzn) i(vdd) i(vxp)
.endc
.param vdd=3.3
.param vdd_core=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
