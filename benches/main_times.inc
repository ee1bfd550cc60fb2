* Times and tones of the main bench. benches/main.sp includes this file and measure/post.py reads
* it for the bench's figures, so each time is stated here once. One plain number a line.

* tones of 0.3 V differential: 100 kHz at code 32 fast from the start, then code 12 fast from
* the second load, then code 12 slow from the third, each code 12 tone at its range's nominal
* corner (12 x 63.2 kHz and 12 x 9.29 kHz)
.param amp=0.3
.param f1=100k
.param f2=758.4k
.param f3=111.48k

* the three loads; each is caught by the single rising clock edge t_edge after its start
.param t_load1=2u
.param t_load2=30u
.param t_load3=42u
.param t_edge=30n

* the code inputs change to 12 and the range input to slow between loads
.param t_code=20u
.param t_range=40u
.param t_stop=72u

* windows of whole tone periods for the gains, and the start of the settled level after the
* range change
.param w1_start=10u
.param w1_periods=2
.param w2_start=34u
.param w2_periods=6
.param w3_start=52u
.param w3_periods=2
.param t_settled=65u
