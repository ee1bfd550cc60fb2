* units on the gate rail vg; the switch is half of each 2R leg
.subckt ladder_n in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss
* series units
xr4 in vg n4 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u $ 3.1 kOhm, 1.4 times the 2.5/1.2 unit at the same 3 um2, which divides the terminals' noise at Z by as much; a longer unit drops enough to take xmp out of saturation at ss_cold
xr3 n4 vg n3 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xr2 n3 vg n2 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xr1 n2 vg n1 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xr0 n1 vg n0 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u

* legs, fixed half then switch pair
xf5 in vg l5 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xo5 l5 b5 out vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xd5 l5 bn5 dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xf4 n4 vg l4 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xo4 l4 b4 out vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xd4 l4 bn4 dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xf3 n3 vg l3 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xo3 l3 b3 out vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xd3 l3 bn3 dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xf2 n2 vg l2 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xo2 l2 b2 out vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xd2 l2 bn2 dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xf1 n1 vg l1 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xo1 l1 b1 out vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xd1 l1 bn1 dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xf0 n0 vg l0 vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xo0 l0 b0 out vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xd0 l0 bn0 dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u

* termination
xt1 n0 vg lt vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
xt2 lt vg dump vss sg13_hv_nmos w=2.1u l=1.42u as=1.05p ad=1.05p ps=5.2u pd=5.2u
.ends ladder_n

* units on vss; the out switches take the complement bits
.subckt ladder_p in out dump b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd
* series units
xr4 in vss n4 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u $ 5.6 kOhm, 1.8 times the 4.3/0.7 unit at the same 3 um2; 0.94 um keeps the length term under 0.45%
xr3 n4 vss n3 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xr2 n3 vss n2 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xr1 n2 vss n1 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xr0 n1 vss n0 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u

* legs, fixed half then switch pair
xf5 in vss l5 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xo5 l5 bn5 out vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xd5 l5 b5 dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xf4 n4 vss l4 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xo4 l4 bn4 out vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xd4 l4 b4 dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xf3 n3 vss l3 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xo3 l3 bn3 out vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xd3 l3 b3 dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xf2 n2 vss l2 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xo2 l2 bn2 out vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xd2 l2 b2 dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xf1 n1 vss l1 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xo1 l1 bn1 out vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xd1 l1 b1 dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xf0 n0 vss l0 vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xo0 l0 bn0 out vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xd0 l0 b0 dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u

* termination
xt1 n0 vss lt vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
xt2 lt vss dump vdd sg13_hv_pmos w=3.2u l=0.94u as=1.6p ad=1.6p ps=7.4u pd=7.4u
.ends ladder_p

* Each half holds x at vcm and conveys its current to zown and, inverted, to zother, so zp
* draws alpha*(Ix+ - Ix-)/2 and common-mode X current does not reach Z. amp is the error
* amplifier's output and drive the follower drive that it feeds; the level above joins them.
.subckt dcca_half x zown zother amp drive b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss
+ bias vbn vbh vph vbpc vbnc vcn vcp vtc vfb vfbp
* error amplifier
xa1 amp x tail tail sg13_hv_pmos w=120u l=0.5u ng=8 as=37.5p ad=30p ps=80u pd=64u $ wide and short: near weak inversion at 80 uA for gm, with 60 um2 of gate for flicker noise
xa2 a2 vcm tail tail sg13_hv_pmos w=120u l=0.5u ng=8 as=37.5p ad=30p ps=80u pd=64u
xa3 a2 a2 sa3 vss sg13_hv_nmos w=7u l=1.5u as=3.5p ad=3.5p ps=15u pd=15u
xra3 sa3 vss vss rppd w=2u l=38.5u b=0 $ 5 kOhm, 0.4 V at 80 uA, so the load's noise stays small against the pair
xa4 amp a2 sa4 vss sg13_hv_nmos w=7u l=1.5u as=3.5p ad=3.5p ps=15u pd=15u
xra4 sa4 vss vss rppd w=2u l=38.5u b=0
xat tailc bias vdd vdd sg13_hv_pmos w=160u l=1u ng=8 as=50p ad=40p ps=105u pd=84u $ 160 uA, sixteen times xbd
xatc tail vtc tailc vdd sg13_hv_pmos w=80u l=0.5u ng=4 as=30p ad=20p ps=42u pd=30u $ cascode, so the tail current does not follow vdd
xrz amp cz vss rppd w=1u l=7.5u b=0 $ about 1 kOhm in series with xcc damps the X node with the X1 load
xcc cz vss cap_cmim w=20u l=20u $ 0.4 pF sets the X loop near 130 MHz and the X1 node delay near 0.45 ns

