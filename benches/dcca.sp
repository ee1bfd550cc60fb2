dcca block testbench
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vss vss 0 0
vcmref vcm 0 {vdd/2}
vgref vg 0 {vdd}

* bias block and cmfb stand-ins
ibias bias 0 10u
icmc aux cmc 10u
xcmc cmc cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

* X loads, X1 by default: Rin, R and Rq in parallel to low-impedance nodes, Cf to the output
* buffer and wiring at the pin. The resistors are noiseless here because X noise is printed as
* a voltage. The sources are the loads' Norton currents. Cf is the kit's cap_cmim at the side
* that circuits/spelf.sp draws.
.param cf_side=25.2u cwire=80f rx1=2.38k rx2=8k
rlxp xpl vcm {rx1} noisy=0
rlxn xnl vcm {rx1} noisy=0
xcfxp xpl vcm cap_cmim w={cf_side} l={cf_side}
xcfxn xnl vcm cap_cmim w={cf_side} l={cf_side}
cwxp xpl 0 {cwire}
cwxn xnl 0 {cwire}
* rx2 only carries the X2 load value into the control section
rx2 x2ref 0 {rx2}
ixp 0 xpl dc 0 ac 1
ixn 0 xnl dc 0 ac -1
vxp xpl xp 0
vxn xnl xn 0

* Z held at vcm through ammeters; hzd gives the differential Z current over sqrt 2, so a
* source that drives both Z nodes in antiphase counts at twice its power per node
vzp zpl zp 0
vzn znl zn 0
vzpr zpl vcm 0 ac 0
vznr znl vcm 0
hzd nzd 0 poly(2) vzp vzn 0 0.70711 -0.70711

* R of the filter, 8 kOhm of rppd, read at the corner with 0.1 V across it
vrtest rtest 0 dc 0.1
xrtest rtest 0 vss rppd w=2u l=61.65u b=0

* error loop probes, as in the integrator
vprobe_ap ap fb_ap dc 0
iprobe_ap vss fb_ap dc 0
vprobe_an an fb_an dc 0
iprobe_an vss fb_an dc 0

* code bits, set in the loops below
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

xdut xp xn zp zn ap an fb_ap fb_an cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss
+ bias dcca

.control
* Every node is kept, because with a save list .noise writes no output at all. Values carried
* across analyses are kept as variables, since vectors belong to the plot of their analysis.
op
let vdd_now = v(vdd)
set vv = $&vdd_now
let cfnow = @c.xcfxp.c1[capacitance]
let cf_pf = cfnow*1e12
let r_kohm = -0.1/i(vrtest)/1e3
echo "cf_pf = $&cf_pf"
echo "r_kohm = $&r_kohm"
let rx1now = @rlxp[resistance]
let rx2now = @rx2[resistance]
set cfv = $&cfnow
set rx1v = $&rx1now
set rx2v = $&rx2now

* gain at 10 kHz against the pin current; delays at 10 MHz, pin to Z and Norton to pin;
* peaking of Z against the Norton current; X1 load at every code, X2 load at four
set codes = ( 8 9 15 16 31 32 48 63 )
set rmax = 0
set rmin = 100
foreach ld 1 2
  if $ld = 2
    alter rlxp = $rx2v
    alter rlxn = $rx2v
    alter @c.xcfxp.c1[capacitance] = 1e-18
    alter @c.xcfxn.c1[capacitance] = 1e-18
    set codes = ( 8 15 32 63 )
  end
  set dmax = -1
  set dmin = 100
  set xmax = -1
  set xmin = 100
  foreach c $codes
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
    ac dec 10 1e4 2e9
    let h = (i(vzp) - i(vzn))/(i(vxp) - i(vxn))
    let hx = (i(vxp) - i(vxn))/2
    let hs = mag((i(vzp) - i(vzn))/2)
    let dl = -cph(h[30])/(2*pi*1e7)*1e9
    let dx = -cph(hx[30])/(2*pi*1e7)*1e9
    let dhi = max($dmax, dl)
    let dlo = min($dmin, dl)
    let xhi = max($xmax, dx)
    let xlo = min($xmin, dx)
    set dmax = "$&dhi"
    set dmin = "$&dlo"
    set xmax = "$&xhi"
    set xmin = "$&xlo"
    echo "delay_x{$ld}_c{$c}_ns = $&dl"
    echo "xdelay_x{$ld}_c{$c}_ns = $&dx"
    if $c = 8 | $c = 63
      let pk = 20*log10(vecmax(hs)/hs[0])
      echo "peaking_x{$ld}_c{$c}_db = $&pk"
    end
    if $ld = 1
      let ratio = real(h[0])/($c/64)
      let ge = (ratio - 1)*100
      let rhi = max($rmax, ratio)
      let rlo = min($rmin, ratio)
      set rmax = "$&rhi"
      set rmin = "$&rlo"
      echo "gain_err_c{$c}_pct = $&ge"
    end
    destroy all
  end
  let dch = $dmax - $dmin
  let xch = $xmax - $xmin
  echo "delay_x{$ld}_change_ns = $&dch"
  echo "xdelay_x{$ld}_change_ns = $&xch"
end
let gre = ($rmax/$rmin - 1)*100
echo "gain_ratio_error_pct = $&gre"

