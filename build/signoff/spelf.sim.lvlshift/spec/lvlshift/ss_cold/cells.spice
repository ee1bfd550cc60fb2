* The cells of bench lvlshift
* lvlshift
.subckt lvlshift a an y yn vdd_core vg vss
xpulla latchn a vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
xpullan latch an vss vss sg13_hv_nmos w=6u l=0.45u as=3p ad=3p ps=13u pd=13u
xloadn latchn latch vg vg sg13_hv_pmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xloadp latch latchn vg vg sg13_hv_pmos w=0.8u l=1u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xbootp latch vg cap_cmim w=7u l=7u
xbootn latchn vss cap_cmim w=7u l=7u
cplate vg vss 8f
xdrivep y latchn vg vg sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
xdriven y latchn vss vss sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
xdrivepn yn latch vg vg sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u
xdrivenn yn latch vss vss sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u
.ends lvlshift
