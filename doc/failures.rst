Design failures
===============

Each entry names a failure met while designing, the run that showed it, its cause and its fix.

Doubled integrator gain
   The response bench at tt gave every corner frequency about twice its nominal value (slow
   range, code 8 at 151 kHz). Each DCCA half conveyed its full out current to its own Z and,
   inverted, to the other Z, so a differential input put 2 alpha at each Z. Each ladder
   terminal now has twin devices and each copy takes one of them, so each copy carries half.

Code-dependent gain after halving by width
   Halving the copies to 1 um against 2 um terminal devices gave +7.0% gain error at code 8
   and +5.0% at code 63 in the dcca bench at tt. Narrow devices in moderate inversion do not
   scale with width. Equal devices, as above, gave under 0.1%.

Fast-range ratio error from loop delay
   With Cf at 0.28 pF the response bench at tt gave 14% ratio error in the fast range, fc
   rising with the code. The loop delay is about 10 ns (each DCCA about 4 ns with its X node,
   each buffer 1.3 ns) against 2.5 ns in the plan. Cf is now 1.3 pF, which gave 1.2%.

Capbank bottom plates
   A bottom-plate estimate of 10% of each slow unit gave 3 pF of off capacitance and 9.5%
   overlap at the ss corners in the capbank bench. The estimate now follows the kit's
   extraction rules for metal5 (7.1 aF/um2 and 27.5 aF/um), 0.27 pF in all.

Missed load in the main bench
   A load pulse of 15 ns was high for only 18 ns as the logic saw it, and missed its clock edge
   at 30 us. Load pulses are now 45 ns wide.

Co-simulation stopped by a clock edge
   The main bench stopped with "time reversal in Icarus Shim VPI" when a clock edge fell inside
   a level shifter's transition and ngspice then rejected a time step behind it. The benches
   now give the clock one rising edge inside each load and hold it high between loads.

Operating point at ss_cold
   Every operating point of the whole filter took about 170 s at ss_cold, so one response run
   would have taken over an hour. ngspice spent it in direct Newton iterations that failed
   before gmin stepping. The option noopiter goes straight to gmin stepping, 18 s.

Start-up transient at ss_cold
   The startup bench took about 28 CPU minutes at ss_cold against about 2 at the other corners,
   13 of them in the first 12 us of the VDD ramp. A rerun of those 12 us with ngspice's own
   counters gave 937 accepted time points and 47 s of device evaluation, but 564 s of matrix
   factoring. At low VDD and -20 C most devices are off and many pivots fall under the sparse
   solver's default pivot threshold of 1e-13, so it searched for new pivots at every step. With
   pivtol=1e-18 the same 12 us took 49 s with the same 937 time points. The option is set for
   every simulation.

Code 8 peaking from matched ladder terminals
   The first DCCA block bench run of the redesign gave 6.4 dB of peaking at code 8 with the X1
   load. The ladder's error is the out-to-dump difference over three unit resistances, and with
   both terminals inductive it grows as (1 - 2 alpha)/alpha. The dump terminals are now small and
   fast, carry no copies and have a slow boost, which gave 1.4 to 1.9 dB.

Gain ratio from narrow copy cascodes
   Narrow copy cascodes gave 0.73% of gain ratio error at tt in the dcca bench. The copy-to-twin
   error, gds over gm of the cascode, grows with the code-dependent copy current. Wide cascodes
   in weak inversion gave 0.08%.

Boost reference flicker noise at Z
   Separate boost references of 1 by 0.5 um for the out and dump terminals put about 7 pA/sqrt(Hz)
   each across the ladder in the dcca bench's noise table. The references are now 8 and 24 um2.

P terminal resonance
   A wide boost device and its cascode loaded the op node and resonated at 140 to 160 MHz in the
   dcca bench. A narrower boost device moved it out.

DCCA headroom at ss_cold
   At ss_cold and 3.0 V the Z sources and the NMOS mirror cascode sat 14 and 17 mV under
   saturation with 0.28 V of signal on Z. The Z sources got 25 kOhm of rppd degeneration and the
   mirror cascode bias was lowered to about 1.55 V. The four terminal cascodes and the P copy
   cascode still keep less than 100 mV there.

Ideal plate capacitors in the drawn cell's schematic
   LVS of the first layout refused the DCCA schematic, which still held four ideal bottom-plate
   estimates. They were removed, since extraction supplies the plate parasitics.

Latch-up spacing of the first layout
   KLayout's DRC gave 183 LU.a and 114 LU.b errors, since the only substrate and well ties were
   at the ends of rows up to 90 um long. A tie strip now runs under every row, and transistors
   stay within 14 um of it.

Wiring of the first layout
   The first layout, one column of 86.6 by 444.8 um with full-width tracks and trunks, extracted
   to 3.47 pF of wiring (Z 131 and 159 fF). In the dcca bench at tt the extracted core's delay
   at code 8 rose from 1.86 to 3.06 ns and its change over the codes from 0.27 to 0.95 ns. The
   halves were then mirrored about a central ladder array, placed by annealing on net spans,
   with tracks only as long as their nets, which gave 1.6 pF on the same netlist.

pSD notches between fingers
   Closing the finger gap to 0.5 um gave 236, then 472, pSD.b errors, since the pmosHV PCell's
   pSD reaches 0.4 um past Activ. A pSD bridge now fills each gap.

Extracted device count
   Fingers of at most 5 um split the redesigned core into 653 extracted transistors against 252
   in the schematic, and every filter bench paid for each one. Fingers of up to 10 um give 494
   with DRC and LVS clean. Wider fingers broke the latch-up reach of the tie strips.

