* ladder sizing
* A unit's time constant goes as L^2/(mobility*overdrive), so the units are short, and narrow to
* keep their resistance up: 11 kOhm (N) and 10 kOhm (P) at typical, an estimated 15 ps each. The out
* noise current of a ladder is about sqrt(4kT/(3R)), 0.7 pA/sqrt(Hz) here, and four ladders reach
* each Z node, so units under about 5 kOhm would spend most of the 2.6 pA/sqrt(Hz) on their own.
* Units of 30 um2 cannot also stay under 0.05 ns, which would bound R under 1 kOhm.
* At code 8 the out current is I/8, and a difference dV between out and dump drives about
* dV/(3R) through the ladder. Keeping that under 0.6% of I/8 at the 35 uA signal peak (26 nA)
* with R = 11 kOhm bounds dV at 0.9 mV. The signal itself makes that difference across the two
* terminal resistances, so each terminal is a flipped voltage follower whose common-gate device is
* boosted by a common-source stage. Both terminals are the same circuit and rest at the same
* voltage, and their difference stays under 0.1 mV at full signal.

.subckt ladder_n in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss
* series units
xr4 in vg n4 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ 11 kOhm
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

* the out switches of the P ladder take the complement bits
.subckt ladder_p in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd
* series units
xr4 in vss n4 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u $ 10 kOhm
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

* Each half conveys its X current to its own Z and, inverted, to the other Z. The current that zp
* draws from its load is alpha*(Ix+ - Ix-)/2, with Ix the current that the load pushes into x, so
* zp follows xp like a positive current conveyor and common-mode X current does not reach Z.
.subckt dcca_half x zown zother b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss
+ vbp vbn vbpc vbnc vcn vcp
* error amplifier
xa1 mid x tail tail sg13_hv_pmos w=40u l=1u as=20p ad=20p ps=81u pd=81u $ PMOS in its own well, wide for low flicker noise
xa2 a2 vcm tail tail sg13_hv_pmos w=40u l=1u as=20p ad=20p ps=81u pd=81u
xa3 a2 a2 vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u $ long, for low noise
xa4 mid a2 vss vss sg13_hv_nmos w=2u l=4u as=1p ad=1p ps=5u pd=5u
xat tail vbp vdd vdd sg13_hv_pmos w=30u l=2u as=15p ad=15p ps=61u pd=61u $ 20 uA, twice the reference
xcc mid vss cap_cmim w=7.3u l=7.3u $ 80 fF, phase margin with 0.3 pF on x, bottom plate on vss

* class-AB follower
xtp gn vbp vdd vdd sg13_hv_pmos w=9u l=2u as=4.5p ad=4.5p ps=19u pd=19u $ 6 uA
xdn gn gn mid vss sg13_hv_nmos w=9u l=0.5u as=4.5p ad=4.5p ps=19u pd=19u $ three quarters of xmn, 8 uA quiescent
xdp gp gp mid mid sg13_hv_pmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u $ three quarters of xmp, own well as xmp
xtn gp vbn vss vss sg13_hv_nmos w=1.2u l=2u as=0.6p ad=0.6p ps=3.4u pd=3.4u $ 6 uA
xmn pin gn x vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u $ short, for speed
xmp nin gp x x sg13_hv_pmos w=16u l=0.5u as=8p ad=8p ps=33u pd=33u $ own well, so gp stays above the saturation voltage of xtn

* ladders
xln nin on dn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss ladder_n
xlp pin op dp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd ladder_p

* N ladder out and dump terminals
xsn on fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ 0.3 V overdrive at typical current, for low noise
xsn2 on fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ twin of xsn, so each copy below takes half
xcn fn gn1 on vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ weak inversion at 8 uA
xgn gn1 on vss vss sg13_hv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u $ its gate voltage at 2 uA sets the terminal, near 0.7 V
xcgn1 gn1 vss cap_cmim w=5.7u l=5.7u $ 50 fF, keeps the boost loop damped
xgnl gn1 vbp vdd vdd sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ 2 uA
xfn fn vbp vdd vdd sg13_hv_pmos w=12u l=2u as=6p ad=6p ps=25u pd=25u $ 8 uA, sets the speed of the terminal
xsnd dn fnd vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xsnd2 dn fnd vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xcnd fnd gn2 dn vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xgnd gn2 dn vss vss sg13_hv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u
xcgn2 gn2 vss cap_cmim w=5.7u l=5.7u
xgndl gn2 vbp vdd vdd sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u
xfnd fnd vbp vdd vdd sg13_hv_pmos w=12u l=2u as=6p ad=6p ps=25u pd=25u

