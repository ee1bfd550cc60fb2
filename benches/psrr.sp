* spelf psrr: vdd to differential output, fast range, code 32, judged at 1 MHz
.include $ROOT/benches/fixture.inc

.control
* The operating point at the default relative tolerance: at 1e-4 the whole filter's operating
* point failed to converge at ff_cold. AC and noise results are linear about it.
option reltol=1e-3
save outp outn
ac dec 10 10k 10meg
let vout = v(outp) - v(outn)
wrdata psrr_signal.txt vout
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac dec 10 10k 10meg
let vout = v(outp) - v(outn)
wrdata psrr_supply.txt vout
.endc
.end
