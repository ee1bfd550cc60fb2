* the filter driven by its control logic, co-simulated in Icarus
.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/spelf.sp

* The benches give the 50 MHz reference clock one rising edge at each load and hold it high
* between loads. The co-simulated Icarus cannot step back in time, and a clock edge during a
* level shifter's transition made ngspice reject a step behind it and stop.
alogicin [clk rst_n load slow_in code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [clk_d rst_n_d load_d slow_in_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d] logicin
.model logicin adc_bridge(in_low={0.3*vdd_core} in_high={0.7*vdd_core})

* one input vector and one output vector, most significant bit first
actrl [clk_d rst_n_d load_d slow_in_d ci5_d ci4_d ci3_d ci2_d ci1_d ci0_d]
+ [s_d sn_d c5_d c4_d c3_d c2_d c1_d c0_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/spelf_ctrl.vvp"]

* output cells of the logic, 0.2 ns edges
alogicout [s_d sn_d c5_d c4_d c3_d c2_d c1_d c0_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d]
+ [s sn c5 c4 c3 c2 c1 c0 cn5 cn4 cn3 cn2 cn1 cn0] logicout
.model logicout dac_bridge(out_low=0 out_high={vdd_core} out_undef=0 t_rise=0.2n t_fall=0.2n)

rsp srcp inp 500
rsn srcn inn 500
xdut inp inn outp outn c5 c4 c3 c2 c1 c0 cn5 cn4 cn3 cn2 cn1 cn0 s sn ibias vdd vdd_core 0 spelf
cloadp outp 0 2p
cloadn outn 0 2p
