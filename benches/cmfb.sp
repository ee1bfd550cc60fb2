cmfb testbench
vdd vdd 0 {vdd}
.param cz=4.92p

* bench supply for the z sources, kept off the block current
vsupply supply 0 {vdd}
vmid vcm 0 {vdd/2}
ibias bias 0 10u

xcmfb sp sn vcm cmc vdd 0 bias cmfb

* dcca z nodes: fixed source, copy of the cmc current, capacitance, 5 Mohm
isourcep supply zp 10u
isourcen supply zn 10u
xsinkp zp cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xsinkn zn cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
czp zp 0 {cz}
czn zn 0 {cz}
rzp zp vcm 5meg
rzn zn vcm 5meg

* ideal buffers and loop-gain injection at their outputs
ebufferp outp 0 zp 0 1
ebuffern outn 0 zn 0 1
vinjectp sp outp dc 0 ac 1
vinjectn sn outn dc 0 ac 1

* start-up of the common mode from low z nodes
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

* loop gain, fast range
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

* loop gain, slow range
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
.end