Merged fingers without their count
   The merged netlist gave every filter figure 3.6 (tt) to 6.2% (ss_cold) higher fc than
   Magic's extraction with its fingers apart (whole filter, slow code 8), and the DCCA's current
   gain 1.30 (ss_hot) to 5.81% (ff_cold) higher at codes 8 and 63 (merged bench, 2026-12-22).
   layout/merge_fingers.py wrote each merged device as one finger of the summed width, so the
   kit's model applied the narrow-width effects of one wide finger, and a terminal device and its
   copy, twins of 4 and 2 fingers on the layout, no longer matched. The model took its DCCA
   figures from the same netlist, so the model rows agreed with the filter and both carried the
   error; LVS compares total widths, and gain_ratio judges only ratios between codes. Each
   merged device now has ng set to the number of fingers merged, and fingers of another width
   stay apart; the merged bench then gave the two gains within 1e-7 percent at every corner.
   The row merged_view keeps the check in CI. On the corrected netlist (`.ci/run` of 2026-12-22
   on commit 8d7d5bd) slow code 8 is 74.5 kHz at tt and 92.4 kHz at ff_cold, fc against code
   times step is 1.13% at tt, and the noise row reads 351.1 to 374.0 uV, where the netlist
   without finger counts gave 329.8 to 356.3. Cf was left as it was, since the peaking stayed at
   most 0.008 dB. The model's records on the corrected netlist (make records of 2026-12-22 on
   commit 63ff413) give slow code 8 at 75.2 kHz (tt) and 93.4 kHz (ff_cold), where the netlist
   without finger counts gave 77.8 and 98.6.

Extracted core too slow for the filter benches
   With Magic's extraction of the core in the whole filter, one operating point at tt took
   40.8 s (2289 iterations) against 20 to 23 s on the schematic (about 1900 iterations), so one
   sign-off run would have passed CI's two hours. Each finger was a device: 494 against 252.
   No simulator setting gave a dependable cut (operating point of the whole filter at tt,
   2026-12-20): KLU met singular matrices and fell back to a transient start; looser tolerances
   and a larger gmin left about 1920 iterations; nodesets on the main nodes raised it to 3175; a
   second operating point after a code change, with noopiter set off in the control section,
   took 2247; and the iteration limit of each gmin step moved the count from 1336 to 3640 over
   limits of 8 to 200 with no trend at the one corner tried, so it was not taken.
   layout/merge_fingers.py now merges parallel fingers of one model, length, gate, bulk and pair
   of source and drain nets into one device, summing widths, areas and perimeters and keeping
   every extracted capacitor. The merged core took 21.1 s (2144 iterations) for the same
   operating point (2026-12-21), and signoff/spelf.toml now simulates it in every
   filter bench.

Buffer compensation at ff_cold
   Miller capacitors of 0.43 pF gave 0.97 ns of delay at tt but 55.9 deg of margin at ff_cold in
   the buffer bench, since the unity-gain frequency gm1/Cc rises faster than the output pole in
   the cold. They are 0.49 pF, which leaves the delay budget missed. Compensation into the fold
   nodes gave a negative margin, since the fold nodes' own poles sit near the unity-gain
   frequency.

Servo polarity and common mode
   With zp of the servo wired to z2p, the servo railed and the band-pass offset grew from 64 to
   222 mV in an offset test at tt. The servo now drives z2n from zp. Its 1.2 uA sinks at each Z2
   node then moved the output common mode by 27 mV, so degenerated PMOS sources return the
   common-mode current.

Servo noise
   Flicker noise of the 0.1 uA copy devices gave 0.59 pA/sqrt(Hz) at Z2 at 10 kHz in the servo
   bench. Copies four times larger and a 36 pF integrating capacitor gave 0.42 pA/sqrt(Hz).

Hold comparator
   During the VDD ramp of the bias bench the hold dropped briefly at VDD of 0.6 to 0.8 V. Small
   MIM capacitors now keep the comparator output low and the hold high at power-up. The first
   inverter after the comparator drew 4.1 uA at ff_cold, since its input rises only to the
   comparator's tail node, so it is starved to 0.5 uA.

Second start-up transient
   A second tran in the startup deck broke the co-simulation (Icarus reported input counts of 10
   and 0), so the second run continues the same transient. Its change to slow first came while
   VCM was still settling after the dip and was moved to 262 us.

Operating point with the range hold
   With the hold acting on the range shifter's latch, the whole filter's operating point failed
   at every stepping method with the extracted core (ngspice then fell back to a transient that
   left VCM at 1.17 V instead of 1.65 V). Under gmin stepping the hold nets sit low, which turned
   off the fast input's pull-down and left the latch bistable. The hold now forces the shifter's
   output stage and leaves the latch alone. The operating point then still failed at ff_cold at
   a relative tolerance of 1e-4, so the AC and noise benches take it at 1e-3, and every
   measurement refuses a run whose log shows the transient fallback.

Layout from run to run
   Two clean clones drew cores of 304 by 313 um and 285 by 308 um from the same script. The
   placement walks sets of net names, whose order follows Python's per-process hash seed.
   make layout now fixes PYTHONHASHSEED, and two runs draw the same core. Every drawing met DRC
   and LVS.

