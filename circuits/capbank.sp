* side of the square trim unit, set from the measured filter response
.param capbank_trim=16.5u

* bottom-plate estimate as a fraction of each slow unit, until extraction
.param capbank_plate=0.1

.subckt capbank top slow vss

* fixed part
* the dcca output and the buffer input are counted as 0.2 pF of the 4.92 pF at z
xfixed top vss cap_cmim w=30u l=30u
xtrim top vss cap_cmim w={capbank_trim} l={capbank_trim}

* slow-range units
xunit1 top bottom1 cap_cmim w=72.5u l=72.5u
xunit2 top bottom2 cap_cmim w=72.5u l=72.5u
xunit3 top bottom3 cap_cmim w=72.5u l=72.5u
xunit4 top bottom4 cap_cmim w=72.5u l=72.5u

* bottom plates, estimated
cplate1 bottom1 vss {capbank_plate*7.9p}
cplate2 bottom2 vss {capbank_plate*7.9p}
cplate3 bottom3 vss {capbank_plate*7.9p}
cplate4 bottom4 vss {capbank_plate*7.9p}

* switches, 200 um in total for under 20 ohm at ss_hot
xswitch1 bottom1 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u
xswitch2 bottom2 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u
xswitch3 bottom3 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u
xswitch4 bottom4 slow vss vss sg13_hv_nmos w=50u l=0.45u ng=10 as=12.5p ad=12.5p ps=55u pd=55u

.ends capbank
