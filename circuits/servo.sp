* The integrator's output (out) leaves the cell and returns at ctl, so that the level above can
* open the servo loop with a zero-valued probe pair.
.subckt servo bpp bpn out ctl zp zn vcm vdd vss bias

* reference, 10 uA from the bias block
xref bias bias vdd vdd sg13_hv_pmos w=10u l=4u as=5p ad=5p ps=21u pd=21u

* sense lowpass, 32 kHz differential
xsense_p bpp sense_p vss rppd w=0.5u l=969u b=0 ; 500 kOhm
xsense_n bpn sense_n vss rppd w=0.5u l=969u b=0
xsense_cap sense_p sense_n cap_cmim w=58u l=58u ; 5 pF

* degenerated pmos pair, 1 uA a side
xtail_p source_p bias vdd vdd sg13_hv_pmos w=2u l=8u as=1p ad=1p ps=5u pd=5u ; 1 uA, long for matching
xtail_n source_n bias vdd vdd sg13_hv_pmos w=2u l=8u as=1p ad=1p ps=5u pd=5u
xinput_p fold_p sense_p source_p source_p sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
xinput_n fold_n sense_n source_n source_n sg13_hv_pmos w=10u l=2u as=5p ad=5p ps=21u pd=21u
xdegen source_p source_n vss rppd w=0.5u l=388u b=0 ; 200 kOhm, sets 3.6 uS with the pair

* tenfold current division into the integrating capacitor
xdiode_p fold_p fold_p vss vss sg13_hv_nmos w=10u l=8u as=5p ad=5p ps=21u pd=21u
xdiode_n fold_n fold_n vss vss sg13_hv_nmos w=10u l=8u as=5p ad=5p ps=21u pd=21u
xsink out fold_p vss vss sg13_hv_nmos w=2u l=16u as=1p ad=1p ps=5u pd=5u ; 0.1 uA, large for low flicker noise at ctl
xturn turn fold_n vss vss sg13_hv_nmos w=2u l=16u as=1p ad=1p ps=5u pd=5u
xturn_diode turn turn vdd vdd sg13_hv_pmos w=4u l=16u as=2p ad=2p ps=9u pd=9u
xsource out turn vdd vdd sg13_hv_pmos w=4u l=16u as=2p ad=2p ps=9u pd=9u
xintegrate out vss cap_cmim w=155u l=155u ; 36 pF, unity loop gain near 500 Hz at code 8

* trim stage, ctl against vcm, 200 kOhm of degeneration for 0.3 pA/sqrt(Hz) at each Z
xtrim_p zp ctl trim_p vss sg13_hv_nmos w=10u l=4u as=5p ad=5p ps=21u pd=21u ; large, for low flicker noise
xtrim_n zn vcm trim_n vss sg13_hv_nmos w=10u l=4u as=5p ad=5p ps=21u pd=21u
xdegen_p trim_p trim vss rppd w=0.5u l=388u b=0
xdegen_n trim_n trim vss rppd w=0.5u l=388u b=0
xtrim_tail trim trim_bias vss vss sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=9u pd=9u ; +-1.2 uA of trim
xtrim_mirror trim_bias trim_bias vss vss sg13_hv_nmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
xtrim_source trim_bias bias vdd vdd sg13_hv_pmos w=2.4u l=4u as=1.2p ad=1.2p ps=5.8u pd=5.8u ; 2.4 uA, so the full range holds at every corner

* common-mode return, 1.2 uA into each Z node
* The trim stage sinks 1.2 uA from each Z node at balance, and the integrator's common-mode loop
* moved the output by 27 mV to take it up, so matched sources give it back. Their 1 MOhm of
* degeneration keeps their noise near 0.13 pA/sqrt(Hz).
xreturn_sink return_bias trim_bias vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u ; 1.2 uA
xreturn_diode return_bias return_bias return_top vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
xreturn_degen vdd return_top vss rppd w=0.5u l=1938u b=0 ; 1 MOhm
xreturn_p zp return_bias return_p vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
xreturn_n zn return_bias return_n vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
xreturn_degen_p vdd return_p vss rppd w=0.5u l=1938u b=0
xreturn_degen_n vdd return_n vss rppd w=0.5u l=1938u b=0

* bottom plates and wiring, estimated
cplate_sense sense_n vss 15f
cwire_ctl ctl vss 10f

.ends servo
