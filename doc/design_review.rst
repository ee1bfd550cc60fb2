Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each row gives a
failing case found in the plan, its severity, the fix carried by the design, and the test or run
that covers it. Rows R1 to R8 come from the review of the first plan. Rows S1 to S4 come from a
second review of the same plan, and their status is given from the first transistor cut.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With the ladder's out and dump terminals returned to X, the gain becomes 64/code and fc
       falls as the code rises. On a diode they sit tens of millivolts apart at code 8, and on
       Z they load the integrator with kilohms.
     - high
     - Ladder in the forward path. Out drives a low-resistance node at V_L that feeds the output
       mirrors, dump drives a matched node, and N and P ladders cancel the quiescent current.
     - dcca bench (gain at eight codes, out-to-dump difference), ratio row
   * - R2
     - At ss_cold the wcs passives meet cold transistors, so the loop delay over RC is 0.77 of
       typical, and Cf set for typical leaves over 2% of fast-range ratio error.
     - high
     - Loop delay under 2.5 ns at typical, Cf centred at 0.9 tau/R over the four corners.
     - ratio row at ss_cold with mismatch
   * - R3
     - An R-2R ladder of square units is a distributed RC line whose delay depends on the code,
       and Cf cannot cancel a code-dependent delay.
     - high
     - Short ladder units with a time constant under 0.05 ns at ss_cold; DCCA delay changes by
       under 0.1 ns from code 8 to 63.
     - dcca bench (delay at codes 8, 15, 32, 63), ratio row
   * - R4
     - A 100 Ohm range switch in series with the slow units leads by 2.4 ns per integrator, about
       1.1% of ratio error, which Cf makes worse.
     - high
     - Switch under 20 Ohm at ss_hot, its off capacitance counted in the fixed value.
     - capbank bench (switch resistance, off capacitance), ratio row in the slow range
   * - R5
     - If each DCCA half conveys its X current to its own Z, the common-mode loop through R, R2
       and Rq is positive feedback that grows with the code.
     - high
     - Cross-coupled output mirrors, so common-mode X current does not reach Z; the common-mode
       loop is judged in the whole filter.
     - dcca bench (common-mode current gain), stability row, startup common-mode step
   * - R6
     - A single-stage buffer into R2 and Rq has a loop gain near 7, so every fc is about 4.5% low.
     - medium
     - Two-stage buffer with a class-AB output, loop gain over 100 into its own load; C set from
       the measured response.
     - buffer bench (loop gain), function_typical and span_high rows
   * - R7
     - With the range bit undefined before reset, an open bank lets its bottom plates follow Z;
       closing it later pulls the Z nodes far outside the buffer's input range.
     - medium
     - The range level shifter rests in the slow state; reset selects the slow range.
     - lvlshift bench (rest level), startup bench, main bench recovery time
   * - R8
     - Ladder gates and level shifters on a raw VDD inject supply ripple, taking the psrr row to
       about 40 dB.
     - medium
     - VG comes from VDD through an RC lowpass; buffers keep their supply gain under -40 dB.
     - psrr row with mismatch, bias bench (VG rejection)
   * - S1
     - A 1 mV difference between a ladder's out and dump terminals, across a low-resistance
       ladder, is a 20% gain error at code 8 against a 0.6% budget.
     - high
     - The limit is derived from 0.6% of code 8's current (0.9 mV with 11 kOhm units), and each
       terminal is a boosted flipped voltage follower. The dcca bench prints 0.07 mV at tt.
     - dcca bench (out_dump_mv, gain error at code 8)
   * - S2
     - Ladders of 365 Ohm units make about 3.9 pA/sqrt(Hz) each, which alone breaks the 200 uV
       noise limit.
     - high
     - Ladder units of about 11 kOhm, short and narrow, so their noise is a small share. The
       noise row still misses, from mirror flicker noise and the X error amplifier. It is listed
       as open.
     - noise row, dcca bench (in_noise_z_pa, vn_x_nv)
   * - S3
     - With true and complement swapped between the logic and the level shifters, code 32 fast
       arrives as code 31 slow and the 100 kHz gain still passes.
     - medium
     - The main bench also loads code 12 in each range and measures the gain at its nominal
       corner. Outside -7.5 to -1.2 dB it prints no gain_db.
     - main bench, measurement tests
   * - S4
     - Static offset at Z is referred through alpha, so at code 8 it can reach 163 mV per side
       and clip the buffers with every AC row passing.
     - medium
     - The response bench prints both integrators' differential offset at code 8 of each range,
       in its mismatch runs too, and fails when half the offset plus 0.25 V leaves the buffer's
       0.3 V input range.
     - response bench with mismatch

