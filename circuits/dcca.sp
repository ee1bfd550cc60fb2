* digitally controlled current amplifier, fully differential, with its ladders

* ladder unit and terminal resistance
* The unit is short and narrow so that its own time constant (about L^2/(mobility*overdrive))
* stays near 10 ps while its resistance stays near 9 kOhm. The ladder's out noise current is about
* sqrt(4kT/(3R)), and four ladders reach each Z node, so units under about 5 kOhm would take most
* of the 2.6 pA/sqrt(Hz) budget on their own.
* Out-to-dump limit: at code 8 the out current is I/8, and a difference dV between out and dump
* drives about dV/(3R) through the ladder. Keeping that under 0.6% of I/8 at the 35 uA signal
* peak (26 nA) with R = 9 kOhm gives dV under 0.7 mV. The difference that matters is the one the
* signal itself makes across the two terminal resistances, so each terminal is a flipped voltage
* follower, whose resistance (tens of ohms) is under 1% of the 2R leg.

.subckt ladder_n in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss
* series units
xr4 in vg n4 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ 9 kOhm at 2 V overdrive, about 10 ps
xr3 n4 vg n3 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr2 n3 vg n2 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr1 n2 vg n1 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr0 n1 vg n0 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* legs, fixed half then switch pair
xf5 in vg l5 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xo5 l5 b5 out vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xd5 l5 bn5 dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xf4 n4 vg l4 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xo4 l4 b4 out vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xd4 l4 bn4 dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xf3 n3 vg l3 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xo3 l3 b3 out vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xd3 l3 bn3 dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xf2 n2 vg l2 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xo2 l2 b2 out vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xd2 l2 bn2 dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xf1 n1 vg l1 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xo1 l1 b1 out vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xd1 l1 bn1 dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xf0 n0 vg l0 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xo0 l0 b0 out vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xd0 l0 bn0 dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* termination
xt1 n0 vg lt vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xt2 lt vg dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
.ends ladder_n

* The P ladder's out switches take the complement bits, so a set bit still steers its leg to out.
.subckt ladder_p in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd
* series units
xr4 in vss n4 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u $ 9 kOhm at 2 V overdrive with a quarter of the NMOS mobility
xr3 n4 vss n3 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr2 n3 vss n2 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr1 n2 vss n1 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr0 n1 vss n0 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u

* legs, fixed half then switch pair
xf5 in vss l5 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xo5 l5 bn5 out vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xd5 l5 b5 dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xf4 n4 vss l4 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xo4 l4 bn4 out vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xd4 l4 b4 dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xf3 n3 vss l3 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xo3 l3 bn3 out vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xd3 l3 b3 dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xf2 n2 vss l2 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xo2 l2 bn2 out vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xd2 l2 b2 dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xf1 n1 vss l1 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xo1 l1 bn1 out vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xd1 l1 b1 dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xf0 n0 vss l0 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xo0 l0 bn0 out vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xd0 l0 b0 dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u

* termination
xt1 n0 vss lt vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xt2 lt vss dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
.ends ladder_p

* One half conveys its X current to its own Z and, inverted, to the other Z. The current that the
* own Z pin sinks from its load rises by alpha times the current pushed into x.
.subckt dcca_half x zown zother b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss
+ vbp vbn vbpc vbnc vcn vcp
* error amplifier
xa1 mid x tail vss sg13_hv_nmos w=20u l=1u as=10p ad=10p ps=41u pd=41u $ weak inversion for gm and low noise
xa2 a2 vcm tail vss sg13_hv_nmos w=20u l=1u as=10p ad=10p ps=41u pd=41u
xa3 a2 a2 vdd vdd sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u $ long load keeps its noise under the pair's
xa4 mid a2 vdd vdd sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
xat tail vbn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ 20 uA, twice the reference
cmid mid vss 20f $ estimated wiring

