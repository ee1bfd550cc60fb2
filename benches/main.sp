* spelf main: the control logic loads codes, the filter passes tones, then the range changes
.include $ROOT/benches/logic.inc

* tones: 100 kHz at code 32 fast, then each code 12 at its nominal corner
.param amp=0.3 t1=30u t2=42u
.param f1=100k f2={12*63.2k} f3={12*9.29k}

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
ibias vdd ibias 10u

btone tone 0 v = {amp/2}*(sin(2*pi*f1*time)*(time < t1)
+ + sin(2*pi*f2*(time - t1))*(time >= t1)*(time < t2)
+ + sin(2*pi*f3*(time - t2))*(time >= t2))
bsrcp srcp 0 v = {vdd/2} + v(tone)
bsrcn srcn 0 v = {vdd/2} - v(tone)

* reset at 1 us, then three loads, each caught by the single clock edge inside it
vrst rst_n 0 pwl(0 0 1u 0 1.005u {vdd_core})
vload load 0 pwl(0 0 2.005u 0 2.01u {vdd_core} 2.055u {vdd_core} 2.06u 0
+ 30.005u 0 30.01u {vdd_core} 30.055u {vdd_core} 30.06u 0
+ 42.005u 0 42.01u {vdd_core} 42.055u {vdd_core} 42.06u 0)
vclk clk 0 pwl(0 {vdd_core} 2.02u {vdd_core} 2.0202u 0 2.03u 0 2.0302u {vdd_core}
+ 30.02u {vdd_core} 30.0202u 0 30.03u 0 30.0302u {vdd_core}
+ 42.02u {vdd_core} 42.0202u 0 42.03u 0 42.0302u {vdd_core})
* code 32 fast, then code 12 fast, then code 12 slow
vslow slow_in 0 pwl(0 0 40u 0 40.005u {vdd_core})
vci5 code_in5 0 pwl(0 {vdd_core} 20u {vdd_core} 20.005u 0)
vci4 code_in4 0 0
vci3 code_in3 0 pwl(0 0 20u 0 20.005u {vdd_core})
vci2 code_in2 0 pwl(0 0 20u 0 20.005u {vdd_core})
vci1 code_in1 0 0
vci0 code_in0 0 0

.control
save outp outn srcp srcn
tran 10n 72u 0 20n
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
wrdata main_out.txt vin vout vcm
.endc
.end