* X error loop opened at the error amplifier's output by double injection, code 63, each load;
* the margin is read at the last fall of the loop gain through one
foreach ld 2 1
  if $ld = 1
    alter rlxp = $rx1v
    alter rlxn = $rx1v
    alter @c.xcfxp.c1[capacitance] = $cfv
    alter @c.xcfxn.c1[capacitance] = $cfv
  end
  alter ixp acmag = 0
  alter ixn acmag = 0
  alter vprobe_ap acmag = 1
  ac dec 10 1e4 3e9
  let fwd = v(fb_ap)
  set vplot = $curplot
  alter vprobe_ap acmag = 0
  alter iprobe_ap acmag = 1
  ac dec 10 1e4 3e9
  let pi_ = i(vprobe_ap)
  let fw = {$vplot}.fwd
  let vr = -(fw + 1)/fw
  let tot = 1 + pi_
  let tl = (vr*pi_ + tot)/(pi_ - (vr + 2)*tot)
  let tm = mag(tl)
  let tp = 180/pi*cph(tl)
  meas ac ugf when tm=1 fall=last
  meas ac tph find tp at=ugf
  let pm = 180 + tph - 360*floor((180 + tph)/360)
  let ugfm = ugf/1e6
  echo "x_loop_pm_x{$ld}_deg = $&pm"
  echo "x_loop_ugf_x{$ld}_mhz = $&ugfm"
  alter iprobe_ap acmag = 0
  alter ixp acmag = 1
  alter ixn acmag = -1
  destroy all
end

* r_x against the pin, common-mode current gain and Z resistance, code 63
ac lin 1 1e4 1e4
let rx = real((v(xp) - v(xn))/(i(vxp) - i(vxn)))
echo "rx_ohm = $&rx"
alter ixn acmag = 1
ac lin 1 1e4 1e4
let cm = mag((i(vzp) + i(vzn))/(i(vxp) + i(vxn)))
echo "cm_gain = $&cm"
alter ixp acmag = 0
alter ixn acmag = 0
alter vzpr acmag = 1
ac lin 1 1e3 1e3
let rz = 1/mag(i(vzp))/1e6
echo "rz_mohm = $&rz"
alter vzpr acmag = 0
alter ixp acmag = 1
alter ixn acmag = -1
destroy all

* supply current and static Z current per side at codes 63 and 8
op
let idd63 = -i(vdd)*1e3
let zoff63 = (i(vzp) - i(vzn))/2*1e6
echo "idd_c63_ma = $&idd63"
echo "zoff_c63_ua = $&zoff63"
destroy all
alter vb5 dc = 0
alter vb4 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vbn5 dc = $vv
alter vbn4 dc = $vv
alter vbn2 dc = $vv
alter vbn1 dc = $vv
alter vbn0 dc = $vv
op
let idd8 = -i(vdd)*1e3
let zoff8 = (i(vzp) - i(vzn))/2*1e6
echo "idd_c8_ma = $&idd8"
echo "zoff_c8_ua = $&zoff8"
destroy all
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

* VDD to Z current at 1 MHz, code 63, common-mode and differential
alter ixp acmag = 0
alter ixn acmag = 0
alter vdd acmag = 1
ac lin 1 1e6 1e6
let vdd_z_cm = mag(i(vzp) + i(vzn))/2*1e6
let vdd_z_dm = mag(i(vzp) - i(vzn))*1e6
echo "vdd_z_cm_ua_v = $&vdd_z_cm"
echo "vdd_z_dm_ua_v = $&vdd_z_dm"
alter vdd acmag = 0
alter ixp acmag = 1
alter ixn acmag = -1
destroy all

* Noise at code 63, every device's share integrated from 10 kHz to 4 MHz: the Z current with X
* open, since X noise reaches Z through the load and is counted apart, then the differential X
* voltage with each load. The records go to measure.block, which groups them by device.
set filetype = ascii
foreach run 1 2 3
  if $run = 1
    set record = z
    alter rlxp = 1e9
    alter rlxn = 1e9
    noise v(nzd) ixp dec 10 1e4 4e6 1
  end
  if $run = 2
    set record = x1
    alter rlxp = $rx1v
    alter rlxn = $rx1v
    noise v(xp, xn) ixp dec 10 1e4 4e6 1
  end
  if $run = 3
    set record = x2
    alter rlxp = $rx2v
    alter rlxn = $rx2v
    alter @c.xcfxp.c1[capacitance] = 1e-18
    alter @c.xcfxn.c1[capacitance] = 1e-18
    noise v(xp, xn) ixp dec 10 1e4 4e6 1
    alter @c.xcfxp.c1[capacitance] = $cfv
    alter @c.xcfxn.c1[capacitance] = $cfv
    alter rlxp = $rx1v
    alter rlxn = $rx1v
  end
  write noise_{$record}.raw
  if $run = 1
    setplot previous
    let density = onoise_spectrum[10]*1e12
    echo "noise_z_pa = $&density"
  end
  destroy all
end

* X noise density of one side at 100 kHz with the X1 load
noise v(xp) ixp dec 10 1e5 2e5
setplot previous
let density = onoise_spectrum[0]*1e9
echo "noise_x_nv = $&density"
destroy all

* DC current into Z, and the boost loops on a copy of this bench whose DCCA carries probes that
* the drawn cell cannot hold; measure.block writes it, and its control lines end on this circuit
shell PYTHONPATH=$ROOT python3 -m measure.block prepare run.sp
source block_probes.cir
shell PYTHONPATH=$ROOT python3 -m measure.block figures run.sp
.endc
.end
