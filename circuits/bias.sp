.subckt bias ibias vcm vg hold holdn bd1 bd2 bb1 bb2 bb3 bb4 bc1 bc2 bs vdd vss

* reference, cascoded diode pair
xcascode0 ibias ibias ref vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u
xmirror0 ref ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u

* outputs, 10 uA each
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
xmirror9 tail9 ref vss vss sg13_hv_nmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xcascode9 bs ibias tail9 vss sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u

* vcm divider, 250 kohm thevenin
xupper vdd vcm vss rhigh w=1u l=360u b=0
xlower vcm vss vss rhigh w=1u l=360u b=0
xvcmcap1 vcm vss cap_cmim w=71u l=71u
xvcmcap2 vcm vss cap_cmim w=71u l=71u
xvcmcap3 vcm vss cap_cmim w=71u l=71u
xvcmcap4 vcm vss cap_cmim w=71u l=71u

* vg filter
xvgres vdd vg vss rhigh w=1u l=180u b=0
xvgcap1 vg vss cap_cmim w=71u l=71u
xvgcap2 vg vss cap_cmim w=71u l=71u
xvgcap3 vg vss cap_cmim w=71u l=71u
xvgcap4 vg vss cap_cmim w=71u l=71u

* range hold
* A latch, set while vdd is under about 2.4 V and cleared once vcm reaches 0.49 vdd. Vcm lags vdd
* by its filter, so a comparison of the two alone would also assert on a fast step inside the range.
* At dc vcm is vdd/2, so the latch has one solution, released, whenever vdd is above the threshold.
xdivide_upper vdd tap vss rppd w=0.5u l=1186u b=0 ; 612 kOhm
xdivide_middle tap low vss rppd w=0.5u l=558u b=0 ; 288 kOhm, tap at 0.49 vdd
xdivide_lower low vss vss rppd w=0.5u l=581u b=0 ; 300 kOhm, low at vdd/4, 2.8 uA at 3.3 V
xhold_sink hold_bias ref vss vss sg13_hv_nmos w=2u l=10u as=1p ad=1p ps=5u pd=5u ; 1 uA, long for matching, since the threshold follows its current
xhold_diode hold_bias hold_bias vdd vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
xhold_tail hold_tail hold_bias vdd vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u ; 1 uA
xbrown_tail brown_tail hold_bias vdd vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u ; 1 uA

* threshold, 1 uA into the divider's resistor type, so the corners move it mainly by the sheet resistance
xlevel_source level hold_bias vdd vdd sg13_hv_pmos w=2u l=4u as=1p ad=1p ps=5u pd=5u ; 1 uA, as xhold_diode
xlevel level vss vss rppd w=0.5u l=1230u b=0 ; 634 kOhm, 2.4 V of vdd at tt

* release, vcm against tap, pmos pair
xcompare_vcm sense_vcm vcm hold_tail hold_tail sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xcompare_tap decide tap hold_tail hold_tail sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xcompare_diode sense_vcm sense_vcm vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u
xcompare_mirror decide sense_vcm vss vss sg13_hv_nmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u

* brown-out, low against level, pmos pair for its 0.6 V inputs
xbrown_low sense_low low brown_tail brown_tail sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u ; 32 um2 for matching
xbrown_level powered level brown_tail brown_tail sg13_hv_pmos w=8u l=4u as=4p ad=4p ps=17u pd=17u
xbrown_diode sense_low sense_low vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u
xbrown_mirror powered sense_low vss vss sg13_hv_nmos w=2u l=8u as=1p ad=1p ps=5u pd=5u

* decide and powered rest low while vdd is too low for the pairs, so hold is asserted by default
xdecide_low decide vss cap_cmim w=5u l=5u
xpowered_low powered vss cap_cmim w=5u l=5u
xhold_high vdd hold cap_cmim w=5u l=5u

* latch, hold = not (powered and (holdn or decide))
* Decide and powered rise only to their tail nodes, so the pull-up is starved to 0.5 uA.
xhold_limit hold_supply hold_bias vdd vdd sg13_hv_pmos w=1u l=4u as=0.5p ad=0.5p ps=3u pd=3u
xset_p hold powered hold_supply vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xkeep_p keep holdn hold_supply vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xclear_p hold decide keep vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xset_n hold powered clear vss sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xkeep_n clear holdn vss vss sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xclear_n clear decide vss vss sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u
xholdn_p holdn hold vdd vdd sg13_hv_pmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
xholdn_n holdn hold vss vss sg13_hv_nmos w=0.5u l=1u as=0.25p ad=0.25p ps=2u pd=2u

.ends bias