Operating points from a previous solution
   Runs of the whole filter's operating point at tt on the extracted core (2026-12-21, commit
   2ff90d3) showed why no code can start from the code before it. ngspice begins every operating
   point, and the one inside each ac analysis, from its junction guesses, so a second operating
   point of an unchanged circuit took 2162 iterations again, and 500 or 3000 direct Newton
   iterations never converged without gmin stepping. Nodesets on all 651 circuit nodes from a
   solved code 32 let direct Newton converge in 12 iterations (2.1 s against 24 s) at that same
   code, but at codes 8 and 63 of the slow range it failed and fell back to gmin stepping
   (2206 and 2176 iterations). Nodesets on fewer nodes (72 top-level, 172 down to the
   integrators, or all 349 outside the DCCAs) took 2260 to 3478 iterations. Source stepping
   failed, and rshunt of 1e10 to 1e12 Ohm left 1679 to 2244 iterations. A single integrator alone
   needed 1517 iterations and the bias block 272, so the cost sits in the DCCA's nested loops.
   Each code therefore pays one operating point of about 2000 iterations, 17 s of it in device
   evaluation. The response bench then read the code 8 offsets from the operating point that its
   ac analysis kept (keepopinfo) rather than solving a second one, 16 operating points a run
   instead of 18. Codes 8 and 63 failed because the level shifters were left in the old code's
   state; with them moved as well, every code converges directly (Walk of the codes).

Walk of the codes
   The response, stability and psrr benches now start each operating point from the last
   one's solution (model/walk.py), with the code lines and the level shifters moved to the new
   code first. Two slips cost the first runs their gain (2026-12-21, extracted core, tt sample
   1). The sign-off options carry noopiter, which skips direct Newton, so gmin stepping began
   from the nodesets and took 4040 iterations where a cold start takes about 2100; each deck of
   the walk now sets noopiter=0. Then slow code 16 fell back to gmin stepping (3917 iterations)
   from both code 15 and code 8. Bits 3 and 4 both change there, and the shifter of bit 4 was
   copied from that of bit 3 after bit 3 had already been moved to its new state. Donor states
   are now read from the solved step alone, and every step at tt converged in 12 to 14
   iterations. Against the former deck, which solved each code from its junction guesses, the
   response bench at tt on the extracted core gave every corner frequency within 0.005% and the
   same code 8 offsets (runs of 2026-12-21 on commits d13497f and e218096), in 2.5 minutes
   against 7 on the same loaded machine. In `.ci/run` of commit d6722c6 the thd bench's
   operating point, solved from the junction guesses at the sign-off tolerance of 1e-4, failed
   at tt and ff_cold and fell back to a transient start, after which the transient stopped on
   a time step too small. The thd bench now walks one step as well: its operating point is
   solved at 1e-3, and the transient's own operating point at 1e-4 starts from that solution by
   nodesets and converged in direct Newton at all four corners.

Oscillation during the second VDD ramp at ss_cold
   The startup bench's ss_cold run took 30.9 minutes against about 8 at the other corners in
   the sign-off run of fc5ef1e. Its output file holds 19272 time points between 170 and 180 us
   against 200 at tt. A rerun of the same deck at ss_cold to 181 us with more nodes saved
   (2026-12-21, commit c1a832c) showed the filter oscillating at 34 to 50 MHz while VDD ramps
   through 1.75 to 1.95 V, below the operating range: 0.18 V peak to peak at the outputs and
   the band-pass node, and up to 0.3 V at the second DCCA's error amplifier outputs, common
   mode and differential alike. It stops by 180 us, and the start-up figures at 3.0 V are met.
   Which loop loses its margin at that supply is not found yet, so the cause is open and
   listed in signoff/pending.

DCCA model by delay per code
   A model of the DCCA with one gain and one delay per code did not follow the block runs of the
   extracted core at tt, since the phase at low codes is a lead rather than a lag. The model now
   sums complex bit weights measured at every frequency, plus a constant term, and its residual
   against the block runs is 0.17% at tt.

Hold repair of the control logic
   With a hold uncertainty of 0.2 ns and a hold margin of 0.25 ns the flow inserted 51 delay
   cells and filled 57% of the core. A hold uncertainty of 0.05 ns and a margin of 0.15 ns left
   21 delay cells at 43%, with 0.148 ns of hold slack at the fast corner.

Cf after the DCCA's third revision
   With the revised DCCA, whose X1 node is 0.3 ns slower, the fast range's ratio error without
   mismatch was 1.91% at tt, 2.43% at ss_hot, 0.95% at ss_cold and 4.23% at ff_cold with Cf at a
   23.4 um side, the corner frequency rising with the code at every corner but ss_cold. At 25.4
   um it was 0.84, 0.70, 3.00 and 2.06%, and at 25.2 um 0.68, 0.77, 2.78 and 2.29% (response
   bench, extracted core, 2026-12-21, commits 942a952 and 268efd0). The block delays of
   doc/delay_spread.rst pointed to a smaller Cf, 0.81 pF, since they leave out the extracted
   wiring. The remaining spread between ss_cold and ff_cold is the spread of tau/(RC) over the
   corners, which Cf cannot take out, and 25.2 um was kept.

Output common mode with degenerated Z sinks
   With the revised DCCA the start-up bench gave an output common mode 45.7 mV under VDD/2 at
   tt and 68.1 mV under at ss_hot, against 50 (extracted core, 2026-12-21, commit 268efd0),
   where the core before it gave 15 to 19 mV. The CMFB sinks now sit behind 37 kOhm of rppd, so
   a change of the CMFB's output current moves the sink by only about a quarter as much, and at
   ss_hot the sinks at their nominal current exceeded the 3 uA Z sources by about 0.8 uA. The
   operating point of the whole filter, with the DCCA schematic, showed -47, -79, -30 and -35
   mV at tt, ss_hot, ss_cold and ff_cold. A CMFB input pair four times as wide took them to
   -29, -50, -18 and -21 mV, and the Z sources at 3.4 uA to -15, -45, +3 and -6 mV. The Z
   sources at 3.7 uA gave +9, -19, +28 and +17 mV and were kept; their noise is set by their
   100 kOhm and does not change. At 3.55 uA the operating point at ss_cold fell back to a
   transient start. With 3.7 uA the start-up bench gave 6.7 (ss_hot) to 44.0 mV (ss_cold)
   on the extracted core (commit 281962c).

