* spelf noise: differential output noise density, fast range, code 63; run by model/walk.py
.include $ROOT/benches/fixture.inc

.control
* past 4 MHz, since a decade sweep ends on its own grid
noise v(outp,outn) vsp dec 50 10k 4.2meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
