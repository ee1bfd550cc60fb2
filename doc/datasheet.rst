SPELF datasheet
===============

SPELF is a fully differential, digitally tuned second-order Butterworth lowpass on IHP SG13G2.
It is placed between a current-sense amplifier and a telemetry ADC as their anti-alias filter. A
6-bit code sets the corner frequency in two ranges, which together span 100 kHz to 3 MHz
untrimmed. Every device is sg13_hv, and the filter runs from 3.0 to 3.6 V and from -20 to 110 C
with a 10 uA bias current from outside.

Design
------

Two digitally controlled current amplifiers (DCCAs) each load grounded cap_cmim capacitors and
two unity-gain buffers, and the two integrators form a state-variable loop. A DCCA is a class-AB
current follower whose current gain is alpha = code/64, set by N and P MOS R-2R dividers in
each half. Both DCCAs take the same code. The damping current through Rq enters the first
DCCA's input and is scaled by alpha like the loop current, so Q holds while the corner frequency
moves with the code. The rppd resistors and the capacitors stay fixed.

With R2 = R, both integrator capacitances at C and an ideal source, the response is

.. code-block:: text

   Vout/Vin = -(R/Rin) w0^2 / (s^2 + s w0/Q + w0^2),   w0 = alpha/(R C),   Q = Rq/R

R, R2 and Rin are 8 kOhm and Rq is R/sqrt 2. A capacitor bank switches four slow-range units in
at their ground ends, which raises C by 6.8 times. A capacitor Cf across each R cancels the
excess phase of the loop. One common-mode feedback loop for each integrator drives the DCCA's Z
sinks, and a slow servo holds the band-pass node's DC at zero with a trim current into the
second integrator.

.. list-table::
   :header-rows: 1

   * - block
     - function
   * - dcca
     - class-AB current follower per half, N and P ladders, cross-coupled outputs
   * - buffer
     - folded-cascode op-amp with class-AB output, unity gain
   * - cmfb
     - common-mode feedback of one integrator
   * - capbank
     - fixed capacitance and four slow-range units switched at their ground ends
   * - bias
     - mirrors from ibias, VCM divider, VG filter, range hold
   * - lvlshift
     - 1.2 V to VG level shifter for each code bit and the range
   * - servo
     - slow differential integrator that trims the band-pass node's DC offset
   * - spelf_ctrl
     - code register on vdd_core

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - in
     - differential input, common mode VDD/2 +-0.1 V
   * - outp, outn
     - out
     - differential output, 1 Vppd, common mode VDD/2, 2 pF per side
   * - code_in[5:0]
     - in
     - corner frequency code, 1.2 V logic
   * - slow_in
     - in
     - range, high for the slow range, 1.2 V logic
   * - load
     - in
     - loads code_in and slow_in on a rising clock edge while high
   * - clk
     - in
     - 50 MHz reference clock
   * - rst_n
     - in
     - active-low reset, asynchronous
   * - ibias
     - in
     - 10 uA bias current into the pin
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vdd_core
     - supply
     - 1.08 to 1.32 V, logic and level shifter inputs
   * - vss
     - supply
     - ground

Operation
---------

The corner frequency is the code times the range's step. The step is 9.29 kHz in the slow
range and 63.2 kHz in the fast range, so by design the slow range covers 74 to 585 kHz and the
fast range 0.51 to 3.98 MHz at typical. The passive spread moves both ranges together by up to 25 percent
over the corners, untrimmed. The slow range at code 63 lies at least 10 percent above the fast
range at code 8 at every corner, so every frequency from 100 kHz to 3 MHz can be reached in one
range or the other.

The gain from a 1 kOhm differential source is -0.53 dB, since Rin equals R. The output common
mode is VDD/2, taken from a filtered divider.

At power-up the range hold keeps the capacitor bank closed, which is the slow range, until VCM
has reached about 0.49 VDD. The hold is a latch. A brown-out sets it again (VDD under about 2.4 V
at typical, 2.1 to 2.7 V over the corners), while a VDD step or dip inside 3.0 to 3.6 V leaves it
released, so droop capture keeps the fast range. This holds whatever vdd_core and the logic do,
and the logic can therefore be powered before VDD.

Programming
-----------

spelf_ctrl holds the code and the range. A load is taken on the rising edge of clk while load is
high, and every output changes on that one edge. Codes 0 to 7 are clamped to 8, since each range
is specified for codes 8 to 63. Reset gives code 8 of the slow range, the strongest filtering.

.. list-table::
   :header-rows: 1

   * - output
     - reset
     - after a load
   * - code[5:0], code_n[5:0]
     - 8, its complement
     - max(code_in, 8), its complement
   * - slow, slow_n
     - 1, 0
     - slow_in, its complement

Each output drives a level shifter to the ladders' gate rail VG, and the range shifter also takes
the range hold.

Electrical characteristics
--------------------------

Each figure is the least, the typical and the greatest value over the four corners: tt (3.3 V,
27 C), ss_hot (3.0 V, 110 C, wcs passives), ss_cold (3.0 V, -20 C, wcs passives) and ff_cold
(3.6 V, -20 C, bcs passives). Typical is tt. Rows with mismatch take 8 fixed seeds at every
corner, and their typical value is the median of the 8 tt samples.