X1 load of the block benches
   The dcca and buffer block benches loaded X1 and the output buffer with an ideal 0.35 pF for
   Cf, where circuits/spelf.sp draws 23.4 um squares of cap_cmim (0.825 pF at tt). With the drawn
   Cf the dcca bench gave an X error loop margin of 43.0 deg with the X1 load and 3.9 to 4.0 dB
   of transfer peaking at X1 (tt, schematic, 2026-12-21, commit ccd01ef), where the same bench
   with 0.35 pF gave 55.2 deg and 1.9 to 2.1 dB on commit d13497f. Both benches now load the
   kit's cap_cmim at the drawn side. Over the four corners the X1 margin is 39.2 to 47.3 deg
   against 60, which stays open with the DCCA. The output buffer's margin in the buffer bench
   falls to 59.2 deg at ff_cold against 60 (61.7 deg in the same deck with the ideal 0.35 pF),
   and its delay does not change.

Loop delay against RC
   tau/(RC) spreads from -13.4% (ss_cold) to +7.1% (ff_cold) of its mean against +-6%, from the
   dcca, buffer and capbank benches at the four corners (schematic, 2026-12-21, commit ccd01ef;
   doc/delay_spread.rst). The loop takes 5.04 ns at ff_cold and 5.95 ns at ss_cold while RC runs
   from 32.4 to 47.4 ns, because the DCCA and buffer delays are set by gm, which is fast in the
   cold, and RC by the passives. Centring Cf alone leaves the spread as it is; the fix is the
   degenerated DCCA paths of the third revision, after which the table is made again.

DCCA block figures against the third revision
   At code 63 the dcca bench gave 46.0 to 51.0 uA of DC current into each Z node against 25, a
   Z offset of 1.80 uA (1 sigma over 8 seeds at tt) against 0.3, 0.24 to 0.59 uA/V of
   differential VDD-to-Z current at 1 MHz over the same seeds against 0.12, and 382 to 519 uV of
   DCCA noise at the output against 128 uV, the root sum of its group budgets (schematic,
   2026-12-21, commit ccd01ef). The copies carry the terminal bias and the follower idle
   current, and the Z sources run at 10 uA. The third revision's DCCA, with boosted terminals
   that carry no bias and degenerated copies, is the fix.

Third revision of the DCCA
--------------------------

The figures below come from scratch copies of the dcca bench on the schematic, dated
2026-12-21. Noise is integrated from 10 kHz to 4 MHz at fast code 63 and referred to the
filter's output for both DCCAs, with the weights of the noise budget in the SPELF architecture. On the circuit of commit
d13497f that integration gives 332 uV for the ladder terminals, 251 for copies, mirrors and
terminal devices, 71 for the terminal bias sources, 82 for the ladders and 46 for the Z sources
at tt, as the budget table lists.

Boosted terminals without bias current
   Each out and dump terminal was made a pair of rppd-degenerated twins, whose gate a boost
   amplifier drove from the out node against a ground-referred reference line, with the copies
   as degenerated twins on the same gate and a floor device passing a fixed current from each P
   terminal to its N terminal. The boost loops were opened by their vboost and iboost probes at
   codes 8 and 63 (tt).

   1. Pair amplifiers at 20 uA with rppd-degenerated mirror loads, terminals on 15 kOhm: loop
      margins of 7 to 40 deg, unity gain at 66 to 100 MHz, closed-loop lag of 0.6 to 2.0 ns and
      a loop gain of only 36 to 74 at 100 kHz. The gain error was 6.7% at code 8 and -1.4% at
      code 63 (12% of gain ratio), with 12 to 24 dB of peaking.
   2. As 1, with a longer input pair, or 5 kOhm of terminal degeneration, or a lead capacitor
      from the out node to the amplifier's output: 4.8, 5.2 and 8.2% of gain ratio between
      codes 8 and 63, margins no better.
   3. Folded-cascode amplifiers at 20 uA with a series RC at their outputs: gain ratio 0.79%
      between codes 8 and 63, but unity gain at 4 to 27 MHz, lag 3.6 to 17 ns, and 4 to 19 deg
      in the P loops, whose degenerated mirror put a pole near 55 MHz (about 48 kOhm against
      60 fF).
   4. As 3 with a single-ended fold and no mirror: gain ratio 1.44%, N loops at 2 to 4 MHz,
      P loops at 13 to 27 deg with the P fold source in triode (0.19 V against 0.31 V).

   The ladder's error is the out-to-dump voltage over the ladder's own resistance, so the gain
   ratio needs each terminal under about 2 Ohm at 10 kHz. With degenerated terminals that is a
   loop gain of several thousand. At high frequency the loop gain is proportional to the
   ladder's resistance at the out node, which moves by about eight times from code 8 (about
   three units) to code 63 (under one unit), and to the terminal's transconductance, which
   follows the class-AB current. One compensation could not hold 60 deg at code 8 and keep the
   lag under 0.3 ns at code 63, and no variant met either. The flipped-follower terminals were
   kept, with the changes below.

X error loop margin
   45.1 deg with the X1 load at ff_cold (53.5 at ss_cold, 50.3 at tt) with 0.4 pF and about
   1 kOhm of compensation. 0.6 pF alone gave 57.7 deg at ff_cold, 2 kOhm alone 52.6 deg, and
   0.5 pF with 2 kOhm 58.8 deg. 0.6 pF with 2 kOhm gave 65.8 to 78.1 deg over the four corners
   and was kept. It raises the X1 node delay at tt from 0.51 to 0.69 ns.

