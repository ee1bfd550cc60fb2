* dcca
.subckt ladder_n in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss
xr4 in vg n4 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr3 n4 vg n3 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr2 n3 vg n2 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr1 n2 vg n1 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xr0 n1 vg n0 vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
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
xt1 n0 vg lt vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xt2 lt vg dump vss sg13_hv_nmos w=0.4u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
.ends ladder_n

.subckt ladder_p in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd
xr4 in vss n4 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr3 n4 vss n3 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr2 n3 vss n2 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr1 n2 vss n1 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xr0 n1 vss n0 vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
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
xt1 n0 vss lt vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
xt2 lt vss dump vdd sg13_hv_pmos w=0.9u l=0.5u as=0.45p ad=0.45p ps=2.8u pd=2.8u
.ends ladder_p

.subckt dcca_half x zown zother b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss vbp vbn vbpc vbnc vcn vcp
xa1 mid x tail vss sg13_hv_nmos w=20u l=1u as=10p ad=10p ps=41u pd=41u
xa2 a2 vcm tail vss sg13_hv_nmos w=20u l=1u as=10p ad=10p ps=41u pd=41u
xa3 a2 a2 vdd vdd sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
xa4 mid a2 vdd vdd sg13_hv_pmos w=4u l=4u as=2p ad=2p ps=9u pd=9u
xat tail vbn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
cmid mid vss 20f
xtp gn vbp vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u
xdn gn gn mid vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xdp gp gp mid vdd sg13_hv_pmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u
xtn gp vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xmn pin gn x vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u
xmp nin gp x vdd sg13_hv_pmos w=36u l=0.5u as=18p ad=18p ps=73u pd=73u
xln nin on dn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss ladder_n
xlp pin op dp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd ladder_p
xsn on fn vss vss sg13_hv_nmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xcn fn vcn on vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xfn fn vbp vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u
xsnd dn fnd vss vss sg13_hv_nmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xcnd fnd vcn dn vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xfnd fnd vbp vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u
xz1 c1 fn vss vss sg13_hv_nmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xk1 zown vcn c1 vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u
xz2 c2 fn vss vss sg13_hv_nmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xk2 pm vcn c2 vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u
xpd pd pm vdd vdd sg13_hv_pmos w=20u l=0.75u as=10p ad=10p ps=41u pd=41u
xpdk pm vbpc pd vdd sg13_hv_pmos w=20u l=0.5u as=10p ad=10p ps=41u pd=41u
xpo po pm vdd vdd sg13_hv_pmos w=20u l=0.75u as=10p ad=10p ps=41u pd=41u
xpok zother vbpc po vdd sg13_hv_pmos w=20u l=0.5u as=10p ad=10p ps=41u pd=41u
xsp op fp vdd vdd sg13_hv_pmos w=20u l=0.75u as=10p ad=10p ps=41u pd=41u
xcp fp vcp op vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xfp fp vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xspd dp fpd vdd vdd sg13_hv_pmos w=20u l=0.75u as=10p ad=10p ps=41u pd=41u
xcpd fpd vcp dp vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xfpd fpd vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xzp1 e1 fp vdd vdd sg13_hv_pmos w=20u l=0.75u as=10p ad=10p ps=41u pd=41u
xkp1 zown vcp e1 vdd sg13_hv_pmos w=18u l=0.5u as=9p ad=9p ps=37u pd=37u
xzp2 e2 fp vdd vdd sg13_hv_pmos w=20u l=0.75u as=10p ad=10p ps=41u pd=41u
xkp2 nm vcp e2 vdd sg13_hv_pmos w=18u l=0.5u as=9p ad=9p ps=37u pd=37u
xnd nd nm vss vss sg13_hv_nmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xndk nm vbnc nd vss sg13_hv_nmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xno no nm vss vss sg13_hv_nmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xnok zother vbnc no vss sg13_hv_nmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
.ends dcca_half

.subckt dcca xp xn zp zn cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias
xbd bias bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xbp vbn bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xbn vbn vbn vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xbpcs vbpc vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xbpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u
xbncs vbnc bias vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u
xbnc vbnc vbnc vss vss sg13_hv_nmos w=0.4u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
xcns vcn bias vdd vdd sg13_hv_pmos w=6u l=2u as=3p ad=3p ps=13u pd=13u
xcnr vcn vcn rn vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
Xrcn rn vss vss rppd w=0.5u l=240u
xcps vcp vbn vss vss sg13_hv_nmos w=0.8u l=2u as=0.4p ad=0.4p ps=2.6u pd=2.6u
xcpr vcp vcp rp vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
Xrcp vdd rp vss rppd w=0.5u l=240u
xhp xp zp zn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbpc vbnc vcn vcp dcca_half
xhn xn zn zp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbpc vbnc vcn vcp dcca_half
xzpa zpa bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xzpak zp vbpc zpa vdd sg13_hv_pmos w=15u l=0.5u as=7.5p ad=7.5p ps=31u pd=31u
xzpb zpb cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xzpbk zp vbnc zpb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
xzna zna bias vdd vdd sg13_hv_pmos w=15u l=2u as=7.5p ad=7.5p ps=31u pd=31u
xznak zn vbpc zna vdd sg13_hv_pmos w=15u l=0.5u as=7.5p ad=7.5p ps=31u pd=31u
xznb znb cmc vss vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xznbk zn vbnc znb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
.ends dcca
