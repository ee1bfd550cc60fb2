* spelf stability: buffer and common-mode loops opened in the whole filter, DCCA transfers, at one
* code and range a run of model/walk.py
.include $ROOT/benches/fixture.inc

.control
* DCCA transfers X to Z, loops closed, driven from the input
* each load branch at X is written as its current into X, its far node and X itself
ac dec 10 1k 1g
foreach int xint1 xint2
  wrdata dcca_{$range}_{$step}_{$int}.txt i(v.xdut.{$int}.vprobe_xp) i(v.xdut.{$int}.vprobe_xn) i(v.xdut.{$int}.vprobe_zp) i(v.xdut.{$int}.vprobe_zn)
end
foreach side p n
  wrdata loads_{$range}_{$step}_xint1_{$side}.txt i(v.xdut.vprobe_rin_{$side}) v(in{$side}) v(xdut.x1{$side}) i(v.xdut.vprobe_rq_{$side}) v(xdut.bp{$side}) v(xdut.x1{$side}) i(v.xdut.vprobe_r_{$side}) v(out{$side}) v(xdut.x1{$side}) i(v.xdut.vprobe_cf_{$side}) v(out{$side}) v(xdut.x1{$side})
end
* R2 crosses the sides
wrdata loads_{$range}_{$step}_xint2_p.txt i(v.xdut.vprobe_r2_p) v(xdut.bpn) v(xdut.x2p)
wrdata loads_{$range}_{$step}_xint2_n.txt i(v.xdut.vprobe_r2_n) v(xdut.bpp) v(xdut.x2n)
destroy all
alter vsp acmag = 0
alter vsn acmag = 0

* loops opened by double injection; the buffers' and the X error loops do not depend on the code
if $slowrange = 0 & $step = 63
  set probes = ( bp bn cm ap )
else
  set probes = ( cm )
end
foreach int xint1 xint2
  foreach probe $probes
    alter @v.xdut.{$int}.vprobe_{$probe}[acmag] = 1
    ac dec 10 1k 1g
    wrdata loop_{$range}_{$step}_{$int}_{$probe}_v.txt v(xdut.{$int}.fb_{$probe})
    destroy all
    alter @v.xdut.{$int}.vprobe_{$probe}[acmag] = 0
    alter @i.xdut.{$int}.iprobe_{$probe}[acmag] = 1
    ac dec 10 1k 1g
    wrdata loop_{$range}_{$step}_{$int}_{$probe}_i.txt i(v.xdut.{$int}.vprobe_{$probe})
    destroy all
    alter @i.xdut.{$int}.iprobe_{$probe}[acmag] = 0
  end
end

* offset servo loop at slow code 8, where its gain is highest
if $slowrange = 1 & $step = 8
  alter @v.xdut.vprobe_servo[acmag] = 1
  ac dec 10 1 1meg
  wrdata loop_servo_v.txt v(xdut.servo_ctl)
  destroy all
  alter @v.xdut.vprobe_servo[acmag] = 0
  alter @i.xdut.iprobe_servo[acmag] = 1
  ac dec 10 1 1meg
  wrdata loop_servo_i.txt i(v.xdut.vprobe_servo)
  destroy all
end
.endc
.end