Degenerated boost loads and terminal bias sources
   The 20 uA terminal bias sources got 30 kOhm of rppd (0.6 V) from a replica of their own,
   which took their share from 70 to 36 uV at tt. With them, and with the follower and ladder
   changes of the next note, the Z current offset over 8 seeds at tt went from 1.22 to 0.67 uA
   (1 sigma), since each source's current goes into the copies with its own threshold
   mismatch. They were kept.

   The flipped followers' 2 uA boost loads, 0.5 um2 devices, were also replaced by 2 um2
   devices on 150 kOhm of rppd, gated from a degenerated replica. The ladder terminals' share
   fell from 218 to 197 uV at tt, the load resistors included, the Z offset to 0.41 to 0.45 uA
   (1 sigma) over the four corners against 0.50 to 0.88, and the differential VDD-to-Z current
   with mismatch to 0.14 uA/V at worst against 0.19. Their resistors widened the drawn
   core from 634 to 1067 um, and the psrr bench at tt with the extracted core gave 37.0 to
   46.7 dB over 8 seeds (47.0 to 67.9 dB on the schematic), against 40.9 to 50.8 dB without
   them. The loads were reverted. Which extracted path carries the supply was not traced.

Follower headroom with longer N ladder units
   With the N units at 1.8 times today's resistance, the N ladder's input sat 0.63 V over its
   out node at ss_cold (0.35 V with today's units), and the P follower xmp, whose drain is that
   input, was 61 mV under its saturation voltage at rest (dcca bench, ss_cold, code 0). At 1.4
   times it kept 57 mV. With 1.4 times and the followers' idle current cut from 24 to 18 uA it
   keeps 229 mV, and 30 uA of DC current into either X pin at code 63 leaves it over 100 mV.
   The P units stay at 1.8 times, whose drop is under 0.1 V. The shorter N units raise the
   ladder terminals' share by about a fifth, and the lower idle current raises the DCCA's
   delay change from code 8 to 63 (0.99 ns against 0.65 at tt).

Boost loop probes inside the core
   Zero-valued vboost and iboost sources at the four boost amplifiers' outputs of each half
   failed LVS of the drawn core (`signoff run signoff/dcca.toml --only lvs`, 2026-12-21), since
   the schematic then holds ideal elements, which can't be drawn. The committed core holds no
   probes. A scratch copy with them opened the flipped followers' boost loops at codes 8, 32 and
   63: 87.4 to 89.2 deg at tt, with unity gain at 5.6 to 9.1 MHz, and the same within 0.5 deg
   at ss_cold with 30 uA of DC current out of xp and into xn. The dcca bench now writes such a
   copy at run time from the netlist that it simulates, with a probe pair at the gate that each
   loop's reference device drives, and runs the loops on it. Its other figures were the same to
   the last digit as without the copy (tt, schematic, 2026-12-21, against the bench of commit
   01a650b).

Start-up and range hold
-----------------------

These entries follow the sign-off run of 2026-12-21 on commit fc5ef1e. Their runs are of
2026-12-21 on the circuits described, and every whole-filter run simulates the extracted core.

Range hold on steps inside the range
   The hold compared the filtered VCM with 0.45 of the live VDD, so a fast rise of VDD inside the
   operating range asserted it and forced the slow range. The bias bench's in-range events (3.0
   to 3.4 V and 3.0 to 3.6 V in 1 us, then 16 us at 3.0 V from 3.6 V), run on the previous
   circuits/bias.sp, held it for 2.7, 3.1 and 4.1 us at ss_cold, 0.5, 2.8 and 4.0 us at ss_hot,
   and 3.6 and 2.8 us after the dip at tt and ff_cold (schematic).

   The hold is now a latch. It is set while VDD is under the brown-out threshold, where a
   comparator finds VDD/4 under 1 uA in 634 kOhm of rppd, and cleared once VCM reaches 0.49 VDD.
   The threshold follows the rppd sheet resistance and the comparator's offset: 2.12 V at
   ff_cold, 2.40 V at tt, 2.58 V at ss_cold and 2.72 V at ss_hot (bias bench, schematic). At DC
   VCM is VDD/2, so above the threshold the latch has one solution, released. In the bias bench
   the in-range events leave the hold under 20 mV at every corner, and it releases at 0.491 to
   0.492 VDD.

   With the comparator and its mirrors at the sizes of the previous hold, mismatch moved the
   threshold by about 0.1 V (1 sigma), 2.61 to 2.85 V at ss_hot over 8 seeds, too close to 3.0 V.
   The 1 uA sink was given six times its area and the brown-out pair and its mirror four times,
   which left 2.65 to 2.80 V at ss_hot and 2.50 to 2.68 V at ss_cold over the same seeds, with the release at 0.490
   to 0.493 VDD. The pmos mirrors stayed at 2 by 4 um: at 4 by 8 um an operating point of the
   whole filter at tt, with the code lines driven by sources, took 2375 iterations, against 1718
   as drawn and 1830 with the previous hold and buffer.

   The later release costs time after a dip. After the startup bench's 3 us at 0 V the hold
   released 23.1 us after VDD returned at tt and 27.7 us at ss_cold, so the change to slow moved
   from 262 to 328 us, and the in-range events were placed from 245 to 286 us, ahead of the dip.

