* spelf response: one code's sweep about its corner frequency, run once a code by model/walk.py
.include $ROOT/benches/fixture.inc

.control
if $slowrange = 1
  let fnom = $step*9.29e3
else
  let fnom = $step*63.2e3
end

* code 8 offsets from the operating point, still the current plot here
if $step = 8
  let offset_bp = v(xdut.bpp) - v(xdut.bpn)
  let offset_out = v(outp) - v(outn)
  echo $&offset_bp $&offset_out > offset_{$range}_8.txt
end

let fstart = fnom/6
let fstop = fnom*1.7
ac dec 100 $&fstart $&fstop
let vout = v(outp) - v(outn)
wrdata response_{$range}_{$step}.txt vout
destroy all
.endc
.end
