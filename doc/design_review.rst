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