* class-AB follower
xtp gn vbp vdd vdd sg13_hv_pmos w=9u l=2u as=4.5p ad=4.5p ps=19u pd=19u $ 6 uA
xdn gn gn mid vss sg13_hv_nmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u $ half of xmn, sets 12 uA quiescent
xdp gp gp mid vdd sg13_hv_pmos w=8u l=0.5u as=4p ad=4p ps=17u pd=17u $ half of xmp
xtn gp vbn vss vss sg13_hv_nmos w=1.2u l=2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ 6 uA
xmn pin gn x vss sg13_hv_nmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ short for speed, moderate inversion
xmp nin gp x vdd sg13_hv_pmos w=16u l=0.5u as=8p ad=8p ps=33u pd=33u $ three times xmn for the mobility ratio

* ladders
xln nin on dn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss ladder_n
xlp pin op dp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd ladder_p

* N ladder out and dump terminals
xsn on fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ saturated to 50 uA with 0.5 V across it
xcn fn vcn on vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ matches the replica that sets vcn
xfn fn vbp vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u $ 8 uA, sets the terminal's speed
xsnd dn fnd vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xcnd fnd vcn dn vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xfnd fnd vbp vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u

* N ladder copies, direct to own Z and into the inverting mirror
xz1 c1 fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ same as xsn
xk1 zown vcn c1 vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u $ three times xcn, so its source sits near the out terminal at typical current
xz2 c2 fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xk2 pm vcn c2 vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u

* inverting PMOS mirror to the other Z
xpd pd pm vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ 0.3 V overdrive at 50 uA
xpdk pm vbpc pd vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xpo po pm vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xpok zother vbpc po vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u

* P ladder out and dump terminals
xsp op fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ saturated to 50 uA with 0.5 V across it
xcp fp vcp op vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ matches the replica that sets vcp
xfp fp vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u $ 8 uA, sets the terminal's speed
xspd dp fpd vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xcpd fpd vcp dp vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xfpd fpd vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u

* P ladder copies, direct to own Z and into the inverting mirror
xzp1 e1 fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ same as xsp
xkp1 zown vcp e1 vdd sg13_hv_pmos w=18u l=0.5u as=9p ad=9p ps=37u pd=37u $ three times xcp
xzp2 e2 fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xkp2 nm vcp e2 vdd sg13_hv_pmos w=18u l=0.5u as=9p ad=9p ps=37u pd=37u

* inverting NMOS mirror to the other Z
xnd nd nm vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ same as xsn
xndk nm vbnc nd vss sg13_hv_nmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u
xno no nm vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xnok zother vbnc no vss sg13_hv_nmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u
.ends dcca_half

.subckt dcca xp xn zp zn cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias
* bias lines
xbd bias bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u $ 0.3 V overdrive at 10 uA leaves headroom for every source
xbp vbn bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xbn vbn vbn vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u $ same as the cmc sinks
xbpcs vbpc vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u $ 4 uA
xbpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u $ about 1.35 V under vdd
xbncs vbnc bias vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u $ 4 uA
xbnc vbnc vbnc vss vss sg13_hv_nmos w=0.4u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ about 1.5 V

* terminal voltage replicas
xcns vcn bias vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u $ 8 uA
xcnr vcn vcn rn vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ same as xcn
rcn rn vss vss rppd w=0.5u l=240u $ 0.5 V at 8 uA
xcps vcp vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u $ 8 uA
xcpr vcp vcp rp vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ same as xcp
rcp vdd rp vss rppd w=0.5u l=240u

* halves
xhp xp zp zn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbpc vbnc vcn vcp dcca_half
xhn xn zn zp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbpc vbnc vcn vcp dcca_half

* Z current sources, the sinks follow cmc
xzpa zpa bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u $ 10 uA, same as xbd
xzpak zp vbpc zpa vdd sg13_hv_pmos w=15u l=0.5u as=7.5p ad=7.5p ps=31u pd=31u
xzpb zpb cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u $ copies the CMFB's diode exactly
xzpbk zp vbnc zpb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xzna zna bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xznak zn vbpc zna vdd sg13_hv_pmos w=15u l=0.5u as=7.5p ad=7.5p ps=31u pd=31u
xznb znb cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xznbk zn vbnc znb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
.ends dcca
