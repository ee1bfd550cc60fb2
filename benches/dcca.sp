dcca block testbench
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vss vss 0 0
vcmref vcm 0 {vdd/2}
vgref vg 0 {vdd}

* ibias pin through a 10 uA sink, cmc from a diode like the CMFB's
ibias bias 0 10u
icmc aux cmc 10u
xcmc cmc cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

* X loads, 8 kOhm three times in parallel back to vcm, noiseless, plus resistor and wire capacitance
rlxp xpl vcm 2.667k noisy=0
rlxn xnl vcm 2.667k noisy=0
clxp xpl 0 150f
clxn xnl 0 150f
ixp 0 xpl dc 0 ac 1
ixn 0 xnl dc 0 ac -1
vxp xpl xp 0
vxn xnl xn 0

* Z held at vcm through ammeters, hzp gives the zp current as a voltage for noise
vzp zpl zp 0
vzn znl zn 0
vzpr zpl vcm 0 ac 0
vznr znl vcm 0
hzp nzp 0 vzp 1

* code bits, set in the loop below
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbn5 bn5 0 0
vbn4 bn4 0 0
vbn3 bn3 0 0
vbn2 bn2 0 0
vbn1 bn1 0 0
vbn0 bn0 0 0

xdut xp xn zp zn cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias dcca

.control
op
let vv0 = v(vdd)
set vv = $&vv0

* gain and delay at the eight codes, with the phase read at 10 MHz
foreach c 8 9 15 16 31 32 48 63
  let code = $c
  let k5 = floor(code/32)
  let k4 = floor(code/16) - 2*floor(code/32)
  let k3 = floor(code/8) - 2*floor(code/16)
  let k2 = floor(code/4) - 2*floor(code/8)
  let k1 = floor(code/2) - 2*floor(code/4)
  let k0 = code - 2*floor(code/2)
  let v5 = $vv*k5
  let v4 = $vv*k4
  let v3 = $vv*k3
  let v2 = $vv*k2
  let v1 = $vv*k1
  let v0 = $vv*k0
  let w5 = $vv*(1-k5)
  let w4 = $vv*(1-k4)
  let w3 = $vv*(1-k3)
  let w2 = $vv*(1-k2)
  let w1 = $vv*(1-k1)
  let w0 = $vv*(1-k0)
  alter vb5 dc = $&v5
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  alter vbn5 dc = $&w5
  alter vbn4 dc = $&w4
  alter vbn3 dc = $&w3
  alter vbn2 dc = $&w2
  alter vbn1 dc = $&w1
  alter vbn0 dc = $&w0
  ac dec 1 10e3 10e6
  let code = $c
  let h = i(vzp)/(i(vxp) - i(vxn))
  let ge = (real(h[0])/(code/64) - 1)*100
  let dl = -cph(h[length(h)-1])/(2*pi*10e6)*1e9
  echo "gain_err_c{$c}_pct = $&ge"
  echo "delay_c{$c}_ns = $&dl"
end

* code 63 is left set: bandwidth and peaking of the current transfer
ac dec 20 1e5 2e9
let hm = mag(i(vzp)/(i(vxp) - i(vxn)))
let hn = hm/hm[0]
meas ac bw_c63 when hn=0.7071 fall=1
let pk = 20*log10(vecmax(hn))
let bwm = bw_c63/1e6
echo "bw_c63_mhz = $&bwm"
echo "peaking_c63_db = $&pk"

* common-mode current gain, code 63
alter ixn ac = 1
ac dec 1 10e3 10e6
let cm = mag(i(vzp)/i(vxp))
let cmlf = cm[0]
let cmhf = cm[length(cm)-1]
echo "cm_gain = $&cmlf"
echo "cm_gain_10m = $&cmhf"

* X input resistance, xp alone
alter ixn ac = 0
ac dec 20 1e3 2e7
let zx = mag(v(xp)/i(vxp))
let rxlf = zx[0]
let rxhf = zx[length(zx)-1]
let rxmax = vecmax(zx)
echo "rx_ohm = $&rxlf"
echo "rx_20m_ohm = $&rxhf"
echo "rx_max_ohm = $&rxmax"

* noise at code 63: Z current with X open, and X voltage with its load
noise v(xp) ixp dec 10 1e4 1e6
setplot previous
let vnx = onoise_spectrum[10]*1e9
echo "vn_x_nv = $&vnx"
alter rlxp = 1e9
alter rlxn = 1e9
noise v(nzp) ixp dec 10 1e4 1e6
setplot previous
let inz = onoise_spectrum[10]*1e12
echo "in_noise_z_pa = $&inz"
alter rlxp = 2.667e3
alter rlxn = 2.667e3

* Z output resistance, zp alone
alter ixp ac = 0
alter vzpr ac = 1
ac lin 1 1e3 1e3
let rz = 1/mag(i(vzp))/1e6
echo "rz_mohm = $&rz"
alter vzpr ac = 0

* supply current, code 63
op
let idd63 = -i(vdd)*1e3
echo "idd_ma = $&idd63"

* code 8: supply, static Z current, out-to-dump at full signal
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = $vv
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vbn5 dc = $vv
alter vbn4 dc = $vv
alter vbn3 dc = 0
alter vbn2 dc = $vv
alter vbn1 dc = $vv
alter vbn0 dc = $vv
op
let idd8 = -i(vdd)*1e3
let zoff = (i(vzp) - i(vzn))*1e6
let zcm = (i(vzp) + i(vzn))/2*1e6
let od0 = (v(xdut.xhp.on) - v(xdut.xhp.dn))*1e3
echo "idd_c8_ma = $&idd8"
echo "zoff_ua = $&zoff"
echo "zcm_static_ua = $&zcm"
echo "out_dump_zero_mv = $&od0"
alter ixp dc = 35u
alter ixn dc = -35u
op
let odn = max(abs(v(xdut.xhp.on) - v(xdut.xhp.dn)), abs(v(xdut.xhn.on) - v(xdut.xhn.dn)))
let odp = max(abs(v(xdut.xhp.op) - v(xdut.xhp.dp)), abs(v(xdut.xhn.op) - v(xdut.xhn.dp)))
let od = max(odn, odp)*1e3
let izp1 = i(vzp)
let ixd1 = i(vxp) - i(vxn)
set izp1 = $&izp1
set ixd1 = $&ixd1
echo "out_dump_mv = $&od"
alter ixp dc = -35u
alter ixn dc = 35u
op
let izp2 = i(vzp)
let ixd2 = i(vxp) - i(vxn)
let gdc = (($izp1 - izp2)/($ixd1 - ixd2)/(8/64) - 1)*100
echo "gain_err_dc_c8_pct = $&gdc"
.endc
.end
