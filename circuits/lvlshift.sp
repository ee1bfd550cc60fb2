* The rest state is y high. The cell returns to it while both inputs are low, and y is held high
* while holdn is low. The code shifters tie holdn to vg.
.subckt lvlshift a an y yn holdn vdd_core vg vss

* input pull-downs, wide for 1.08 V gate drive at ss_cold
xpulla latchn a vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
xpullan latch an vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u

* rest while both inputs are low
* The nor runs on vdd_core, where the inputs swing fully, so it draws no static current.
xrest latchn rest vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
xrest_pa rest_mid a vdd_core vdd_core sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xrest_pan rest an rest_mid rest_mid sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u ; own well: on the shared well the operating point of the filter failed to converge
xrest_na rest a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
xrest_nan rest an vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u

* cross-coupled loads, weak so that the inputs win
xloadn latchn latch vg vg sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xloadp latch latchn vg vg sg13_hv_pmos w=0.8u l=1u as=0.4p ad=0.4p ps=2.6u pd=2.6u

* latch is coupled to vg and latchn to vss, and the load of latch is the
* stronger one, so the cell powers up with y high while both inputs are low
xbootp latch vg cap_cmim w=7u l=7u
xbootn latchn vss cap_cmim w=7u l=7u
* bottom plate of xbootp on vg, estimated from the kit's metal5 extraction rules
cplate vg vss 1f

* output inverters for 1.5 pF
* Hold forces y high in the output stage and leaves the latch alone. Held in the latch, the cell
* was bistable under gmin stepping and the filter's operating point failed to converge.
xdrivep y latchn vg vg sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
xforce y holdn vg vg sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u ; as xdrivep, so a held y rises as fast as a driven one
xdriven y latchn release vss sg13_hv_nmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u ; twice the width, in series with xrelease
xrelease release holdn vss vss sg13_hv_nmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
xdrivepn yn latch vg vg sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
xdrivenn yn latch vss vss sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u

.ends lvlshift