* class-ab follower
xtp gn bias vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=6p ad=3p ps=14u pd=7u $ 6 uA
xdn gn gn drive vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ a third of xmn, so the followers idle at 18 uA
xdp gp gp drive drive sg13_hv_pmos w=14u l=0.5u as=7p ad=7p ps=29u pd=29u $ a third of xmp, own well as xmp
xtn gp vbn vss vss sg13_hv_nmos w=4.8u l=2u as=2.4p ad=2.4p ps=10.6u pd=10.6u $ 6 uA
xmn pin gn x vss sg13_hv_nmos w=12u l=0.5u as=6p ad=6p ps=25u pd=25u $ short, near weak inversion at 24 uA for gm
xmp nin gp x x sg13_hv_pmos w=42u l=0.5u as=21p ad=21p ps=85u pd=85u $ own well, so gp stays above the saturation voltage of xtn

* ladders
xln nin on dn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vg vss ladder_n
xlp pin op dp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vss vdd ladder_p

* Out terminals are boosted flipped followers. The dump terminals are small and fast rather than
* copies of the out terminals: the ladder error is the out-to-dump voltage over 3R, and a dump node
* that rises with the large dump current at code 8 would make that error grow with frequency.
* n ladder out terminal
xsn on tn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ about 0.4 V overdrive at code 63; xsn2 is its twin, so each copy below takes half
xsn2 on tn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xcn tn gn1 on vss sg13_hv_nmos w=12u l=0.5u ng=2 as=6p ad=3p ps=14u pd=7u $ 20 uA; wide, for the gm that damps the terminal against the ladder capacitance and for a low saturation voltage
xgn gn1 on vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ 2 uA sets the terminal near 0.75 V; 8 um2 for flicker noise, which reaches Z as out-to-dump voltage
xgnl gn1 vph vdd vdd sg13_hv_pmos w=0.54u l=1u as=0.27p ad=0.27p ps=2.08u pd=2.08u $ 2 uA
xcgn1 gn1 vss cap_cmim w=15u l=15u $ 0.34 pF holds the boost loop well under the terminal loop
xfn tn vfb sfn vdd sg13_hv_pmos w=5.4u l=1u as=2.7p ad=2.7p ps=11.8u pd=11.8u $ 20 uA
xrfn vdd sfn vss rppd w=1u l=115u b=0 $ 30 kOhm, 0.6 V, so its noise is near that of the resistor

* n ladder dump terminal
xsnd dn tnd vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ small and fast: the dump node must stay stiff at high frequency, and it carries no copy
xsnd2 dn tnd vss vss sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u
xcnd tnd gn2 dn vss sg13_hv_nmos w=12u l=0.5u ng=2 as=6p ad=3p ps=14u pd=7u $ as xcn
xgnd gn2 dn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xgndl gn2 vph vdd vdd sg13_hv_pmos w=0.54u l=1u as=0.27p ad=0.27p ps=2.08u pd=2.08u
xcgn2 gn2 vss cap_cmim w=15u l=15u $ as xcgn1
xfnd tnd vfb sfnd vdd sg13_hv_pmos w=5.4u l=1u as=2.7p ad=2.7p ps=11.8u pd=11.8u
xrfnd vdd sfnd vss rppd w=1u l=115u b=0

* n ladder copies, own z and inverting mirror
xz1 c1 tn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ one of the two terminal devices, so a differential input gives alpha at each Z
xk1 zown vcn c1 vss sg13_hv_nmos w=20u l=0.5u ng=4 as=7.5p ad=5p ps=18u pd=12u $ wide, in weak inversion at every code, so the copy keeps one ratio to its twin
xz2 c2 tn vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xk2 pm vcn c2 vss sg13_hv_nmos w=20u l=0.5u ng=4 as=7.5p ad=5p ps=18u pd=12u
xpd pd pm vdd vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u $ short, since this mirror adds a pole to one path only
xpdk pm vbpc pd vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ narrow: diode and output carry one current, so their drains match anyway
xpo po pm vdd vdd sg13_hv_pmos w=6u l=0.5u as=3p ad=3p ps=13u pd=13u
xpok zother vbpc po vdd sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u

