.subckt buffer inp inn out vdd vss bias

* bias reference
xbias_diode bias bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u ; 10 uA unit, long for mirror accuracy

* tail bias, through an nmos diode so that the tail turns off below about 2 V of vdd
* There the class-AB stage has no headroom, the output devices turn off and the Miller zero moves
* into the right half plane, so an unstarved loop lost its margin and rang at 34 to 50 MHz.
xtail_source tail_feed bias vdd vdd sg13_hv_pmos w=5.06u l=1u as=2.5p ad=2.5p ps=11u pd=11u ; unit copy, 1 percent wider for the drain voltage that xtail_limit takes
xtail_limit tail_feed tail_feed tail_bias vss sg13_hv_nmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u ; narrow and long, about 1 V at 10 uA with its body effect; a pmos in its own well broke the filter's operating point
xtail_diode tail_bias tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u ; one finger of the tail

* cascode gates
xncasc_source ncasc bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u ; unit copy
xncasc_diode ncasc ncasc vss vss sg13_hv_nmos w=1u l=2.3u as=0.5p ad=0.5p ps=3u pd=3u ; weak, so the sinks keep 100 mV over vdsat
xpcasc_sink pcasc tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u ; unit copy
xpcasc_diode pcasc pcasc vdd vdd sg13_hv_pmos w=1.3u l=1u as=0.65p ad=0.65p ps=3.6u pd=3.6u ; weak, so the top sources keep 100 mV over vdsat

* class-ab control gates
xabn_source abn bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u ; unit copy
xabn_replica abn abn abn_low vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u ; density of xab_n at 10 uA
xoutn_replica abn_low abn_low vss vss sg13_hv_nmos w=2.35u l=0.45u as=1.18p ad=1.18p ps=5.7u pd=5.7u ; 1/38 of xout_n sets the quiescent current
xabp_sink abp tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u ; unit copy
xabp_replica abp abp abp_high vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u ; density of xab_p at 10 uA
xoutp_replica abp_high abp_high vdd vdd sg13_hv_pmos w=4.2u l=0.4u as=2.1p ad=2.1p ps=9.4u pd=9.4u ; 1/38 of xout_p

* input pair and tail
xtail tail tail_bias vss vss sg13_hv_nmos w=104u l=1u ng=8 as=32.5p ad=26p ps=135u pd=108u ; 160 uA
xinput_pos fold_out inp tail vss sg13_hv_nmos w=36u l=0.45u ng=4 as=13.5p ad=9p ps=57u pd=38u ; about 0.1 V overdrive, headroom at ss_cold
xinput_neg fold_mirror inn tail vss sg13_hv_nmos w=36u l=0.45u ng=4 as=13.5p ad=9p ps=57u pd=38u ; matched to xinput_pos

* folded cascode
xtop_mirror fold_mirror bias vdd vdd sg13_hv_pmos w=65u l=1u ng=5 as=19.5p ad=19.5p ps=81u pd=81u ; 130 uA, half the tail plus 50 uA
xtop_out fold_out bias vdd vdd sg13_hv_pmos w=65u l=1u ng=5 as=19.5p ad=19.5p ps=81u pd=81u ; matched to xtop_mirror
xpcasc_mirror mirror_gate pcasc fold_mirror vdd sg13_hv_pmos w=24u l=0.4u ng=3 as=8p ad=8p ps=34u pd=34u ; minimum length for the fold pole
xpcasc_out gate_p pcasc fold_out vdd sg13_hv_pmos w=24u l=0.4u ng=3 as=8p ad=8p ps=34u pd=34u ; matched to xpcasc_mirror
xncasc_mirror mirror_gate ncasc sink_mirror vss sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u ; 50 uA, short for speed
xncasc_out gate_n ncasc sink_out vss sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u ; matched to xncasc_mirror
xsink_mirror sink_mirror mirror_gate vss vss sg13_hv_nmos w=12.5u l=0.5u ng=2 as=6.25p ad=3.13p ps=27u pd=14u ; 50 uA, short, its pole sits in the gate_n path
xsink_out sink_out mirror_gate vss vss sg13_hv_nmos w=12.5u l=0.5u ng=2 as=6.25p ad=3.13p ps=27u pd=14u ; matched to xsink_mirror

* floating class-ab control
xab_p gate_n abp gate_p vdd sg13_hv_pmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u ; half of the 50 uA branch
xab_n gate_p abn gate_n vss sg13_hv_nmos w=5u l=0.5u as=2.5p ad=2.5p ps=11u pd=11u ; half of the 50 uA branch

* output stage
xout_p out gate_p vdd vdd sg13_hv_pmos w=160u l=0.4u ng=10 as=48p ad=40p ps=198u pd=165u ; 0.38 mA, minimum length for the 2 pF pole
xout_n out gate_n vss vss sg13_hv_nmos w=90u l=0.45u ng=8 as=28.1p ad=22.5p ps=117.5u pd=94u ; 0.38 mA, minimum length for the 2 pF pole

* miller compensation
xzero_p gate_p comp_p vss rppd w=2u l=13u b=0 ; 1.7 kOhm, zero near the 2 pF output pole
xzero_n gate_n comp_n vss rppd w=2u l=13u b=0 ; 1.7 kOhm, zero near the 2 pF output pole
xcomp_p comp_p out cap_cmim w=18u l=18u ; 0.49 pF, sets the delay, 60 deg margin into the output load at ff_cold
xcomp_n comp_n out cap_cmim w=18u l=18u ; 0.49 pF

* bottom plates (kit metal5 extraction rules) and wiring, estimated
cplate_p out vss 5f
cplate_n out vss 5f
cwire_out out vss 20f
cwire_gate_p gate_p vss 10f
cwire_gate_n gate_n vss 10f
cwire_fold_out fold_out vss 5f
cwire_fold_mirror fold_mirror vss 5f
cwire_mirror mirror_gate vss 5f

.ends buffer
