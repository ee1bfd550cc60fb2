lvlshift testbench
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* vg ramps up over 5 us with both inputs low, then the inputs toggle
vvg vgsource 0 pwl(0 0 5u {vdd})
rvg vgsource vg 10
vmeter vg vgshift 0
va asource 0 pwl(0 0 12u 0 12.001u {vdd_core} 14u {vdd_core} 14.001u 0)
van ansource 0 pwl(0 0 10u 0 10.001u {vdd_core} 12u {vdd_core} 12.001u 0 14u 0 14.001u {vdd_core} 15u {vdd_core} 15.001u 0
+ 17u 0 17.001u {vdd_core})
ra asource a 500
ran ansource an 500

* hold asserted from 18 us to 20 us while the fast input stays high
vholdn holdn 0 pwl(0 {vdd} 18u {vdd} 18.001u 0 20u 0 20.001u {vdd})

vmeter_core vdd_core core_shift 0
xshift a an y yn holdn core_shift vgshift 0 lvlshift
cy y 0 1.5p
cyn yn 0 1.5p

.control
save a an y yn vg vdd_core vmeter#branch vmeter_core#branch
tran 0.2n 22u
meas tran yrest find v(y) at=9.5u
meas tran ynrest find v(yn) at=9.5u
let rest_y_v = yrest
let rest_yn_v = ynrest

* delays from the input midpoint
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

* quiescent current from vg and vdd_core with y high, with y low and while held
meas tran ilow avg vmeter#branch from=11.5u to=11.9u
meas tran ihigh avg vmeter#branch from=13.5u to=13.9u
meas tran iheld avg vmeter#branch from=19.5u to=19.9u
meas tran icore_low avg vmeter_core#branch from=11.5u to=11.9u
meas tran icore_high avg vmeter_core#branch from=13.5u to=13.9u
meas tran icore_rest avg vmeter_core#branch from=16.5u to=16.9u
let istat_high_na = abs(ihigh)*1e9
let istat_low_na = abs(ilow)*1e9
let istat_held_na = abs(iheld)*1e9
let istat_core_na = max(abs(icore_low), max(abs(icore_high), abs(icore_rest)))*1e9
let istat_na = max(istat_high_na, max(istat_low_na, istat_held_na))

* both inputs low after y was driven low, then hold against the fast input
meas tran yrelease find v(y) at=16.9u
meas tran yfast find v(y) at=17.9u
meas tran yheld find v(y) at=19.9u
meas tran yunheld find v(y) at=21.9u
let release_y_v = yrelease
let fast_y_v = yfast
let held_y_v = yheld
let unheld_y_v = yunheld

echo "rest_y_v = $&rest_y_v"
echo "rest_yn_v = $&rest_yn_v"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "istat_high_na = $&istat_high_na"
echo "istat_low_na = $&istat_low_na"
echo "istat_na = $&istat_na"
echo "istat_held_na = $&istat_held_na"
echo "istat_core_na = $&istat_core_na"
echo "release_y_v = $&release_y_v"
echo "fast_y_v = $&fast_y_v"
echo "held_y_v = $&held_y_v"
echo "unheld_y_v = $&unheld_y_v"
.endc
.end