* p ladder out terminal
xsp op tp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ about 0.5 V overdrive at code 63; xsp2 is its twin
xsp2 op tp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xcp tp gp1 op vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=12p ad=8p ps=27u pd=18u $ 20 uA
xgp gp1 op vdd vdd sg13_hv_pmos w=12u l=2u as=6p ad=6p ps=25u pd=25u $ 2 uA sets the terminal near vdd-0.8 V; 24 um2 for flicker noise
xgpl gp1 vbh vss vss sg13_hv_nmos w=0.46u l=4u as=0.23p ad=0.23p ps=1.92u pd=1.92u $ 2 uA, long for flicker noise
xcgp1 gp1 vss cap_cmim w=15u l=15u $ 0.34 pF, bottom plate on vss
xfp tp vfbp sfp vss sg13_hv_nmos w=3.48u l=3u as=1.74p ad=1.74p ps=7.96u pd=7.96u $ 20 uA
xrfp sfp vss vss rppd w=1u l=115u b=0 $ 30 kOhm, as xrfn

* p ladder dump terminal
xspd dp tpd vdd vdd sg13_hv_pmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u $ small and fast, as xsnd
xspd2 dp tpd vdd vdd sg13_hv_pmos w=3u l=0.5u as=1.5p ad=1.5p ps=7u pd=7u
xcpd tpd gp2 dp vdd sg13_hv_pmos w=32u l=0.5u ng=4 as=12p ad=8p ps=27u pd=18u
xgpd gp2 dp vdd vdd sg13_hv_pmos w=12u l=2u as=6p ad=6p ps=25u pd=25u
xgpdl gp2 vbh vss vss sg13_hv_nmos w=0.46u l=4u as=0.23p ad=0.23p ps=1.92u pd=1.92u
xcgp2 gp2 vss cap_cmim w=15u l=15u
xfpd tpd vfbp sfpd vss sg13_hv_nmos w=3.48u l=3u as=1.74p ad=1.74p ps=7.96u pd=7.96u
xrfpd sfpd vss vss rppd w=1u l=115u b=0

* p ladder copies, own z and inverting mirror
xzp1 e1 tp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u $ one of the two terminal devices, as xz1
xkp1 zown vcp e1 vdd sg13_hv_pmos w=60u l=0.5u ng=4 as=22.5p ad=15p ps=48u pd=32u $ wide, as xk1
xzp2 e2 tp vdd vdd sg13_hv_pmos w=6u l=1u as=3p ad=3p ps=13u pd=13u
xkp2 nm vcp e2 vdd sg13_hv_pmos w=60u l=0.5u ng=4 as=22.5p ad=15p ps=48u pd=32u
xnd nd nm vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u $ same as xsn
xndk nm vbnc nd vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ narrow, as xpdk
xno no nm vss vss sg13_hv_nmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
xnok zother vbnc no vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
.ends dcca_half

* ap and an are the error amplifiers' outputs, fp and fn the follower drives that they feed,
* joined at the level above through the probes that open the X loops. cmc is the gate of the
* cmfb's output diode, bias takes 10 uA from the bias block, and vg is the ladder gate rail.
.subckt dcca xp xn zp zn ap an fp fn cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias
* bias lines
xbd bias bias vdd vdd sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u $ 10 uA reference from the bias block
xbns vbn bias vdd vdd sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u
xbn vbn vbn vss vss sg13_hv_nmos w=8u l=2u as=4p ad=4p ps=17u pd=17u $ 10 uA, long for flicker noise, since xtn mirrors it into the follower drive
xbhs vbh bias vdd vdd sg13_hv_pmos w=10u l=1u as=5p ad=5p ps=21u pd=21u
xbh vbh vbh vss vss sg13_hv_nmos w=0.58u l=1u as=0.29p ad=0.29p ps=2.16u pd=2.16u $ 0.5 V overdrive, for the small sinks
xphs vph vbn vss vss sg13_hv_nmos w=8u l=2u as=4p ad=4p ps=17u pd=17u
xph vph vph vdd vdd sg13_hv_pmos w=2.7u l=1u as=1.35p ad=1.35p ps=6.4u pd=6.4u $ 0.5 V overdrive, for the small sources
xbpcs vbpc vbh vss vss sg13_hv_nmos w=0.47u l=2u as=0.235p ad=0.235p ps=1.94u pd=1.94u
xbpc vbpc vbpc vdd vdd sg13_hv_pmos w=0.42u l=2u as=0.21p ad=0.21p ps=1.84u pd=1.84u $ about 1.75 V under vdd
xbncs vbnc vph vdd vdd sg13_hv_pmos w=1.08u l=1u as=0.54p ad=0.54p ps=3.16u pd=3.16u
xbnc vbnc vbnc vss vss sg13_hv_nmos w=0.7u l=6u as=0.35p ad=0.35p ps=2.4u pd=2.4u $ about 1.55 V, so the nmos mirror keeps its margin at ss_cold
xtcs vtc vbn vss vss sg13_hv_nmos w=1.6u l=2u as=0.8p ad=0.8p ps=4.2u pd=4.2u
xfbs vfb vbn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xfb vfb vfb sfb vdd sg13_hv_pmos w=1.35u l=1u as=0.68p ad=0.68p ps=3.7u pd=3.7u $ a quarter of xfn at a quarter of its current
xrfb vdd sfb vss rppd w=0.5u l=230u b=0
xfbps vfbp bias vdd vdd sg13_hv_pmos w=5u l=1u as=2.5p ad=2.5p ps=11u pd=11u
xfbp vfbp vfbp sfbp vss sg13_hv_nmos w=0.87u l=3u as=0.44p ad=0.44p ps=2.74u pd=2.74u $ a quarter of xfp at a quarter of its current
xrfbp sfbp vss vss rppd w=0.5u l=230u b=0
xtc vtc vtc vdd vdd sg13_hv_pmos w=1u l=3u as=0.5p ad=0.5p ps=3u pd=3u $ about 1.1 V under vdd, so the tail keeps its margin under the cascode

