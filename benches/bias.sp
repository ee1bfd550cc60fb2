bias testbench
vdd vdd 0 {vdd}

xbias ibias vcm vg bd1 bd2 bb1 bb2 bb3 bb4 bc1 bc2 vdd 0 bias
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
.endc
.end
