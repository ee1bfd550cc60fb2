lvlshift testbench
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}

* vg ramps up over 5 us with both inputs low, then the inputs toggle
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

* quiescent current from vg with y high and with y low
meas tran ilow avg vmeter#branch from=11.5u to=11.9u
meas tran ihigh avg vmeter#branch from=13.5u to=13.9u
let istat_high_na = abs(ihigh)*1e9
let istat_low_na = abs(ilow)*1e9
let istat_na = max(istat_high_na, istat_low_na)

* both inputs low after y was driven low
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
.end
