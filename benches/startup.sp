* spelf startup: vdd ramps, vdd_core and reset come late, then the input common mode steps at code 63
* From 100 us a second run follows in the same transient, since the co-simulated logic cannot be
* restarted: vdd drops while vdd_core and the logic hold fast code 63, ramps again over 100 us,
* steps and dips inside 3.0 to 3.6 V, falls to 0 V for 3 us, and the logic loads the slow range
* once vcm has settled again.
.include $ROOT/benches/logic.inc

* in the fast range: 3.0 to 3.4 V in 1 us, 3.0 to 3.6 V in 1 us, and 16 us at 3.0 V from 3.6 V
vdd vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 101u 0 115u 0 215u {vdd}
+ 245u {vdd} 246u 3.0 248u 3.0 249u 3.4 252u 3.4 253u 3.0 255u 3.0 256u 3.6 259u 3.6 260u 3.0 276u 3.0
+ 277u 3.6 281u 3.6 282u {vdd} 286u {vdd} 286.5u 0 289u 0 289.5u {vdd})
vcore vdd_core 0 pwl(0 0 30u 0 35u {vdd_core})
ibias vdd ibias 10u

* input common mode at vdd/2, 0.1 V higher from 75 us to 100 us, 5 ns edge
bsrcp srcp 0 v = v(vdd)/2 + 0.1*(time > 75u)*(time < 100u)*min(1, (time - 75u)/5n)
bsrcn srcn 0 v = v(srcp)

vrst rst_n 0 pwl(0 0 40u 0 40.005u {vdd_core})
vload load 0 pwl(0 0 45.005u 0 45.01u {vdd_core} 45.055u {vdd_core} 45.06u 0
+ 328.005u 0 328.01u {vdd_core} 328.055u {vdd_core} 328.06u 0)
* one clock edge inside each load, high before and after
vclk clk 0 pwl(0 0 30u 0 35u {vdd_core} 45.02u {vdd_core} 45.0202u 0 45.03u 0 45.0302u {vdd_core}
+ 328.02u {vdd_core} 328.0202u 0 328.03u 0 328.0302u {vdd_core})
vslow slow_in 0 pwl(0 0 327u 0 327.005u {vdd_core})
vci5 code_in5 0 {vdd_core}
vci4 code_in4 0 {vdd_core}
vci3 code_in3 0 {vdd_core}
vci2 code_in2 0 {vdd_core}
vci1 code_in1 0 {vdd_core}
vci0 code_in0 0 {vdd_core}

.control
save outp outn vdd#branch xdut.hold xdut.slow xdut.vcm vdd
tran 10n 346u 0 50n
let vcm = (v(outp) + v(outn))/2
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata startup_out.txt vcm vout idd
wrdata startup_hold.txt v(xdut.hold) v(xdut.slow) v(xdut.vcm) v(vdd)
.endc
.end
