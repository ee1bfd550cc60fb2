bias testbench
vdd vdd 0 {vdd}

xbias ibias vcm vg hold holdn bd1 bd2 bb1 bb2 bb3 bb4 bc1 bc2 bs vdd 0 bias
iref vdd ibias 10u

* ladder gate load on vg
cladder vg 0 21p

* consumer diodes, each behind an ammeter
vmeter1 vdd shift1 0
vshift shift1 load1 0
vmeter2 vdd load2 0
vmeter3 vdd load3 0
vmeter4 vdd load4 0
vmeter5 vdd load5 0
vmeter6 vdd load6 0
vmeter7 vdd load7 0
vmeter8 vdd load8 0
vmeter9 vdd load9 0
xload1 bd1 bd1 load1 load1 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload2 bd2 bd2 load2 load2 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload3 bb1 bb1 load3 load3 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload4 bb2 bb2 load4 load4 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload5 bb3 bb3 load5 load5 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload6 bb4 bb4 load6 load6 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload7 bc1 bc1 load7 load7 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload8 bc2 bc2 load8 load8 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xload9 bs bs load9 load9 sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u

* brown-out threshold, swept at dc
vsweep vdd_sweep 0 {vdd}
iref_sweep vdd_sweep ibias_sweep 10u
xsweep ibias_sweep vcm_sweep vg_sweep hold_sweep holdn_sweep sd1 sd2 sb1 sb2 sb3 sb4 sc1 sc2 ss vdd_sweep 0
+ bias

* hold through a 100 us vdd ramp, steps and a 16 us dip inside 3.0 to 3.6 V, and a 5 us dip to 0 V
vramp vdd_ramp 0 pwl(0 0 100u {vdd} 130u {vdd} 131u 3.0 133u 3.0 134u 3.4 137u 3.4 138u 3.0 140u 3.0
+ 141u 3.6 144u 3.6 145u 3.0 161u 3.0 162u 3.6 166u 3.6 167u {vdd} 175u {vdd} 175.5u 0 180u 0 180.5u {vdd})
iref_ramp vdd_ramp ibias_ramp 10u
xramp ibias_ramp vcm_ramp vg_ramp hold_ramp holdn_ramp rd1 rd2 rb1 rb2 rb3 rb4 rc1 rc2 rs vdd_ramp 0
+ bias
cladder_ramp vg_ramp 0 21p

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
let ibs_ua = i(vmeter9)*1e6
let hold_v = v(hold)
let holdn_v = v(holdn)
let supply = v(vdd)
set supply = "$&supply"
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
echo "ibs_ua = $&ibs_ua"
echo "hold_v = $&hold_v"
echo "holdn_v = $&holdn_v"
echo "idd_ma = $&idd_ma"
echo "ibias_v = $&ibias_v"

* output current while the consumer diode sits up to 0.6 V lower
dc vshift 0 0.6 0.05
let ibd1_min_ua = minimum(i(vmeter1))*1e6
let ibd1_max_ua = maximum(i(vmeter1))*1e6
let bd1_low_v = minimum(v(bd1))
echo "ibd1_min_ua = $&ibd1_min_ua"
echo "ibd1_max_ua = $&ibd1_max_ua"
echo "bd1_low_v = $&bd1_low_v"

* supply ripple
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

* brown-out threshold, rising vdd
alter vdd ac = 0
dc vsweep 1.5 3.6 5m
let sweep_above = v(hold_sweep) - 0.5*v(vdd_sweep)
meas dc hold_vdd_v when sweep_above=0 fall=last

* through the ramp, the steps inside the range and the dip
tran 100n 250u
let ramp_edge = 0.5*v(vdd_ramp)
let hold_above = v(hold_ramp) - ramp_edge
meas tran release_ramp when hold_above=0 fall=last from=1u to=130u
meas tran release_dip when hold_above=0 fall=last from=180.5u
meas tran vcm_at_ramp find v(vcm_ramp) at=release_ramp
meas tran vdd_at_ramp find v(vdd_ramp) at=release_ramp
meas tran vcm_at_dip find v(vcm_ramp) at=release_dip
meas tran inrange_hold_max_v max v(hold_ramp) from=130u to=175u
let hold_release_ramp_us = release_ramp*1e6
let hold_release_dip_us = (release_dip - 180.5u)*1e6
let hold_ratio_ramp = vcm_at_ramp/vdd_at_ramp
let hold_ratio_dip = vcm_at_dip/$supply
echo "hold_release_ramp_us = $&hold_release_ramp_us"
echo "hold_ratio_ramp = $&hold_ratio_ramp"
echo "hold_release_dip_us = $&hold_release_dip_us"
echo "hold_ratio_dip = $&hold_ratio_dip"
.endc
.end
