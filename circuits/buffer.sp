.subckt buffer inp inn out vdd vss bias

* bias reference, 10 uA sunk by the bias block
xbias_diode bias bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u

* tail bias
xtail_source tail_bias bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xtail_diode tail_bias tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u

* cascode gates
* the diodes are a few times narrower than the cascodes, so they sit about one overdrive higher
xncasc_source ncasc bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xncasc_diode ncasc ncasc vss vss sg13_hv_nmos w=1u l=2.3u as=0.5p ad=0.5p ps=3u pd=3u
xpcasc_sink pcasc tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u
xpcasc_diode pcasc pcasc vdd vdd sg13_hv_pmos w=1.3u l=1u as=0.65p ad=0.65p ps=3.6u pd=3.6u

* class-ab control gates
* each stack replicates an output device at 1/40 and a control device at 0.4 of its width
xabn_source abn bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xabn_replica abn abn abn_low vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u
xoutn_replica abn_low abn_low vss vss sg13_hv_nmos w=2.25u l=0.45u as=1.25p ad=1.25p ps=6u pd=6u
xabp_sink abp tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u
xabp_replica abp abp abp_high vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xoutp_replica abp_high abp_high vdd vdd sg13_hv_pmos w=4u l=0.4u as=2.5p ad=2.5p ps=11u pd=11u

* input pair and tail, 160 uA
* about 0.1 V of overdrive keeps vgs plus the tail's vdsat under 1.12 V at ss_cold
xtail tail tail_bias vss vss sg13_hv_nmos w=104u l=1u ng=8 as=32.5p ad=26p ps=135u pd=108u
xinput_pos fold_out inp tail vss sg13_hv_nmos w=36u l=0.45u ng=4 as=15p ad=10p ps=63u pd=42u
xinput_neg fold_mirror inn tail vss sg13_hv_nmos w=36u l=0.45u ng=4 as=15p ad=10p ps=63u pd=42u

* folded cascode, 130 uA per side
xtop_mirror fold_mirror bias vdd vdd sg13_hv_pmos w=65u l=1u ng=5 as=19.5p ad=19.5p ps=81u pd=81u
xtop_out fold_out bias vdd vdd sg13_hv_pmos w=65u l=1u ng=5 as=19.5p ad=19.5p ps=81u pd=81u
xpcasc_mirror mirror_gate pcasc fold_mirror vdd sg13_hv_pmos w=24u l=0.4u ng=3 as=10p ad=10p ps=42u pd=42u
xpcasc_out gate_p pcasc fold_out vdd sg13_hv_pmos w=24u l=0.4u ng=3 as=10p ad=10p ps=42u pd=42u
xncasc_mirror mirror_gate ncasc sink_mirror vss sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u
xncasc_out gate_n ncasc sink_out vss sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u
xsink_mirror sink_mirror mirror_gate vss vss sg13_hv_nmos w=25u l=1u ng=2 as=12.5p ad=6.25p ps=52u pd=26u
xsink_out sink_out mirror_gate vss vss sg13_hv_nmos w=25u l=1u ng=2 as=12.5p ad=6.25p ps=52u pd=26u

* floating class-ab control, 25 uA each
xab_p gate_n abp gate_p vdd sg13_hv_pmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u
xab_n gate_p abn gate_n vss sg13_hv_nmos w=5u l=0.5u as=2.5p ad=2.5p ps=11u pd=11u

* output stage, about 0.4 mA quiescent
xout_p out gate_p vdd vdd sg13_hv_pmos w=160u l=0.4u ng=10 as=60p ad=50p ps=246u pd=205u
xout_n out gate_n vss vss sg13_hv_nmos w=90u l=0.45u ng=8 as=31.25p ad=25p ps=130u pd=104u

* miller compensation
* the nulling resistors (about 1.7 kOhm) put a left-half-plane zero near the 2 pF output pole
xzero_p gate_p comp_p vss rppd w=2u l=13u b=0
xzero_n gate_n comp_n vss rppd w=2u l=13u b=0
xcomp_p comp_p out cap_cmim w=20u l=20u
xcomp_n comp_n out cap_cmim w=20u l=20u

* estimated bottom plates and wiring
cplate_p out vss 72f
cplate_n out vss 72f
cwire_out out vss 20f
cwire_gate_p gate_p vss 10f
cwire_gate_n gate_n vss 10f
cwire_fold_out fold_out vss 5f
cwire_fold_mirror fold_mirror vss 5f
cwire_mirror mirror_gate vss 5f

.ends buffer
