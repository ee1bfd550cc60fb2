* spelf response: corner frequency and peaking at eight codes of both ranges
.include $ROOT/benches/fixture.inc

.control
save outp outn
foreach slowrange 1 0
  foreach step 8 9 15 16 31 32 48 63
    alterparam slowrange=$slowrange
    alterparam code=$step
    if $slowrange = 1
      set range = slow
      let fnom = $step*9.29e3
    else
      set range = fast
      let fnom = $step*63.2e3
    end
    reset
    if $step = 8
      op
      let offset_bp = v(xdut.bpp) - v(xdut.bpn)
      let offset_out = v(outp) - v(outn)
      echo $&offset_bp $&offset_out > offset_{$range}_8.txt
      destroy all
    end
    let fstart = fnom/6
    let fstop = fnom*1.7
    ac dec 100 $&fstart $&fstop
    let vout = v(outp) - v(outn)
    wrdata response_{$range}_{$step}.txt vout
    destroy all
  end
end
.endc
.end
