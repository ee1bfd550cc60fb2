dcca block testbench
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vss vss 0 0
vcmref vcm 0 {vdd/2}
vgref vg 0 {vdd}

* bias block and CMFB stand-ins
ibias bias 0 10u
icmc aux cmc 10u
xcmc cmc cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

* X loads as at the first integrator: Rin, R and Rq in parallel back to low-impedance nodes
* (noiseless here, the X noise is printed on its own), Cf of about 0.28 pF to the output
* buffer, and resistor and wire capacitance
rlxp xpl vcm 2.667k noisy=0
rlxn xnl vcm 2.667k noisy=0
clxp xpl 0 300f
clxn xnl 0 300f
ixp 0 xpl dc 0 ac 1
ixn 0 xnl dc 0 ac -1
vxp xpl xp 0
vxn xnl xn 0

* Z held at vcm through ammeters, hzp turns the zp current into a voltage for .noise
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
* Every node is kept, because with a save list .noise writes no output at all. Vectors belong
* to the plot of their analysis, so values carried across analyses are kept as variables.
op
let vdd_now = v(vdd)
set vv = $&vdd_now

* gain at 10 kHz and delay from the phase at 10 MHz, both against the current into the x pins,
* and the delay against the source current, which includes the X load
set dmax = -1
set dmin = 100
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
  let h = (i(vzp) - i(vzn))/(i(vxp) - i(vxn))
  let hs = (i(vzp) - i(vzn))/2
  let ge = (real(h[0])/($c/64) - 1)*100
  let dl = -cph(h[length(h)-1])/(2*pi*10e6)*1e9
  let ds = -cph(hs[length(hs)-1])/(2*pi*10e6)*1e9
  let dhi = max($dmax, dl)
  let dlo = min($dmin, dl)
  set dmax = "$&dhi"
  set dmin = "$&dlo"
  echo "gain_err_c{$c}_pct = $&ge"
  echo "delay_c{$c}_ns = $&dl"
  echo "delay_src_c{$c}_ns = $&ds"
end
let dch = $dmax - $dmin
echo "delay_change_ns = $&dch"

* bandwidth and peaking at code 63, left set by the loop, against the pin and the source current
ac dec 20 1e5 2e9
let hm = mag((i(vzp) - i(vzn))/(i(vxp) - i(vxn)))
let hn = hm/hm[0]
meas ac bw_c63_hz when hn=0.7071 fall=1
let bw = bw_c63_hz/1e6
let pk = 20*log10(vecmax(hn))
let hl = mag((i(vzp) - i(vzn))/2)
let pkl = 20*log10(vecmax(hl/hl[0]))
echo "bw_c63_mhz = $&bw"
echo "peaking_c63_db = $&pk"
echo "peaking_loaded_c63_db = $&pkl"

* common-mode current gain, code 63
alter ixn ac = 1
ac dec 1 10e3 10e6
let cm = mag(i(vzp)/i(vxp))
let cmlf = cm[0]
let cmhf = cm[length(cm)-1]
echo "cm_gain = $&cmlf"
echo "cm_gain_10m = $&cmhf"

* input resistance of xp, code 63
alter ixn ac = 0
ac dec 20 1e3 2e7
let zx = mag(v(xp)/i(vxp))
let rxlf = zx[0]
let rxhf = zx[length(zx)-1]
let rxmax = vecmax(zx)
echo "rx_ohm = $&rxlf"
echo "rx_20m_ohm = $&rxhf"
echo "rx_max_ohm = $&rxmax"

* noise at 100 kHz, code 63: X voltage with its load, then zp current with x left open,
* since the X voltage noise reaches Z through the load and is budgeted apart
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

* zp output resistance, code 63
alter ixp ac = 0
alter vzpr ac = 1
ac lin 1 1e3 1e3
let rz = 1/mag(i(vzp))/1e6
echo "rz_mohm = $&rz"
alter vzpr ac = 0

* supply current and full-signal gain, code 63
op
let idd63 = -i(vdd)*1e3
echo "idd_ma = $&idd63"
alter ixp dc = 35u
alter ixn dc = -35u
op
let izp = i(vzp) - i(vzn)
let ixd = i(vxp) - i(vxn)
set izp1 = "$&izp"
set ixd1 = "$&ixd"
alter ixp dc = -35u
alter ixn dc = 35u
op
let gdc = (($izp1 - i(vzp) + i(vzn))/($ixd1 - i(vxp) + i(vxn))/(63/64) - 1)*100
echo "gain_err_dc_c63_pct = $&gdc"
alter ixp dc = 0
alter ixn dc = 0

* code 8: supply current, static Z current, out-to-dump difference and full-signal gain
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
let izp = i(vzp) - i(vzn)
let ixd = i(vxp) - i(vxn)
set izp1 = "$&izp"
set ixd1 = "$&ixd"
echo "out_dump_mv = $&od"
alter ixp dc = -35u
alter ixn dc = 35u
op
let gdc = (($izp1 - i(vzp) + i(vzn))/($ixd1 - i(vxp) + i(vxn))/(8/64) - 1)*100
echo "gain_err_dc_c8_pct = $&gdc"

* code 8 bandwidth and peaking, small signal
alter ixp dc = 0
alter ixn dc = 0
alter ixp ac = 1
alter ixn ac = -1
ac dec 20 1e5 2e9
let hm = mag((i(vzp) - i(vzn))/(i(vxp) - i(vxn)))
let hn = hm/hm[0]
let pk = 20*log10(vecmax(hn))
let hl = mag((i(vzp) - i(vzn))/2)
let pkl = 20*log10(vecmax(hl/hl[0]))
echo "peaking_c8_db = $&pk"
echo "peaking_loaded_c8_db = $&pkl"

* peaking with the lighter load of the second integrator's x (R2 alone, about 50 fF)
alter rlxp = 8k
alter rlxn = 8k
alter clxp = 50f
alter clxn = 50f
ac dec 20 1e5 2e9
let hl = mag((i(vzp) - i(vzn))/2)
let pkl = 20*log10(vecmax(hl/hl[0]))
echo "peaking_x2load_c8_db = $&pkl"
alter vb5 dc = $vv
alter vb4 dc = $vv
alter vb2 dc = $vv
alter vb1 dc = $vv
alter vb0 dc = $vv
alter vbn5 dc = 0
alter vbn4 dc = 0
alter vbn2 dc = 0
alter vbn1 dc = 0
alter vbn0 dc = 0
ac dec 20 1e5 2e9
let hl = mag((i(vzp) - i(vzn))/2)
let pkl = 20*log10(vecmax(hl/hl[0]))
echo "peaking_x2load_c63_db = $&pkl"
.endc
.end
