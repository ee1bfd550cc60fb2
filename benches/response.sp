* spelf response: corner frequency and peaking at eight codes of both ranges
.include $ROOT/benches/fixture.inc

.control
* The operating point at the default relative tolerance: at 1e-4 the whole filter's operating
* point failed to converge at ff_cold. AC and noise results are linear about it.
option reltol=1e-3
* each code costs one operating point, which the code 8 offsets reuse
option keepopinfo
save outp outn xdut.bpp xdut.bpn
foreach slowrange 1 0
  foreach step 8 9 15 16 31 32 48 63
    if $slowrange = 1
      set range = slow
      let fnom = $step*9.29e3
    else
      set range = fast
      let fnom = $step*63.2e3
    end

    * code and range by the sources, since a reset would parse the whole deck again
    let core = @vcore[dc]
    let code = $step
    let weight = 32
    foreach bit 5 4 3 2 1 0
      let level = floor(code/weight) - 2*floor(code/(2*weight))
      let high = core*level
      let low = core*(1 - level)
      alter vc{$bit} dc = $&high
      alter vcn{$bit} dc = $&low
      let weight = weight/2
    end
    let high = core*$slowrange
    let low = core*(1 - $slowrange)
    alter vrange dc = $&high
    alter vrangen dc = $&low

    let fstart = fnom/6
    let fstop = fnom*1.7
    ac dec 100 $&fstart $&fstop
    let vout = v(outp) - v(outn)
    wrdata response_{$range}_{$step}.txt vout

    * code 8 offsets from the operating point that the ac analysis kept
    if $step = 8
      setplot previous
      let offset_bp = v(xdut.bpp) - v(xdut.bpn)
      let offset_out = v(outp) - v(outn)
      echo $&offset_bp $&offset_out > offset_{$range}_8.txt
    end
    destroy all
  end
end
.endc
.end
