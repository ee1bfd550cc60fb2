* bias
.subckt bias ibias vcm vg bd1 bd2 bb1 bb2 bb3 bb4 bc1 bc2 vdd vss
xcascode0 ibias ibias ref vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror0 ref ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xmirror1 tail1 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode1 bd1 ibias tail1 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror2 tail2 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode2 bd2 ibias tail2 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror3 tail3 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode3 bb1 ibias tail3 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror4 tail4 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode4 bb2 ibias tail4 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror5 tail5 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode5 bb3 ibias tail5 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror6 tail6 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode6 bb4 ibias tail6 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror7 tail7 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode7 bc1 ibias tail7 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror8 tail8 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode8 bc2 ibias tail8 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xupper vdd vcm vss rhigh w=1u l=360u b=0
xlower vcm vss vss rhigh w=1u l=360u b=0
xvcmcap1 vcm vss cap_cmim w=71u l=71u
xvcmcap2 vcm vss cap_cmim w=71u l=71u
xvcmcap3 vcm vss cap_cmim w=71u l=71u
xvcmcap4 vcm vss cap_cmim w=71u l=71u
xvgres vdd vg vss rhigh w=1u l=180u b=0
xvgcap1 vg vss cap_cmim w=71u l=71u
xvgcap2 vg vss cap_cmim w=71u l=71u
xvgcap3 vg vss cap_cmim w=71u l=71u
xvgcap4 vg vss cap_cmim w=71u l=71u
.ends bias
