.subckt cmfb sp sn vcm cmc vdd vss bias

* output sense, 100 kohm each, ccm cancels the pole of the pair's gate
xsensep sp sense vss rppd w=1u l=384u b=0
xsensen sn sense vss rppd w=1u l=384u b=0
xfeedp sense sp cap_cmim w=14u l=14u
xfeedn sense sn cap_cmim w=14u l=14u
* bottom plates on the buffer outputs, estimated from the kit's metal5 extraction rules
cplatep sp vss 3f
cplaten sn vss 3f

* bias diode and 20 uA tail, wide to keep 0.3 V of tail headroom at ss_cold
xdiode bias bias vdd vdd sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u
xtail1 tail bias vdd vdd sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u
xtail2 tail bias vdd vdd sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u

* pmos pair near weak inversion for gm
xinputp dump sense tail vdd sg13_hv_pmos w=20u l=1u as=10p ad=10p ps=41u pd=41u
xinputn cmc vcm tail vdd sg13_hv_pmos w=20u l=1u as=10p ad=10p ps=41u pd=41u

* output diode, the size of the dcca sinks, and its dummy
xoutput cmc cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xdummy dump dump vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

.ends cmfb
