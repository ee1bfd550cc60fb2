* integrator: one DCCA, two capbanks, two buffers and their common-mode loop
.subckt integrator xp xn outp outn slow b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0
+ vcm vg bd bbp bbn bc vdd vss zp zn

xdcca xdp xdn zdp zdn ampp ampn fb_ap fb_an fb_cm b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss
+ bd dcca

xcapp zp slow vss capbank
xcapn zn slow vss capbank

* unity-gain buffers
xbufp zp fb_bp outp vdd vss bbp buffer
xbufn zn fb_bn outn vdd vss bbn buffer

xcmfb outp outn vcm cmc vdd vss bc cmfb

* zero-valued probes: the stability bench opens the loops here by double injection and
* reads the DCCA's terminal currents; they carry no signal in operation
vprobe_xp xp xdp dc 0
vprobe_xn xn xdn dc 0
vprobe_zp zdp zp dc 0
vprobe_zn zdn zn dc 0
vprobe_bp outp fb_bp dc 0
iprobe_bp vss fb_bp dc 0
vprobe_bn outn fb_bn dc 0
iprobe_bn vss fb_bn dc 0
vprobe_cm cmc fb_cm dc 0
iprobe_cm vss fb_cm dc 0
vprobe_ap ampp fb_ap dc 0
iprobe_ap vss fb_ap dc 0
vprobe_an ampn fb_an dc 0
iprobe_an vss fb_an dc 0

* wire load estimates
cwire_xp xdp vss 20f
cwire_xn xdn vss 20f
cwire_zp zp vss 80f
cwire_zn zn vss 80f
cwire_outp outp vss 40f
cwire_outn outn vss 40f
cwire_cmc cmc vss 20f
.ends integrator