Oscillation during the second VDD ramp, found
   The loop was each buffer's own. Under about 2.1 V at ss_cold the class-AB stage has no
   headroom for the gate-source voltages of both output devices, its replica drives xab_p's gate
   to about 0 V, and the output devices turn off. The nulling resistor then no longer keeps the
   Miller zero in the left half plane. The buffer's open loop with the output load and 0.9 pF of
   Cf at ss_cold reached unity gain at 17 to 50 MHz with -63 to +13 deg of margin while VDD went
   from 1.75 to 1.95 V, against 66.6 deg at 3.0 V (AC runs of the buffer alone, input common mode
   0.45 VDD). At tt the margin was 19 deg at 1.75 V and negative at 1.6 V, and at ff_cold it
   was negative at 1.6 V.

   The tail reference now passes through an nmos diode (xtail_limit), so the tail current falls
   away below about 2 V. Over 1.6 to 2.4 V the margin is then at least 48.3 deg at ss_cold,
   50.6 at tt, 60.3 at ss_hot and 39.6 at ff_cold, and the unity-gain frequency in range moved
   by 0.5% or less. xtail_source is 1% wider to make up for the drain voltage that the diode
   takes. In the buffer bench at the four corners the delays moved by 0.2% or less, the margins
   by 0.03 deg and the supply gain by 0.02 dB, and the swing at 3.0 V fell by 5 mV at ss_cold and
   ss_hot (schematic). The startup bench at ss_cold then ran in 5.7 minutes against 24.9 in the
   .ci/run of 863b867, and its output file holds 200 time points between 170 and 180 us against
   19272 in the sign-off run of fc5ef1e.

   Two fixes were dropped because the whole filter's operating point at tt failed at every
   stepping method and fell back to a transient that left the hold asserted and VCM at 1.17 V:
   grounding the buffers' sink cascodes from the brown-out comparator while VDD is under its
   threshold, and the tail diode as a pmos in its own well.

First operating point of a mismatch sample
   In `.ci/run` of commit 388a96d, 5 of the 32 psrr samples (tt samples 1 to 3, ff_cold samples
   1 and 3) never converged from ngspice's junction guesses (41799 to 42472 iterations, ending
   in nan), and the noise run at ss_hot failed in gmin and source stepping at fast code 63. The
   walk now solves a mismatch sample's first step without mismatch, with the same corner's model
   sections, and starts the sample from that solution. The refused tt sample 1 then took 2577
   iterations without mismatch and 14 with it, and the psrr bench at tt and ff_cold measured all
   16 samples, 40.7 to 52.5 dB, each seed in 13 to 15 iterations (2026-12-21, commit 01a650b,
   extracted core). The noise bench starts from fast code 32, whose operating point converges,
   and walks to code 63 in 13 iterations. At ss_hot it read 345.8 uV (commit 0e6c8e7).

CMFB fault refused rather than caught
   With the CMFB's inputs swapped, the startup bench of `.ci/run` of commit 388a96d read 882 to
   1187 mV of common-mode error, but 3 of its 4 runs refused their figures, because the
   differential output at rest (-120 to -165 mV) left no room for the signal in the buffers'
   input range. A refused run is no catch, so the fault was missed. The room check now applies
   only while the common-mode error is inside the buffers' input range of 0.3 V. Beyond it the
   buffers are out of range, the differential output says nothing of room, and the common-mode
   error is the figure that fails. With the fault patched into a copy, the startup bench failed
   its row at all four corners with 882 (ss_hot) to 1187 mV (ff_cold), and printed every figure
   (2026-12-21, commit 01a650b, extracted core).

Still open
----------

These rows miss in the sign-off run of `.ci/run` of 2026-12-21 on commit 395c371, whose filter
benches simulate the extracted core, and stand in signoff/pending with their figures. Each lists
the attempts made on it, those on the DCCA's third revision last. The figures of the run of
commit fc5ef1e, before that revision, are given first. Their present figures, from the run of
commit 8d7d5bd on the netlist whose merged devices keep their finger count, are those of
signoff/pending. Each row ends with the analysis that bounds it, where one could be made: a
hand estimate from the figures that it names, not a run.

Ratio
   4.02% at ff_cold sample 6 where measured, and 18 of 32 mismatch runs refused at slow code 8
   for output offsets of 101 to 344 mV. Without mismatch: 0.91% at tt, 0.72% at ss_hot, 2.63%
   at ss_cold and 2.57% at ff_cold. On the schematic: 4.47% where measured, 15 of 32 refused.

   1. First cut, Cf set to null the error at tt: 3.5 to 4.9% at ss_cold, from the loop delay's
      spread over the corners and from 0.4 um2 ladder units.
   2. Redesigned DCCA with 3 um2 ladder units, Cf still 1.3 pF: 5.3% at tt in the fast range,
      fc falling with the code (response bench at tt, schematic, no mismatch).
   3. Cf centred at 0.89 pF on the four corners with the extracted core and the first-cut
      buffers: about +1.5% at ff_cold and -1.5% at ss_cold at code 63 without mismatch
      (centring runs of codes 8, 16, 32 and 63). With the faster buffers Cf was moved to
      0.83 pF by estimate, which gave 0.65 to 3.42% without mismatch in the sign-off run.

   The refused runs come from the DCCA's Z offset, about 0.85 uA (1 sigma) per side against
   0.3 uA. Z1's offset is referred to the output through 1/alpha, and the servo's trim range of
   about 1.2 uA does not cover every Z2 offset.

   On the revised DCCA: 5.33% at ss_cold sample 1 where measured, 0.63 to 3.67% without
   mismatch (ss_cold), and 8 of 32 runs refused for offsets of 103.5 to 160.7 mV.

   4. Cf at a 23.4 um side: 0.68 to 4.23% without mismatch (ff_cold).
   5. Cf at 25.4 um: 0.70 to 3.00% (ss_cold).
   6. Cf at 25.2 um: 0.68 to 2.78% with the Z sources at 3 uA, and 0.63 to 3.67% once they were
      raised to 3.7 uA for the output common mode (Output common mode with degenerated Z sinks).

   Bound. Without mismatch, Cf cancels the loop delay only at the mean tau/(RC), and what is
   left grows as the spread times tau w0: the SPELF architecture (Budgets, Excess phase) prices
   +-6% of spread at about 0.75% at fast code 63, so the -13.1% of ss_cold (delay_spread) is
   worth about 1.6% alone, leaving 0.4% of the 2% for the gain ratio (0.229% at ss_hot), the
   ladder mismatch (0.5% in the same budget) and a delay that changes with the code by 0.50 to
   1.82 ns against 0.1. With mismatch, a run is refused where half its output offset and the
   0.25 V signal peak pass the buffer's 0.3 V input range, that is over 100 mV at slow code 8.
   The same budget puts 0.3 uA of Z1 offset (1 sigma) at about 40 mV at the worst of 32 draws,
   about 133 mV per uA, so the 0.60 to 1.04 uA of make seeds gives 80 to 139 mV, as the 104.2
   to 159.6 mV refusals show. The Z offset is the DC current into Z times the copies' matching:
   0.80 uA over 39.2 uA at tt is 2.0%, near the 1.79% of a degenerated nmos 2/1 mirror (Kit
   noise, matching and mirror delay). Meeting 0.3 uA costs either the DC current into Z under
   about 17 uA, which needs terminals whose bias does not flow through the copies (tried four
   ways, Third revision of the DCCA), or copies matched to about 0.8%, about 6 times their gate
   area by Pelgrom's law, whose gate capacitance would add to the delay that spreads.

