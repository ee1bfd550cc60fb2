* spelf thd: 1 Vppd differential output, 100 kHz tone, fast range, code 32; run by model/walk.py,
* whose deck sets tone_amp to 0.5315 V, since -0.53 dB from the source gives 1 Vppd out
.include $ROOT/benches/fixture.inc

.control
* The transient keeps the sign-off tolerance. Its operating point starts from the nodesets of
* the walk, solved at 1e-3, where a start from the junction guesses failed at tt and ff_cold.
option reltol=1e-4
save outp outn
tran 5n 90u 0 10n
let vout = v(outp) - v(outn)
wrdata thd_out.txt vout
.endc
.end