Review of the first transistor cut
----------------------------------

The first cut was reviewed by reading its circuits, benches, measurement code and sign-off run,
with two block runs at typical to confirm the findings. A second pass recomputed the revised
budgets by hand (C9 to C12).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The psrr figure took the first point of a sweep from 100 kHz, so it was a 100 kHz figure
       where the row asks for 1 MHz.
     - high
     - The bench sweeps 10 kHz to 10 MHz and the figure takes the point at 1 MHz by value,
       failing when no point lies within 1% of it.
     - psrr row with mismatch; tests/test_post.py (psrr at 1 MHz, no point near 1 MHz, swapped
       files)
   * - C2
     - The DCCA transfer was divided by the pin current, which fixes every internal state and so
       cannot show the X load. The block benches loaded X with the old Cf and resistance.
     - high
     - The stability bench forms the Norton current of Rin, R, Rq and Cf at X1 and of R2 at X2
       from probes in series with each load, and prints the X error loop's margin by double
       injection at the error amplifier's output. The block benches carry the filter's loads.
     - stability row; dcca block bench with both X loads; tests/test_post.py (peaking against
       the loads' current, missing and garbled load files)
   * - C3
     - With the logic powered first and the fast range held, a VDD ramp leaves the bank open and
       the next change to slow pulls the Z nodes about 1.26 V down.
     - medium
     - A VDD-domain hold forces the range shifter to slow while VCM is under about 0.45 VDD.
     - startup bench, second run, recovery time
   * - C4
     - The loop delay was 9.2 to 9.7 ns against 2.5 ns, and the DCCAs alone gave 155 nV/sqrt(Hz)
       per side at the output.
     - high
     - Followers at 24 uA, the error amplifier at 160 uA, degenerated Z sources, Cf recentred
       for the new loop delay. The DCCA's delay and noise and the buffers' delay still miss their
       budgets, and the noise and stability rows are listed as open.
     - dcca and buffer block benches (delay and noise tables in the README); ratio, noise and
       stability rows
   * - C5
     - Ladder units of 0.4 um2 give a unit sigma near 1.5% at ss_cold and 3.5 to 4.9% of ratio
       error over 8 seeds.
     - high
     - Units of 3 um2 (N 2.5 by 1.2 um, P 4.3 by 0.7 um). The dcca bench gave 0.15 to 0.84% of
       gain ratio error over 8 seeds at ss_cold, against 3.5 to 4.9% of filter ratio error for
       the first cut.
     - dcca bench with 8 seeds at ss_cold; gain_ratio row of the drawn core; ratio row
   * - C6
     - Cf set to null the error at tt left +1.3% at ss_hot and -3.7% at ss_cold.
     - high
     - Cf centred on the four corners' spread of loop delay over RC.
     - ratio row at every corner
   * - C7
     - CI took about 70 minutes, set by the startup bench at ss_cold (28 CPU minutes) and its
       rerun for the planted fault, and by response runs of 5 to 8 CPU minutes.
     - high
     - The ramp spent 564 s of its first 12 us in matrix factoring, since the sparse solver's
       pivot threshold refused the tiny pivots of devices that are off; pivtol=1e-18 took it to
       49 s. The response bench sets its code by its sources, without a reset that parses the
       deck again, and the AC benches take operating points at the default tolerance. The CMFB
       fault stays on the startup row. The main bench is shorter and refuses its figure under the
       fault (code 12 at -40 to -61 dB), but a refused figure is an error of the row, not a
       failure, and the sign-off run of 2026-12-21 did not count it as caught. Each whole-filter
       operating point still needs about 2000 gmin-stepping iterations, and no code can start
       from the one before it (doc/failures.rst), so the response bench reads its code 8 offsets
       from the operating point of its ac analysis, 16 operating points a run. The startup run
       at ss_cold is long because the filter oscillates during its second VDD ramp, which is
       open. CI stays over 60 minutes.
     - CPU time of each bench in the README; time of .ci/run
   * - C8
     - The startup row judged only the output common mode, so a differential output stuck at a
       rail passed.
     - medium
     - The startup figures fail when the differential output at rest leaves room for no signal
       in the buffer's input range, by the same rule as the code 8 offsets.
     - startup bench; tests/test_post.py (stuck output)
   * - C9
     - A gain error of 0.6% allowed at each code gives 1.2% of ratio error from one DCCA, and the
       unit estimate left out the kit's length term.
     - high
     - Gain ratio within 0.15% between any two codes; units sized with the length term.
     - dcca bench gain ratio; gain_ratio row; ratio row
   * - C10
     - A 0.1 uA Z offset and a 0.6 ns DCCA cannot both be had at the copies.
     - high
     - A slow servo trims Z2 to hold the band-pass node's DC at zero; only Z1 is budgeted. The
       redesigned DCCA's Z offset (about 0.85 uA, 1 sigma) is still three times the budget, so
       several mismatch runs are refused at code 8, and the servo's trim range of about 1.2 uA
       does not cover every Z2 offset.
     - response bench offsets at code 8 with mismatch; servo margin in the stability bench
   * - C11
     - A hold released when VG reaches VDD/2 lets go when VCM is at VDD/4, and a short dip never
       trips it.
     - medium
     - The hold compares VCM with 0.45 VDD, which also covers the recovery from a dip, and
       forces the range shifter's output stage to slow.
     - startup bench, second run; bias and lvlshift block benches
   * - C12
     - An error amplifier at 80 uA gives about 4.3 nV/sqrt(Hz) at X, and antiphase sources add at
       twice their power.
     - medium
     - Error amplifiers near 160 uA; antiphase sources counted at twice their power.
     - noise row; dcca bench noise table

Review of the redesign
----------------------

The redesign was reviewed by reading its netlists, failure notes, open list and sign-off run,
with kit noise and mismatch measured on single devices and mirrors, the DCCA's noise split by
device, and the filter's operating point traced through its gmin steps. The revised plan was then
worked by hand against the specification alone (F1 to F5). The fix column gives what was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Noise 408 to 471 uV against 200. At tt the boost references gave 332 uV, copies and
       mirrors 250, error amplifiers 132, ladders 82 and terminal bias sources 71, and the
       output density at 1 MHz was twice the flat density that 200 uV allows.
     - high
     - Boosted terminals without bias were tried four ways and none held both the gain ratio and
       the boost loops' margin (Design failures, Third revision of the DCCA). The flipped
       followers stay, with ladder units at 1.4 (N) and 1.8 (P) times their resistance,
       degenerated terminal bias sources, a degenerated error-amplifier load and a cascoded tail.
       The filter's noise is still over the limit and the row stays open.
     - noise row at every corner; dcca bench noise by group at the output
   * - D2
     - About 50 uA of DC current enters and leaves each Z node, and its mismatch is a Z offset of
       about 0.85 uA (1 sigma) that refuses 18 of 32 ratio runs at slow code 8.
     - high
     - Z sources at 3 uA over 100 kOhm of rppd, degenerated CMFB sinks, followers at 18 uA. The
       copies still carry the terminal bias, so the current into Z is 36.5 to 39.1 uA against
       25, and the offset stays over its budget.
     - dcca bench DC current into Z and Z offset over 8 seeds; response bench code 8 offsets
   * - D3
     - Without mismatch the ratio was 2.6% at ss_cold and ff_cold, because the loop's delays
       follow gm, fast in the cold, while RC follows the passives.
     - high
     - A table of tau/(RC) by part and corner from the block benches (Loop delay against RC) and Cf
       centred on the response bench at the four corners. The DCCA's delays are still set by gm,
       so the spread stays over +-6%.
     - tau/(RC) table; ratio row
   * - D4
     - psrr 36.2 dB. About 26 uA/V of VDD ripple reached each Z as common-mode current, and at 10
       kHz the rejection was 28 to 35 dB.
     - high
     - Cascoded error-amplifier tail, degenerated terminal bias sources, Z sources at 3 uA. The
       block bench prints the VDD-to-Z current at 1 MHz, common mode and differential, and the
       psrr bench prints the worst rejection from 10 kHz to 10 MHz beside the 1 MHz figure.
     - psrr row with mismatch; dcca bench VDD-to-Z current
   * - D5
     - Every operating point took about 2144 gmin iterations, so CI took 94 minutes.
     - high
     - The response, stability, psrr, thd and noise benches, and the model's comparison, walk
       their codes: each operating point starts by nodesets from the last solution, with the code
       lines and the level shifters moved to the new state, and converges by direct Newton in 12
       to 14 iterations. A mismatch sample's first code starts from the same corner's solution
       without mismatch. The iterations and any fallback are printed for each code.
     - response bench iteration figures; tests/test_walk.py; CPU table from the CI run
   * - D6
     - The start-up bench at ss_cold oscillated at 34 to 50 MHz while VDD ramped through 1.75 to
       1.95 V, and spent 20 CPU minutes there.
     - medium
     - The buffers' own loops lost their margin where the class-AB output stage has no
       headroom. The tail reference now runs through an nmos diode, so the tail turns off below
       about 2 V, and the margin from 1.6 to 2.4 V is at least 39.6 deg.
     - startup bench at ss_cold and its run time
   * - D7
     - DCCA transfer peaking 4.3 to 6.0 dB against 1, with an X loop margin of 38 to 55 deg.
     - high
     - Error-amplifier compensation of 0.6 pF with 2 kOhm, 65.6 to 78.1 deg with the X1 load in
       the block bench on the schematic. The extracted core in the filter keeps less margin, and
       the row stays open.
     - dcca_stability row; stability bench X loop margin
   * - D8
     - The layout script is a placer and a router for any netlist where the core needs a
       floorplan.
     - medium
     - Not built. The revised core is drawn by the present script, DRC clean and matched by LVS.
     - signoff/dcca.toml; open in signoff/pending
   * - F1
     - The supply budget counted DCCA 1 only, and Z2 reaches the output 1.5 times as strongly.
     - high
     - At most 0.12 uA/V differential per DCCA with mismatch, every path weighted.
     - psrr row; dcca bench differential VDD-to-Z current over 8 seeds
   * - F2
     - The supply current summed to the 5 mA limit.
     - high
     - DCCAs under 0.8 mA each; every block counted in the start-up bench.
     - supply row
   * - F3
     - A switch that shorts the VG and VCM filters under the hold cannot shorten the operating
       point, since the hold is released at the solution.
     - high
     - No such switch. The walk of the codes takes its place.
     - operating-point iterations of the response bench; CI time
   * - F4
     - Boost loops have two poles, so their lag moves with the ladder's triode resistance over the
       corners and the code, and their gain collapses at the smallest class-AB current.
     - high
     - Confirmed by four attempts: the ladder's resistance at the out node moves about eight
       times from code 8 to 63, and no compensation held 60 deg at code 8 with under 0.3 ns of
       lag at code 63. The flipped followers' slow boost loops keep 86.7 to 89.6 deg but lag
       by 16.8 to 19.2 ns at 10 MHz. signoff's LVS refuses probes inside the drawn core, so the
       block bench runs the loops on a copy of the DCCA with probes that it writes at run time.
     - dcca bench boost loops; open in signoff/pending (dcca_block_budgets)
   * - F5
     - The hold compared the filtered VCM with 0.45 of the live VDD, so a fast VDD step or the
       end of a dip inside the operating range asserted it and forced the slow range.
     - high
     - A latch set by power-up and brown-out (VDD under 2.12 to 2.72 V over the corners) and
       cleared once when VCM reaches 0.49 VDD. In-range steps cannot set it.
     - startup bench in-range steps and dip in the fast range; bias bench
   * - F6
     - The merged extraction dropped each device's finger count, so every filter figure sat 3.6
       to 6.2% above the drawn core.
     - high
     - Each merged device keeps ng, the number of fingers merged.
     - merged_view row
