dcca gain ratio on its own
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
vss vss 0 0
vcmref vcm 0 {vdd/2}
vgref vg 0 {vdd}

* bias block and cmfb stand-ins
ibias bias 0 10u
icmc aux cmc 10u
xcmc cmc cmc 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u

* X1 load of the filter: Rin, R and Rq in parallel, Cf and wiring
rlxp xpl vcm 2.38k
rlxn xnl vcm 2.38k
clxp xpl 0 430f
clxn xnl 0 430f
ixp 0 xpl dc 0 ac 1
ixn 0 xnl dc 0 ac -1
vxp xpl xp 0
vxn xnl xn 0

* Z held at vcm through ammeters
vzp vcm zp 0
vzn vcm zn 0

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

* the error amplifier outputs drive the followers directly
xdut xp xn zp zn ap an ap an cmc b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vcm vg vdd vss bias
+ dcca

.control
op
let vdd_now = v(vdd)
set vv = $&vdd_now

* current gain at 10 kHz against the pin current; the figure is the largest error of the
* ratio between any two codes against the code ratio
set rmax = 0
set rmin = 100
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
  ac lin 1 1e4 1e4
  let ratio = real((i(vzp) - i(vzn))/(i(vxp) - i(vxn)))/($c/64)
  let rhi = max($rmax, ratio)
  let rlo = min($rmin, ratio)
  set rmax = "$&rhi"
  set rmin = "$&rlo"
  destroy all
end
let gre = ($rmax/$rmin - 1)*100
echo "gain_ratio_error_pct = $&gre"
.endc
.end
