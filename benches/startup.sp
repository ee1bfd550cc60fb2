* spelf startup: vdd ramps, vdd_core and reset come late, then the input common mode steps at code 63
.include $ROOT/benches/logic.inc

vdd vdd 0 pwl(0 0 10u {vdd})
vcore vdd_core 0 pwl(0 0 30u 0 35u {vdd_core})
ibias vdd ibias 10u

* input common mode at vdd/2, 0.1 V higher from 75 us, 5 ns edge
bsrcp srcp 0 v = v(vdd)/2 + 0.1*(time > 75u)*min(1, (time - 75u)/5n)
bsrcn srcn 0 v = v(srcp)

vrst rst_n 0 pwl(0 0 40u 0 40.005u {vdd_core})
vload load 0 pwl(0 0 45.005u 0 45.01u {vdd_core} 45.055u {vdd_core} 45.06u 0)
* one clock edge inside the load, high before and after
vclk clk 0 pwl(0 0 30u 0 35u {vdd_core} 45.02u {vdd_core} 45.0202u 0 45.03u 0 45.0302u {vdd_core})
vslow slow_in 0 0
vci5 code_in5 0 {vdd_core}
vci4 code_in4 0 {vdd_core}
vci3 code_in3 0 {vdd_core}
vci2 code_in2 0 {vdd_core}
vci1 code_in1 0 {vdd_core}
vci0 code_in0 0 {vdd_core}

.control
save outp outn vdd#branch
tran 10n 100u 0 50n
let vcm = (v(outp) + v(outn))/2
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata startup_out.txt vcm vout idd
.endc
.end