* N ladder copies, direct to own Z and into the inverting mirror
xz1 c1 fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ one of the two terminal devices, so a differential input gives alpha at each Z
xk1 zown vcn c1 vss sg13_hv_nmos w=24u l=0.5u as=12p ad=12p ps=49u pd=49u $ wide, so the copy's drain moves little with signal
xz2 c2 fn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xk2 pm vcn c2 vss sg13_hv_nmos w=24u l=0.5u as=12p ad=12p ps=49u pd=49u

* inverting PMOS mirror to the other Z
xpd pd pm vdd vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ short, this mirror adds a pole to one path only
xpdk pm vbpc pd vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ wide-swing cascode, both drains match
xpo po pm vdd vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xpok zother vbpc po vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u

* P ladder out and dump terminals
xsp op fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ 0.35 V overdrive at typical current, for low noise
xsp2 op fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ twin of xsp
xcp fp gp1 op vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ weak inversion at 8 uA
xgp gp1 op vdd vdd sg13_hv_pmos w=12u l=1u as=6p ad=6p ps=25u pd=25u $ its gate voltage at 2 uA sets the terminal, near vdd-0.7 V
xcgp1 gp1 vdd cap_cmim w=5.7u l=5.7u $ 50 fF
xgpl gp1 vbn vss vss sg13_hv_nmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ 2 uA
xfp fp vbn vss vss sg13_hv_nmos w=1.6u l=2u as=0.8p ad=0.8p ps=4.2u pd=4.2u $ 8 uA, sets the speed of the terminal
xspd dp fpd vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xspd2 dp fpd vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xcpd fpd gp2 dp vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xgpd gp2 dp vdd vdd sg13_hv_pmos w=12u l=1u as=6p ad=6p ps=25u pd=25u
xcgp2 gp2 vdd cap_cmim w=5.7u l=5.7u
xgpdl gp2 vbn vss vss sg13_hv_nmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xfpd fpd vbn vss vss sg13_hv_nmos w=1.6u l=2u as=0.8p ad=0.8p ps=4.2u pd=4.2u

* P ladder copies, direct to own Z and into the inverting mirror
xzp1 e1 fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ one of the two terminal devices, as xz1
xkp1 zown vcp e1 vdd sg13_hv_pmos w=36u l=0.5u as=18p ad=18p ps=73u pd=73u $ wide, as xk1
xzp2 e2 fp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xkp2 nm vcp e2 vdd sg13_hv_pmos w=36u l=0.5u as=18p ad=18p ps=73u pd=73u

* inverting NMOS mirror to the other Z
xnd nd nm vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ same as xsn
xndk nm vbnc nd vss sg13_hv_nmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u $ wide-swing cascode, both drains match
xno no nm vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xnok zother vbnc no vss sg13_hv_nmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u
.ends dcca_half

.subckt dcca xp xn zp zn cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias
* bias lines
xbd bias bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u $ 0.3 V overdrive at 10 uA leaves headroom for every source
xbp vbn bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u $ 10 uA
xbn vbn vbn vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u $ same as the cmc sinks
xbpcs vbpc vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u $ 4 uA
xbpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u $ about 1.35 V under vdd
xbncs vbnc bias vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u $ 4 uA
xbnc vbnc vbnc vss vss sg13_hv_nmos w=0.4u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ about 1.5 V

* copy cascode gates, replicas of the terminals
xcns vcn bias vdd vdd sg13_hv_pmos w=3u l=2u as=1.5p ad=1.5p ps=7u pd=7u $ 2 uA
xcnr vcn vcn rn vss sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u $ puts the copy drains near the out terminal
xcng rn rn vss vss sg13_hv_nmos w=4u l=1u as=2p ad=2p ps=9u pd=9u $ same as xgn at its current
xcps vcp vbn vss vss sg13_hv_nmos w=0.4u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u $ 2 uA
xcpr vcp vcp rp vdd sg13_hv_pmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u $ puts the copy drains near the out terminal
xcpg rp rp vdd vdd sg13_hv_pmos w=12u l=1u as=6p ad=6p ps=25u pd=25u $ same as xgp at its current

* halves
xhp xp zp zn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbpc vbnc vcn vcp dcca_half
xhn xn zn zp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbpc vbnc vcn vcp dcca_half

* Z current sources, the sinks follow cmc
xzpa zpa bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u $ 10 uA, same as xbd
xzpak zp vbpc zpa vdd sg13_hv_pmos w=15u l=0.5u as=7.5p ad=7.5p ps=31u pd=31u $ cascode for the Z resistance
xzpb zpb cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u $ copies the CMFB's diode exactly
xzpbk zp vbnc zpb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ cascode for the Z resistance
xzna zna bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xznak zn vbpc zna vdd sg13_hv_pmos w=15u l=0.5u as=7.5p ad=7.5p ps=31u pd=31u
xznb znb cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xznbk zn vbnc znb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
.ends dcca
