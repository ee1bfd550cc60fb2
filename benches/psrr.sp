* spelf psrr: vdd to differential output at 1 MHz, fast range, code 32
.include $ROOT/benches/fixture.inc

.control
save outp outn
ac dec 10 100k 1meg
let vout = v(outp) - v(outn)
wrdata psrr_signal.txt vout
alter vsp acmag = 0
alter vsn acmag = 0
alter vdd acmag = 1
ac dec 10 100k 1meg
let vout = v(outp) - v(outn)
wrdata psrr_supply.txt vout
.endc
.end