The figures are those of the sign-off run inside `.ci/run` of 2026-12-22 on commit 8d7d5bd,
whose filter benches simulate the drawn DCCA core extracted with its capacitance, each merged
device keeping its finger count. The other
blocks are schematics.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - min / typ / max
   * - corner frequency ratio error
     - 2
     - %
     - 0.57 / 0.93 / 3.91, 8 of 32 samples refused, 1 not converged
   * - slow range at code 8
     - max 100
     - kHz
     - 61.1 / 74.5 / 92.4
   * - fast range at code 63
     - min 3
     - MHz
     - 3.25 / 3.95 / 4.87
   * - range overlap
     - min 10
     - %
     - 15.8 / 17.3 / 18.9
   * - passband peaking
     - 0.5
     - dB
     - 0.003 / 0.005 / 0.008
   * - corner frequency against code times step
     - 5
     - %
     - tt only: 1.13
   * - passband gain at 100 kHz, logic loaded
     - -1 to 0
     - dB
     - -0.60 / -0.55 / -0.53
   * - output common mode error after power-up
     - 50
     - mV
     - 0.66 / 0.66 / 27.8
   * - supply current
     - 5
     - mA
     - tt only: 4.39
   * - supply rejection at 1 MHz
     - min 40
     - dB
     - 38.4 / 43.4 / 54.4
   * - THD, 1 Vppd, 100 kHz
     - -50
     - dBc
     - -74.3 / -65.5 / -55.8
   * - output noise, 10 kHz to 4 MHz
     - 200
     - uVrms
     - 351 / 359 / 374
   * - buffer phase margin
     - min 60
     - deg
     - 69.9 / 75.8 / 79.3
   * - common-mode loop phase margin
     - min 45
     - deg
     - 87.8 / 88.2 / 88.9
   * - DCCA transfer peaking
     - 1
     - dB
     - 1.91 / 2.60 / 3.05

The corner frequency ratio error is given over the runs that measured it. A run is refused where
the output offset at code 8 of the slow range leaves no room for the signal in the buffers, and
the row is then unmet in that run. Supply rejection, noise, the ratio and the DCCA
transfer peaking miss their limits, and each stands with its best figure and its recorded
attempts in signoff/pending and doc/failures.rst. The stretch rows (50 dB of rejection and -60
dBc of THD) are missed too.

The model view comes from the model bench in the same run. The model takes the DCCA's bit weights, input impedance and output capacitance,
the buffers' gain and delay, the capacitor bank and the resistors from block runs of the
extracted core and the schematic blocks at the same corner, and predicts every code of both
ranges. The same runs simulate the transistor filter at the eight codes of each range, and the
model agreement row compares the two.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - model min / typ / max
   * - model against transistors on corner frequency
     - 3
     - %
     - 0.43 / 0.94 / 1.06
   * - peaking over every code of both ranges
     - 0.5
     - dB
     - 0.00114 / 0.00121 / 0.00131
   * - slow range at code 8
     - max 100
     - kHz
     - 61.3 / 75.2 / 93.3
   * - fast range at code 63
     - min 3
     - MHz
     - 3.26 / 3.96 / 4.88
   * - range overlap
     - min 10
     - %
     - 15.8 / 17.1 / 18.7
   * - output noise, 10 kHz to 4 MHz, from block noise densities
     - 200
     - uVrms
     - 351 / 359 / 374

Every code from 8 to 63 of both ranges at the four corners, and the output noise at every
code, are given by the model in doc/model_records.rst (``make records`` of 2026-12-22 on commit
63ff413, extracted core).

The control logic is judged once, with no process corner, by its Icarus testbench and by the
stock OpenROAD flow, in the same run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - testbench failures against the reference model
     - 0
     - 0
   * - outputs unknown after reset
     - 0
     - 0
   * - worst setup slack, slow and fast libraries, 5% derate
     - min 0 ns
     - 13.36 ns, slow library
   * - worst hold slack, slow and fast libraries, 5% derate
     - min 0 ns
     - 0.148 ns, fast library
   * - routing violations
     - 0
     - 0

The testbench checks the reset value, the clamp of codes 0 to 7, loads on single clock edges,
the range bit and both output polarities, then 600 random cycles from a fixed seed against a
reference model in the testbench.

Curves
------

.. image:: response_tt.png

Response at tt, codes 8, 9, 15, 16, 31, 32, 48 and 63 of both ranges, from the response bench of
the sign-off run inside `.ci/run` of 2026-12-22 on commit 8d7d5bd, extracted view
(doc/plot_response.py).

.. image:: psrr_tt.png

Supply rejection against frequency at tt, fast range, code 32, for the mismatch samples of the
same run, all 8 of them, extracted view (doc/plot_psrr.py). The rejection is highest between 200 kHz and 1 MHz
and falls at both ends of the band.

.. image:: noise_tt.png

Differential output noise density at tt, fast range, code 63, from the noise bench of the same
run (extracted view), which gave 359 uVrms from 10 kHz to 4 MHz (doc/plot_noise.py). Flicker noise of the DCCAs sets the
slope below 1 MHz.

.. image:: thd_model.png

THD against output amplitude at 100 kHz, fast range, code 32, from the model (``make records`` of
2026-12-22 on commit 63ff413, doc/model_records.rst). The model takes the DCCA's and the buffers' DC transfer curves from block
runs at each corner and solves the half filter by harmonic balance. It gives -97.5 dBc at 1 Vppd
at ss_hot, where the transistor filter's transient gives -55.8 dBc, so the distortion of the
filter comes from effects that DC curves do not hold. The curve is therefore not a prediction of
THD, and the transistor rows above are the figures to use. This is listed as open in
signoff/pending.

.. image:: dcca_layout.png

The drawn DCCA core, 633.8 by 305.0 um, with the common-centroid ladder array on the centre line
and the two halves mirrored about it (doc/plot_layout.py).