* bias line bypass
xcbias bias vdd cap_cmim w=10u l=10u $ 0.15 pF; every bias line is bypassed, so the terminals do not talk through the lines
xcbvph vph vdd cap_cmim w=10u l=10u
xcbvbn vbn vss cap_cmim w=10u l=10u
xcbvbh vbh vss cap_cmim w=10u l=10u
xcbvbpc vbpc vdd cap_cmim w=10u l=10u
xcbvbnc vbnc vss cap_cmim w=10u l=10u
xcbvcn vcn vss cap_cmim w=10u l=10u
xcbvcp vcp vdd cap_cmim w=10u l=10u
xcbvtc vtc vdd cap_cmim w=10u l=10u
xcbvfb vfb vdd cap_cmim w=10u l=10u
xcbvfbp vfbp vss cap_cmim w=10u l=10u

* copy cascode gates
xcns vcn vph vdd vdd sg13_hv_pmos w=0.54u l=1u as=0.27p ad=0.27p ps=2.08u pd=2.08u $ 2 uA
xcnr vcn vcn rn vss sg13_hv_nmos w=0.3u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ puts the copy drains near the out terminal
xcng rn rn vss vss sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ same as xgn at its current
xcps vcp vbh vss vss sg13_hv_nmos w=0.46u l=4u as=0.23p ad=0.23p ps=1.92u pd=1.92u $ 2 uA
xcpr vcp vcp rp vdd sg13_hv_pmos w=0.45u l=0.5u as=0.225p ad=0.225p ps=1.9u pd=1.9u $ puts the copy drains near the out terminal
xcpg rp rp vdd vdd sg13_hv_pmos w=12u l=2u as=6p ad=6p ps=25u pd=25u $ same as xgp at its current

* halves
xhp xp zp zn ap fp b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbh vph vbpc vbnc vcn vcp vtc vfb vfbp dcca_half
xhn xn zn zp an fn b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias vbn vbh vph vbpc vbnc vcn vcp vtc vfb vfbp dcca_half

* z sources, the sinks follow cmc
xzr zrs zr zr vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ replica of xzpa
xzrr vdd zrs vss rppd w=0.5u l=193.6u b=0 $ 100 kOhm
xzrs zr vbn vss vss sg13_hv_nmos w=2.96u l=2u as=1.48p ad=1.48p ps=6.96u pd=6.96u $ 3.7 uA, over the copies' net pull at ss_hot, so the cmfb holds the common mode
xzpr vdd zpa vss rppd w=0.5u l=193.6u b=0 $ 100 kOhm at 3 uA, so the source's noise is near that of its resistor
xzpa zpk zr zpa vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u $ as its replica, only the range that the cmfb needs
xzpak zp vbpc zpk vdd sg13_hv_pmos w=8u l=0.5u as=4p ad=4p ps=17u pd=17u $ cascode for the Z resistance
xzpb zpb cmc zpbs vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u $ the cmfb diode's size
xzpbr zpbs vss vss rppd w=0.5u l=71u b=0 $ 37 kOhm takes the sink to 3 uA where the cmfb diode carries 10 uA
xzpbk zp vbnc zpb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u $ cascode for the Z resistance
xznr vdd zna vss rppd w=0.5u l=193.6u b=0
xzna znk zr zna vdd sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
xznak zn vbpc znk vdd sg13_hv_pmos w=8u l=0.5u as=4p ad=4p ps=17u pd=17u
xznb znb cmc znbs vss sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
xznbr znbs vss vss rppd w=0.5u l=71u b=0
xznbk zn vbnc znb vss sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u
.ends dcca
