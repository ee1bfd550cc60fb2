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

* hold threshold, with vcm forced
vforce vcm_forced 0 dc {vdd/2}
iref_forced vdd ibias_forced 10u
xforced ibias_forced vcm_forced vg_forced hold_forced holdn_forced fd1 fd2 fb1 fb2 fb3 fb4 fc1 fc2 fs vdd 0
+ bias

* hold through a 100 us vdd ramp and a 5 us dip to 0 V
vramp vdd_ramp 0 pwl(0 0 100u {vdd} 150u {vdd} 150.5u 0 155u 0 155.5u {vdd})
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
let sweep_low = 0.35*supply
let sweep_high = 0.55*supply
set supply = "$&supply"
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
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

* hold threshold as a fraction of vdd, from both directions of the sweep
alter vdd ac = 0
dc vforce $sweep_low $sweep_high 1m
let hold_edge = 0.5*v(vdd)
meas dc vcm_release when v(hold_forced)=hold_edge fall=1
let hold_threshold = vcm_release/$supply
echo "hold_threshold = $&hold_threshold"

* through the ramp and the dip
tran 100n 250u
let ramp_edge = 0.5*v(vdd_ramp)
let hold_above = v(hold_ramp) - ramp_edge
meas tran release_ramp when hold_above=0 fall=last from=1u to=150u
meas tran release_dip when hold_above=0 fall=last from=155.5u
meas tran vcm_at_ramp find v(vcm_ramp) at=release_ramp
meas tran vdd_at_ramp find v(vdd_ramp) at=release_ramp
meas tran vcm_at_dip find v(vcm_ramp) at=release_dip
let hold_release_ramp_us = release_ramp*1e6
let hold_release_dip_us = (release_dip - 155.5u)*1e6
let hold_ratio_ramp = vcm_at_ramp/vdd_at_ramp
let hold_ratio_dip = vcm_at_dip/$supply
echo "hold_release_ramp_us = $&hold_release_ramp_us"
echo "hold_ratio_ramp = $&hold_ratio_ramp"
echo "hold_release_dip_us = $&hold_release_dip_us"
echo "hold_ratio_dip = $&hold_ratio_dip"
.endc
.end
