* spelf thd: 1 Vppd differential output, 100 kHz tone, fast range, code 32
.include $ROOT/benches/fixture.inc

.control
* -0.53 dB from the source, so 1.063 Vppd in gives 1 Vppd out
alterparam tone_amp=0.5315
reset
save outp outn
tran 5n 90u 0 10n
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout
.endc
.end
