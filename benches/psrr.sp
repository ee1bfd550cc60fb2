* spelf psrr: vdd to differential output, fast range, code 32, judged at 1 MHz; run by model/walk.py
.include $ROOT/benches/fixture.inc

.control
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
