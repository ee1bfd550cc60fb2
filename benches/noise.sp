* spelf noise: differential output noise from 10 kHz to 4 MHz, fast range, code 63
.include $ROOT/benches/fixture.inc

.control
alterparam code=63
reset
* The operating point at the default relative tolerance: at 1e-4 the whole filter's operating
* point failed to converge at ff_cold. AC and noise results are linear about it.
option reltol=1e-3
noise v(outp,outn) vsp dec 50 10k 4meg
setplot noise2
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
let density = onoise_spectrum[0]*1e9
echo "vn_10k_nv = $&density"
wrdata noise_density.txt onoise_spectrum
.endc
.end
