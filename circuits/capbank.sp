* side of the square trim unit, set from the measured filter response
.param capbank_trim=21.1u

.subckt capbank top slow vss

* fixed part, 4.46 pF at tt with the trim unit
* the dcca output, the buffer input, the z wire and the open bank make up the rest of 4.92 pF
xfixed top vss cap_cmim w=50u l=50u
xtrim top vss cap_cmim w={capbank_trim} l={capbank_trim}

* slow-range units, 7.2 pF each, 6.8 times the fast value in all
xunit1 top bottom1 cap_cmim w=68.9u l=68.9u
xunit2 top bottom2 cap_cmim w=68.9u l=68.9u
xunit3 top bottom3 cap_cmim w=68.9u l=68.9u
xunit4 top bottom4 cap_cmim w=68.9u l=68.9u

* bottom plates on metal5, estimated from the kit's extraction rules (7.1 aF/um2, 27.5 aF/um)
cplate1 bottom1 vss 42f
cplate2 bottom2 vss 42f
cplate3 bottom3 vss 42f
cplate4 bottom4 vss 42f

* switches, 200 um in total for under 20 ohm at ss_hot
xswitch1 bottom1 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u
xswitch2 bottom2 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u
xswitch3 bottom3 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u
xswitch4 bottom4 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u

.ends capbank
