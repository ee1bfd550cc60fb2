* The cells of bench buffer
* buffer
.subckt buffer inp inn out vdd vss bias
xbias_diode bias bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xtail_source tail_bias bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xtail_diode tail_bias tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u
xncasc_source ncasc bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xncasc_diode ncasc ncasc vss vss sg13_hv_nmos w=1u l=1.5u as=0.5p ad=0.5p ps=3u pd=3u
xpcasc_sink pcasc tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u
xpcasc_diode pcasc pcasc vdd vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xabn_source abn bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xabn_replica abn abn abn_low vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u
xoutn_replica abn_low abn_low vss vss sg13_hv_nmos w=2.5u l=0.5u as=1.25p ad=1.25p ps=6u pd=6u
xabp_sink abp tail_bias vss vss sg13_hv_nmos w=6.5u l=1u as=3.25p ad=3.25p ps=14u pd=14u
xabp_replica abp abp abp_high vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xoutp_replica abp_high abp_high vdd vdd sg13_hv_pmos w=5u l=0.5u as=2.5p ad=2.5p ps=11u pd=11u
xtail tail tail_bias vss vss sg13_hv_nmos w=104u l=1u ng=8 as=6.5p ad=6.5p ps=120u pd=120u
xinput_pos fold_out inp tail vss sg13_hv_nmos w=40u l=0.5u ng=4 as=5p ad=5p ps=50u pd=50u
xinput_neg fold_mirror inn tail vss sg13_hv_nmos w=40u l=0.5u ng=4 as=5p ad=5p ps=50u pd=50u
xtop_mirror fold_mirror bias vdd vdd sg13_hv_pmos w=65u l=1u ng=5 as=9.75p ad=6.5p ps=86u pd=68u
xtop_out fold_out bias vdd vdd sg13_hv_pmos w=65u l=1u ng=5 as=9.75p ad=6.5p ps=86u pd=68u
xpcasc_mirror mirror_gate pcasc fold_mirror vdd sg13_hv_pmos w=30u l=0.5u ng=3 as=5p ad=5p ps=40u pd=40u
xpcasc_out gate_p pcasc fold_out vdd sg13_hv_pmos w=30u l=0.5u ng=3 as=5p ad=5p ps=40u pd=40u
xncasc_mirror mirror_gate ncasc sink_mirror vss sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u
xncasc_out gate_n ncasc sink_out vss sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u
xsink_mirror sink_mirror mirror_gate vss vss sg13_hv_nmos w=25u l=1u ng=2 as=6.25p ad=6.25p ps=30u pd=30u
xsink_out sink_out mirror_gate vss vss sg13_hv_nmos w=25u l=1u ng=2 as=6.25p ad=6.25p ps=30u pd=30u
xab_p gate_n abp gate_p vdd sg13_hv_pmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u
xab_n gate_p abn gate_n vss sg13_hv_nmos w=5u l=0.5u as=2.5p ad=2.5p ps=11u pd=11u
xout_p out gate_p vdd vdd sg13_hv_pmos w=200u l=0.5u ng=10 as=16.5p ad=15p ps=183u pd=180u
xout_n out gate_n vss vss sg13_hv_nmos w=100u l=0.5u ng=8 as=9.4p ad=7.5p ps=94u pd=85u
xzero_p gate_p comp_p vss rppd w=2u l=13u b=0
xzero_n gate_n comp_n vss rppd w=2u l=13u b=0
xcomp_p comp_p out cap_cmim w=20u l=20u
xcomp_n comp_n out cap_cmim w=20u l=20u
cplate_p out vss 46f
cplate_n out vss 46f
cwire_out out vss 20f
cwire_gate_p gate_p vss 10f
cwire_gate_n gate_n vss 10f
cwire_fold_out fold_out vss 5f
cwire_fold_mirror fold_mirror vss 5f
cwire_mirror mirror_gate vss 5f
.ends buffer
