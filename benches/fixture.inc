* the filter between a 1 kOhm differential source and 2 pF per side, code from parameters
.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/spelf.sp

.param code=32 slowrange=0 vin_cm={vdd/2} tone_amp=0 tone_hz=100k
.func bit(n) {vdd_core*(floor(code/pow(2,n)) - 2*floor(code/pow(2,n+1)))}

vdd vdd 0 dc {vdd} ac 0
vcore vdd_core 0 {vdd_core}
ibias vdd ibias 10u

vsp sp 0 dc {vin_cm} ac 0.5 sin({vin_cm} {tone_amp/2} {tone_hz})
vsn sn 0 dc {vin_cm} ac 0.5 180 sin({vin_cm} {-tone_amp/2} {tone_hz})
rsp sp inp 500
rsn sn inn 500

vc5 c5 0 {bit(5)}
vc4 c4 0 {bit(4)}
vc3 c3 0 {bit(3)}
vc2 c2 0 {bit(2)}
vc1 c1 0 {bit(1)}
vc0 c0 0 {bit(0)}
vcn5 cn5 0 {vdd_core - bit(5)}
vcn4 cn4 0 {vdd_core - bit(4)}
vcn3 cn3 0 {vdd_core - bit(3)}
vcn2 cn2 0 {vdd_core - bit(2)}
vcn1 cn1 0 {vdd_core - bit(1)}
vcn0 cn0 0 {vdd_core - bit(0)}
vrange range 0 {vdd_core*slowrange}
vrangen rangen 0 {vdd_core*(1 - slowrange)}

xdut inp inn outp outn c5 c4 c3 c2 c1 c0 cn5 cn4 cn3 cn2 cn1 cn0 range rangen ibias vdd vdd_core 0
+ spelf
cloadp outp 0 2p
cloadn outn 0 2p