PSRR
   36.2 dB at ss_cold sample 1, 10 of 32 runs under 40 dB. On the schematic: 34.7 dB at ff_cold
   sample 8, 7 of 32 under 40. The first cut's sign-off run, read at 1 MHz, gave 44.9 dB. With Magic's extraction of the core, unmerged, it was 36.7 dB at tt over
   7 samples (psrr bench, 2026-12-20).

   Where the ripple goes: an AC run of the whole filter at ff_cold without mismatch, with 1 V of
   vdd ripple at 1 MHz and zero-valued sources in series with the devices of the first DCCA
   (on a copy of the circuits, 2026-12-20), gave these ripple currents per volt: error
   amplifier tail 10.6 uA, followers 3.9 uA (xmn) and 4.6 uA (xmp), since the followers' drain
   node pin follows vdd, n terminal source 1.9 uA, copies 1.5 to 2.2 uA and Z sources 0.9 uA.
   They cancel between the halves to 1.0 mV/V of differential output without mismatch, and the
   output common mode moves by 13 mV/V. A few percent of mismatch between halves leaves 18 mV/V
   (35 dB). The baseline for the attempts below, the psrr bench at ff_cold with 8 seeds on the
   signed-off circuits, gave 34.7 to 56.8 dB, mean 44.4 dB, 2 of 8 under 40.

   1. The n terminal's 20 uA sources cascoded from vbpc: 35.5 to 48.1 dB, mean 40.8 dB, 3 of 8
      under 40 (psrr bench, ff_cold, 8 seeds).
   2. As 1, with the n follower at 1 um instead of 0.5 um, halving its drain conductance: 35.4
      to 51.2 dB, mean 41.2 dB, 3 of 8 under 40 (same bench).
   3. The Z sources' gate and replica node bypassed to vdd with 0.34 pF each, since their gate
      lagged vdd by 2.4% at 1 MHz: 33.0 to 53.4 dB, mean 43.0 dB, 3 of 8 under 40 (same bench).

   None moved the spread, and none was kept. Each path above cancels only as well as the
   halves match, so the row needs the DCCA's currents to stop depending on vdd as a whole, a
   quiet local supply or references taken from one, rather than one more cascode. New devices
   also change every later mismatch draw, so eight seeds compare spreads, not samples.

   On the revised DCCA: 38.66 dB at ss_cold sample 5, 2 of 32 runs under 40 dB. In the run of
   commit 388a96d, 5 runs were refused for an operating point that did not converge; they now
   start from the nominal solution (First operating point of a mismatch sample).

   4. Cascoded error-amplifier tail, Z sources at 3 uA over 100 kOhm and degenerated CMFB
      sinks: 40.9 to 50.8 dB at tt over 8 seeds (design runs of the core).
   5. As 4 with degenerated boost loads: 47.0 to 67.9 dB on the schematic but 37.0 to 46.7 dB
      with the extracted core at tt, whose coupling path was not traced; not kept.
   6. As 4 with degenerated terminal bias sources and the Z sources at 3.7 uA: 38.66 to 52.49
      dB over the four corners.

   Bound. At fast code 32 and 1 MHz, 1 uA/V of differential VDD-to-Z current gives about -37 dB
   at Z1 and -33 dB at Z2 against the signal gain (SPELF architecture, Budgets, Supply
   rejection), 0.0141 and 0.0224 in ratio. With both DCCAs at the same current I and in phase,
   40 dB needs I (0.0141 + 0.0224) under 0.01, so I under 0.27 uA/V at the worst seed, where
   make seeds gives 0.25 to 0.48 uA/V; at 0.48 the sum is -35.1 dB, a worst case that the
   38.45 dB of the filter's worst run stays inside. The currents that carry the ripple match
   by their thresholds: an nmos 2/1 mirror is 4.24% (1 sigma) and 1.79% behind 20 kOhm of rppd
   (Kit noise, matching and mirror delay), so degenerating the error amplifier's tail and the
   followers' bias sources as the terminal bias sources are would cut the differential current
   by about 2.4 times, to about 0.20 uA/V. It costs about 0.2 V of headroom in each of those
   stacks at 3.0 V and ss_cold, and the follower's headroom also bounds the ladder units, whose
   size divides the terminals' noise (SPELF architecture, Blocks); that headroom was not
   checked.

