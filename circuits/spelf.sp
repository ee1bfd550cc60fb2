* spelf: state-variable lowpass from two DCCA integrators
* side of each square Cf, centred on the fast range's ratio error at the four corners
.param cf_side=25.2u

.subckt spelf inp inn outp outn c5 c4 c3 c2 c1 c0 cn5 cn4 cn3 cn2 cn1 cn0 s sn
+ ibias vdd vdd_core vss

xbias ibias vcm vg hold holdn bd1 bd2 bb1 bb2 bb3 bb4 bc1 bc2 bs vdd vss bias

* code and range level shifters, only the range shifter takes the hold
xls5 c5 cn5 b5 bn5 vg vdd_core vg vss lvlshift
xls4 c4 cn4 b4 bn4 vg vdd_core vg vss lvlshift
xls3 c3 cn3 b3 bn3 vg vdd_core vg vss lvlshift
xls2 c2 cn2 b2 bn2 vg vdd_core vg vss lvlshift
xls1 c1 cn1 b1 bn1 vg vdd_core vg vss lvlshift
xls0 c0 cn0 b0 bn0 vg vdd_core vg vss lvlshift
xlsr s sn slow slown holdn vdd_core vg vss lvlshift

* Rin, R and R2 at 8 kOhm, Rq at R/sqrt 2; rppd at 258 Ohm/sq plus 35 Ohm of heads
xrin_p inp rin_x1p vss rppd w=2u l=61.65u b=0
xrin_n inn rin_x1n vss rppd w=2u l=61.65u b=0
xrq_p bpp rq_x1p vss rppd w=2u l=43.52u b=0
xrq_n bpn rq_x1n vss rppd w=2u l=43.52u b=0
xr_p outp r_x1p vss rppd w=2u l=61.65u b=0
xr_n outn r_x1n vss rppd w=2u l=61.65u b=0
xr2_p bpp r2_x2n vss rppd w=2u l=61.65u b=0
xr2_n bpn r2_x2p vss rppd w=2u l=61.65u b=0

* Cf about 0.96 pF at tt
* bottom plate on the buffer side, estimated from the kit's metal5 rules
xcf_p cf_x1p outp cap_cmim w={cf_side} l={cf_side}
xcf_n cf_x1n outn cap_cmim w={cf_side} l={cf_side}

* zero-valued probes: each load's current into X, from which the stability bench forms the
* Norton current that the loads deliver to the DCCA
vprobe_rin_p rin_x1p x1p dc 0
vprobe_rin_n rin_x1n x1n dc 0
vprobe_rq_p rq_x1p x1p dc 0
vprobe_rq_n rq_x1n x1n dc 0
vprobe_r_p r_x1p x1p dc 0
vprobe_r_n r_x1n x1n dc 0
vprobe_cf_p cf_x1p x1p dc 0
vprobe_cf_n cf_x1n x1n dc 0
vprobe_r2_p r2_x2p x2p dc 0
vprobe_r2_n r2_x2n x2n dc 0
cbot_cf_p outp vss 9f
cbot_cf_n outn vss 9f

xint1 x1p x1n bpp bpn slow b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg bd1 bb1 bb2 bc1 vdd vss
+ z1p z1n integrator
xint2 x2p x2n outp outn slow b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg bd2 bb3 bb4 bc2 vdd vss
+ z2p z2n integrator

* offset servo, holds the band-pass node's dc at zero by trimming Z2
* crossed, zp to z2n, for negative feedback
xservo bpp bpn servo_out servo_ctl z2n z2p vcm vdd vss bs servo

* zero-valued probes: the stability bench opens the servo loop here by double injection
vprobe_servo servo_out servo_ctl dc 0
iprobe_servo vss servo_ctl dc 0

* wire load estimates
cwire_x1p x1p vss 60f
cwire_x1n x1n vss 60f
cwire_x2p x2p vss 60f
cwire_x2n x2n vss 60f
cwire_bpp bpp vss 60f
cwire_bpn bpn vss 60f
.ends spelf
