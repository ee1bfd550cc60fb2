capbank testbench
vdd vdd 0 {vdd}
.param slowstate=0

* bank biased at vdd/2 through 1 Gohm, driven by 1 A ac
xbank top slow 0 capbank
vmid mid 0 {vdd/2}
rbias top mid 1g
itest 0 top dc 0 ac 1
vslow slow 0 {vdd*slowstate}

.control
save top xbank.bottom1
let freqlow = 10e3
let freqhigh = 1e6

* fast range
ac dec 1 10k 1meg
let yfast = 1/v(top)
let cfast = imag(yfast[0])/(2*pi*freqlow)
let bottomfraction = real(v(xbank.bottom1)[0]/v(top)[0])

* slow range
alterparam slowstate=1
reset
ac dec 1 10k 1meg
let yslow = 1/v(top)
let cslow = imag(yslow[0])/(2*pi*freqlow)

* An open unit adds cunit*(1 - bottomfraction) and a closed one the whole
* cunit, which gives the unit total without reading the netlist. The switch
* resistance is the real part of the admittance over (w*cunits)^2.
let cfast = ac1.cfast
let bottomfraction = ac1.bottomfraction
let cunits = (cslow - cfast)/bottomfraction
let coff = cunits - (cslow - cfast)
let rsw = (real(yslow[2]) - 1e-9)/(2*pi*freqhigh*cunits)^2

* ratio at z with 0.28 pF of dcca output, buffer input and wire
let c_fast_pf = cfast*1e12
let c_slow_pf = cslow*1e12
let ratio = cslow/cfast
let ratio_z = (cslow + 0.28e-12)/(cfast + 0.28e-12)
let coff_pf = coff*1e12
let cunits_pf = cunits*1e12
let rsw_ohm = rsw
echo "rsw_ohm = $&rsw_ohm"
echo "c_fast_pf = $&c_fast_pf"
echo "c_slow_pf = $&c_slow_pf"
echo "ratio = $&ratio"
echo "ratio_z = $&ratio_z"
echo "coff_pf = $&coff_pf"
echo "cunits_pf = $&cunits_pf"
.endc
.end
