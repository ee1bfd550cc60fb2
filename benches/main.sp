* spelf main: the control logic loads codes, the filter passes tones, then the range changes
.include $ROOT/benches/logic.inc
.include $ROOT/benches/main_times.inc

vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
ibias vdd ibias 10u

btone tone 0 v = {amp/2}*(sin(2*pi*f1*time)*(time < t_load2)
+ + sin(2*pi*f2*(time - t_load2))*(time >= t_load2)*(time < t_load3)
+ + sin(2*pi*f3*(time - t_load3))*(time >= t_load3))
bsrcp srcp 0 v = {vdd/2} + v(tone)
bsrcn srcn 0 v = {vdd/2} - v(tone)

* reset at 1 us, then three loads of 50 ns, each with one rising clock edge inside it
vrst rst_n 0 pwl(0 0 1u 0 1.005u {vdd_core})
vload load 0 pwl(0 0 {t_load1+5n} 0 {t_load1+10n} {vdd_core} {t_load1+55n} {vdd_core} {t_load1+60n} 0
+ {t_load2+5n} 0 {t_load2+10n} {vdd_core} {t_load2+55n} {vdd_core} {t_load2+60n} 0
+ {t_load3+5n} 0 {t_load3+10n} {vdd_core} {t_load3+55n} {vdd_core} {t_load3+60n} 0)
vclk clk 0 pwl(0 {vdd_core}
+ {t_load1+t_edge-10n} {vdd_core} {t_load1+t_edge-9.8n} 0 {t_load1+t_edge} 0 {t_load1+t_edge+0.2n} {vdd_core}
+ {t_load2+t_edge-10n} {vdd_core} {t_load2+t_edge-9.8n} 0 {t_load2+t_edge} 0 {t_load2+t_edge+0.2n} {vdd_core}
+ {t_load3+t_edge-10n} {vdd_core} {t_load3+t_edge-9.8n} 0 {t_load3+t_edge} 0 {t_load3+t_edge+0.2n} {vdd_core})
* code 32 fast, then code 12 fast, then code 12 slow
vslow slow_in 0 pwl(0 0 {t_range} 0 {t_range+5n} {vdd_core})
vci5 code_in5 0 pwl(0 {vdd_core} {t_code} {vdd_core} {t_code+5n} 0)
vci4 code_in4 0 0
vci3 code_in3 0 pwl(0 0 {t_code} 0 {t_code+5n} {vdd_core})
vci2 code_in2 0 pwl(0 0 {t_code} 0 {t_code+5n} {vdd_core})
vci1 code_in1 0 0
vci0 code_in0 0 0

.tran 10n {t_stop} 0 20n

.control
save outp outn srcp srcn
run
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
wrdata main_out.txt vin vout vcm
.endc
.end