Noise
   407.7 to 471.2 uV against 200 (on the schematic 402.7 to 467.7 uV).

   1. First cut: 259 to 325 uV, from flicker noise of the copy and mirror devices and of the X
      error amplifier.
   2. Redesigned DCCA with short terminals, copies and mirrors: 22 to 24 pA/sqrt(Hz) at Z in the
      dcca bench at tt.
   3. Terminal bias cut to 8 uA: 14.8 pA/sqrt(Hz), but 1.5 to 2.6 ns of delay and 3.6 dB of
      peaking, so it was reverted.
   4. Boost references of 8 and 24 um2 and longer follower bias sources: 17.3 pA/sqrt(Hz) at Z.
      A larger error-amplifier mirror load gave 11.5 nV/sqrt(Hz) at X against 14.4, but cut the
      X loop margin to 43 to 46 deg and was reverted.

   Flicker current goes as I/L^2 at a fixed overdrive while the delay goes as L^2, so at these
   currents the DCCA's noise and speed budgets pull against each other.

   On the revised DCCA: 329.8 (ss_cold) to 356.3 uV (ff_cold), the band integrated to exactly
   4 MHz. In the run of commit 388a96d the ss_hot run was refused for its operating point.

   5. Boosted terminals without bias, four ways (Third revision of the DCCA): none kept the gain
      ratio and the boost loops' margin together.
   6. Degenerated boost loads: the terminals' share fell from 183 to 152 uV at tt but their
      replica lines added 62 uV; not kept.
   7. Ladder units at 1.4 and 1.8 times their resistance, degenerated terminal bias sources,
      degenerated error-amplifier load: 348.6 uV at tt in the filter, 306 to 388 uV for the two
      DCCAs in the block bench. The copies (231 to 244 uV) and ladder terminals (164 to 287 uV)
      still carry the flipped followers' bias.

   Bound. The output noise is the root sum of squares of the groups of the DCCA block figures.
   At tt the groups other than copies and ladder terminals (terminal bias 36, ladders 67, error
   amplifiers 72, followers 15, Z sources 23) with the resistors (72) and buffers (about 26,
   SPELF architecture, Budgets) come to about 133 uV, so the copies and terminals together
   may take sqrt(200^2 - 133^2), about 150 uV, against 326 now. The copies' white floor alone
   is near that share: about twelve devices load each Z (SPELF architecture, The DCCA,
   Copies), and a degenerated nmos 2/1 at 25 uA has 0.75 pA/sqrt(Hz) white (Kit noise,
   matching and mirror delay), so sqrt(12) x 0.75 = 2.6 pA/sqrt(Hz) at each Z, about 100 uV at
   38.7 uV per pA/sqrt(Hz), before flicker. At a fixed degeneration voltage a device's noise
   power goes with its current, so the copies' share falls only as the DC current into Z
   (37.2 to 39.8 uA) falls, which needs terminals whose bias does not flow through the copies.
   The terminals' share, about v_n R / (three units) for each out terminal, needs out
   references of about three times today's gm (about 25 um2 of gate at 4 to 5 uA) on a load
   under 5 nV/sqrt(Hz) (SPELF architecture, The DCCA, The out reference). Both are a new
   revision of the DCCA's terminals.

DCCA transfer peaking
   4.27 to 6.04 dB against the loads' Norton current, with the X error loop's margin at 38.3 to
   55.2 deg (on the schematic 3.87 to 4.63 dB and 42.6 to 46.3 deg). The extracted core raised it
   most at ff_cold; which of its parasitics does so was not traced.

   1. First cut: 1.54 to 3.09 dB against the loads' current (3.0 to 6.1 dB against the pin).
   2. First cut with a larger error-amplifier compensation capacitor: lower peaking but more
      delay (dcca bench at tt); an RC snubber at X raised it.
   3. Redesign with 0.4 pF and about 1 kOhm of rppd in the compensation: 1.43 to 1.97 dB at tt
      in the block bench, 3.9 dB in the whole filter.
   On the revised DCCA: 2.02 to 3.81 dB (ff_cold), with the X loop at 49.2 to 56.1 deg in the
   filter.

   4. 0.6 pF alone: 57.7 deg at ff_cold in the block bench; 2 kOhm alone: 52.6 deg; 0.5 pF with
      2 kOhm: 58.8 deg.
   5. 0.6 pF with 2 kOhm: 65.6 to 78.1 deg in the block bench with Cf at 23.4 um, 2.1 to 3.9 dB
      in the filter.
   6. Cf raised to 25.2 um for the ratio: 52.2 to 62.6 deg with the X1 load in the block bench,
      2.02 to 3.81 dB in the filter.

   Bound. A loop of two poles with phase margin PM peaks by 1 / (2 zeta sqrt(1 - zeta^2)),
   zeta about PM/100, which is 1 dB near 52 deg and 0.9 dB at the 53.6 deg of the filter's X
   loop at its worst. The filter's 1.91 to 3.05 dB is more than the X loop's margin explains,
   and attempt 5 gave 65.6 to 78.1 deg in the block bench with 2.1 to 3.9 dB in the filter, so
   the rest of the peaking comes from a path that the block bench's X loop does not hold. That
   path was not traced, so no bound is set for this row; more compensation at X costs X-node
   delay (0.61 to 1.30 ns at code 63 now), which adds to the loop delay that the ratio row
   spends.
