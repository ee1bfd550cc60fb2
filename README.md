# SPELF

SPELF is a fully differential, digitally tuned second-order Butterworth lowpass on IHP SG13G2.
It is the anti-alias filter between a current-sense amplifier and a telemetry ADC. A 6-bit code
sets the corner frequency in two ranges, the slow range for energy accounting and the fast range
for droop capture, which together span 100 kHz to 3 MHz untrimmed. The filter runs on sg13_hv
devices from 3.0 to 3.6 V and from -20 to 110 C, with a 10 uA bias current from outside.

Tuning uses digitally controlled current amplifiers (DCCAs). Each DCCA is a class-AB current
follower whose gain, code/64, is set by MOS R-2R current dividers, so the rppd resistors and
cap_cmim capacitors stay fixed while the pole moves. Two DCCA integrators form a state-variable
loop whose damping also passes through a DCCA, so Q holds while the corner frequency moves.

## Block diagram

One side is drawn. The other side is its mirror, and the loop signs are made by crossing sides.

```
 inp --Rin--+-- X1 [DCCA 1] Z1 --+-- buffer --+-- bp --R2-- X2 [DCCA 2] Z2 --+-- buffer --+-- outp
            |                  capbank        |                           capbank         |
            +--------Rq-----------------------+                                           |
            +--------R, Cf across it-------------------------------------------------------+

 code_in, slow, load, clk, rst_n --> spelf_ctrl --> 7 level shifters --> ladder switches, bank
 ibias --> bias (mirrors, VCM divider, VG filter, range hold) --> every block
 bp --> servo --> trim current into Z2
```

With R2 = R, both capbanks at C and alpha = code/64, the response from an ideal source is

    Vout/Vin = -(R/Rin) w0^2 / (s^2 + s w0/Q + w0^2),   w0 = alpha/(R C),   Q = Rq/R

| block | file | function |
|---|---|---|
| dcca | circuits/dcca.sp | class-AB current follower per half, N and P ladders, cross-coupled outputs; the drawn core |
| buffer | circuits/buffer.sp | folded-cascode op-amp with class-AB output, unity gain, its tail cut below about 2 V of VDD |
| cmfb | circuits/cmfb.sp | common-mode feedback of one integrator, drives the DCCA's Z sinks |
| capbank | circuits/capbank.sp | fixed cap_cmim with a trim unit, four 7.2 pF slow-range units switched at their ground ends |
| bias | circuits/bias.sp | mirrors from ibias, VCM divider, VG filter, range hold latched by power-up and brown-out and released once VCM reaches 0.49 VDD |
| lvlshift | circuits/lvlshift.sp | 1.2 V to VG level shifter, rests in the slow state while both inputs are low, held there by the range hold |
| servo | circuits/servo.sp | slow differential integrator that holds the band-pass node's DC at zero by a trim current into Z2 |
| integrator | circuits/integrator.sp | one DCCA, two capbanks, two buffers, one CMFB |
| spelf | circuits/spelf.sp | the filter: resistors, Cf, two integrators, servo, bias, level shifters |
| spelf_ctrl | rtl/spelf_ctrl.sv | code register: load, clamp to 8, reset to code 8 of the slow range |

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input, common mode VCM +-0.1 V |
| outp, outn | out | differential output, 1 Vppd, common mode VDD/2, 2 pF per side |
| code_in[5:0], slow, load | in | 1.2 V logic, loaded on a clock edge while load is high |
| clk, rst_n | in | 50 MHz reference clock, active-low reset |
| ibias | in | 10 uA bias current into the pin |
| vdd, vdd_core, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Results

Every figure below was made by the sign-off run inside `.ci/run` of 2026-12-22 on a fresh clone
of commit 8d7d5bd, unless a row names another run. Every filter bench simulates the drawn DCCA
core, extracted: Magic's extraction with its capacitance, the fingers of each transistor merged
into one device by layout/merge_fingers.py, each merged device keeping its finger count (ng). The other blocks are schematics. Rows with mismatch
take 8 fixed seeds at each corner, and the figure is the worst over corners and samples.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| ratio | 2% | 3.91% where measured | ss_cold, sample 1 | missed; 8 of 32 mismatch runs refused for an output offset of 104.2 to 159.6 mV at slow code 8, and ff_cold sample 2 stopped at slow code 9 when its operating point did not converge; 0.65 to 2.71% without mismatch |
| span_low | 100 kHz | 92.4 kHz | ff_cold | met |
| span_high | 3 MHz | 3.25 MHz | ss_cold | met |
| overlap | 10% | 15.8% | ss_cold | met |
| peaking | 0.5 dB | 0.008 dB | ss_cold | met |
| function_typical | 5% | 1.13% | tt | met |
| function | -1 to 0 dB | -0.60 dB | ff_cold | met |
| startup | 50 mV | 27.8 mV | ss_cold | met |
| supply | 5 mA | 4.39 mA | tt | met |
| psrr | 40 dB | 38.4 dB | ss_cold, sample 5 | missed in 2 of 32 runs |
| psrr_stretch | 50 dB | 38.4 dB | ss_cold, sample 5 | stretch, missed |
| thd | -50 dBc | -55.8 dBc | ss_hot | met |
| thd_stretch | -60 dBc | -55.8 dBc | ss_hot | stretch, missed at ss_hot |
| noise | 200 uV | 374.0 uV | ff_cold | missed at every corner, 351.1 uV at best (ss_cold) |
| buffer_stability | 60 deg | 69.9 deg | ff_cold | met |
| cmfb_stability | 45 deg | 87.8 deg | ff_cold | met |
| dcca_stability | 1 dB | 3.05 dB | ff_cold | missed, 1.91 dB at best (ss_hot) |
| model_agreement | 3% | 1.06% | ff_cold | met, model against the extracted view |
| model_peaking | 0.5 dB | 0.0013 dB | ss_cold | met, model view |
| logic, logic_reset | 0, 0 | 0, 0 | | met, Icarus |
| merged_view | 0.3% | 6.2e-6% | ff_cold | met, merged netlist against Magic's extraction with its fingers apart |
| setup_slack, hold_slack, route | 0 ns, 0 ns, 0 | 13.36 ns, 0.148 ns, 0 | slow, fast | met, routed spelf_ctrl |

The same run printed the X error loop's margin in the filter (53.6 to 58.2 deg) and the servo
loop's margin (88.8 to 89.0 deg). The start-up bench's second run recovered from the change to
slow in 0.55 to 1.37 us, and the hold released at 0.491 to 0.492 VDD. In the fast range, the
VDD steps from 3.0 to 3.4 V and to 3.6 V in 1 us and the 16 us dip from 3.6 to 3.0 V raised the
hold to at most 18 mV and left the range as it was. The model takes its parameters from block
runs at each corner and was compared with the transistor filter at the 16 codes of the response
bench in the same runs (0.43 to 1.06% of fc). The flow routes spelf_ctrl in
OpenROAD-flow-scripts at 50 MHz and times it with its own script at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) libraries with a 5% derate. The datasheet is doc/datasheet.rst. Every open
item, with its best figure and reason, stands in signoff/pending.

The same run caught the four planted faults. With the CMFB's inputs swapped, the startup bench
read 881 to 1180 mV of common-mode error against 50 at every corner. Rq drawn at R gave 1.094 to
1.107 dB of model peaking against 0.5, and code 7 let through the clamp failed the logic bench
in 9 checks. One ladder gate drawn on its complement code line failed LVS of
signoff/dcca.toml. The fault stage of signoff/spelf.toml took 6.9 minutes (415 s).

![Response at tt](doc/response_tt.png)

The plot is drawn by doc/plot_response.py from the tt run of the response bench in the same
run, with the extracted core.

The drawn core is judged in its own configuration, signoff/dcca.toml, whose one row is the
extracted DCCA's gain ratio with its filter loads. In the same run it ended in SIGNOFF PASS: the
layout was clean in the kit's KLayout DRC, its 279 devices matched by LVS, and the gain ratio
error was at most 0.75% over 32 mismatch runs against 2% (ss_hot, sample 6).

![Drawn DCCA core](doc/dcca_layout.png)

The view is drawn by doc/plot_layout.py from build/gds/dcca.gds. The core is 633.8 by 305.0 um,
279 devices in 10 rows, with the shared common-centroid ladder array on the centre line and the
two halves mirrored about it. It is about twice the area of the core before the DCCA's third
revision (284.6 by 308.3 um), because of the long degeneration resistors. Its extraction holds
2.96 pF of wiring, 1.95 pF of it to vdd and vss (`python3 layout/wiring.py
build/extracted/dcca.spice`). `make extracted` merges the 480 transistor fingers, and the twins
that the schematic draws side by side, into 231 devices, each with its finger count, and signoff
matches that netlist against the schematic by netgen in each sign-off run. The row merged_view
of signoff/spelf.toml runs the DCCA alone at codes 8 and 63 on that netlist and on Magic's
extraction with its fingers apart, and holds their current gains within 0.3% of each other.

CPU time of each bench in the same run of 8d7d5bd, from `python3 doc/bench_time.py
build/signoff/spelf/spec`. Each run is one single-threaded process, and the runs shared 8
cores, so each figure is the run's wall time under that load.

| bench | runs | CPU minutes | longest run, minutes |
|---|---|---|---|
| flow | 1 | 0.8 | 0.8 |
| logic | 1 | 0.0 | 0.0 |
| main | 4 | 7.4 | 1.9 |
| merged | 4 | 0.7 | 0.2 |
| model | 4 | 7.5 | 1.9 |
| noise | 4 | 1.5 | 0.4 |
| psrr | 32 | 12.3 | 0.4 |
| response | 36 | 63.6 | 7.4 |
| stability | 4 | 6.1 | 1.6 |
| startup | 4 | 12.8 | 3.4 |
| thd | 4 | 9.6 | 2.5 |
| all | 98 | 122.3 | |

The whole `.ci/run` took 25.2 minutes (1513 s) on 8 cores and ended with exit 0. Its spec stage
of signoff/spelf.toml took 16.1 minutes (966 s, 122.3 CPU minutes) and its fault stage 6.9
minutes. The run of 395c371 took 44.5 minutes with 205.5 CPU minutes in its spec stage; what
part of the difference comes from the corrected netlist and what from the machine was not
measured. A mismatch sample's first operating point
starts from the same corner's solution without mismatch. One response sample, ff_cold sample 2,
stopped at slow code 9 when its operating point did not converge, and the ratio row reads it as a
run without a value.

## DCCA block figures

The dcca block bench loads the DCCA as the filter does (Rin, R and Rq at X1, R2 at X2, the drawn
Cf, wiring estimates) and prints the figures below. They come from `signoff sim
signoff/spelf.toml dcca --corner tt,ss_hot,ss_cold,ff_cold --schematic` on commit 0e22d17
(2026-12-21), on the schematic, since the noise groups read the schematic's device names. The Z
offset and the VDD-to-Z currents need mismatch. They come from `make seeds`, the same bench over
8 fixed seeds at each corner (seeds/seeds.toml, commit 5054381), where the offset is 1 sigma over
the seeds and the VDD-to-Z currents are the worst seed. The schematic gives each device its finger count, as
the merged extraction now does, so the change to layout/merge_fingers.py moves none of these
figures, and they were not rerun for it.

| figure | budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DC current into each Z at code 63, uA | 25 | 39.2 | 39.2 | 37.2 | 39.8 |
| Z offset at code 63, 1 sigma, uA | 0.3 | 0.80 | 0.60 | 0.84 | 1.04 |
| VDD to Z at 1 MHz, common mode, uA/V | 4 | 0.31 | 0.30 | 0.34 | 0.33 |
| VDD to Z at 1 MHz, differential, uA/V | 0.12 | 0.354 | 0.254 | 0.333 | 0.477 |
| pin-to-Z delay at code 63, ns | 1.0 at tt | 1.64 | 2.02 | 1.65 | 1.46 |
| change of that delay from code 8 to 63, ns | 0.1 | 0.97 | 0.50 | 0.82 | 1.82 |
| X1 node delay at code 63, ns | | 0.83 | 1.30 | 0.85 | 0.61 |
| X error loop margin with the X1 / X2 load, deg | 60 | 56.7 / 71.6 | 62.6 / 77.9 | 58.9 / 73.5 | 52.2 / 66.7 |
| boost loop margin, least, deg | 60 | 87.3 | 87.8 | 87.7 | 86.7 |
| boost loop lag at 10 MHz, most, ns | 0.3 | 17.8 | 19.2 | 17.9 | 16.8 |
| gain ratio error without mismatch, % | 0.15 | 0.047 | 0.229 | 0.095 | 0.134 |
| supply current at code 63, mA | 0.8 | 0.751 | 0.751 | 0.736 | 0.756 |

In 14 of the 32 seeds the differential VDD-to-Z current is over its budget. The boost loops are
the flipped followers' loops, eight in each DCCA (the out and dump terminals of both ladders in
both halves), at codes 8, 32 and 63, and at codes 8 and 63 with 31 uA of X current either way. The drawn core cannot
hold probes, since signoff's LVS refuses ideal sources inside it, so measure.block writes a copy
of the DCCA with a probe pair at the gate that each loop's reference drives, and the bench runs
the loops on that copy. They cross unity at about 6 to 9 MHz, so at 10 MHz their closed loops
lag by 45 to 65 deg.

Noise of both DCCAs at fast code 63, by device group, integrated from 10 kHz to 4 MHz and
referred to the filter's differential output (a Z1 current times R, Z2 times R sqrt 2, the X1
voltage times 3.36 and X2 times 1.41). The rppd devices print no noise sources of their own
and their printed totals run high, so they share what the other devices leave of the total.

| group, uV | budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ladder terminals (boost references and loads) | 60 | 220 | 164 | 176 | 287 |
| copies, mirrors, terminal devices | 65 | 241 | 244 | 231 | 238 |
| terminal bias sources | 0 | 36 | 39 | 32 | 35 |
| ladders | 70 | 67 | 59 | 57 | 75 |
| error amplifiers | 50 | 72 | 89 | 65 | 63 |
| followers | 25 | 15 | 19 | 13 | 13 |
| Z sources and CMFB sinks | 25 | 23 | 24 | 21 | 22 |
| DCCAs together | | 344 | 316 | 306 | 388 |

The budgets are those of the boosted terminals without bias, which were tried four ways and not
built (doc/failures.rst). The copies still carry the flipped followers' bias and idle current,
so the current into Z, the Z offset and the noise of the copies and terminals stay over their
budgets.

Loop delay against RC, by part and corner, is in doc/delay_spread.rst, which
doc/delay_spread.py generates from the dcca, buffer and capbank block runs. The loop spreads
from -13.1% (ss_cold) to +9.2% (ss_hot) of its mean tau/(RC) against +-6%. Cf was set from the
response bench at the four corners without mismatch, since the sum of block delays leaves out
the extracted wiring: a 25.2 um square (0.957 pF at tt) against 23.4 um before.

## Building and testing

The project needs these tools on the path: ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, Icarus Verilog 13, KLayout, Magic and Netgen, Yosys and OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with numpy, scipy, pytest,
matplotlib and the klayout module, and `signoff`, the sign-off command that judges every figure
against the specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the logic for co-simulation, draws and extracts the DCCA core, and runs the main bench at typical |
| `make layout` | draws the DCCA core into build/gds/dcca.gds |
| `make extracted` | draws the core, extracts it with `signoff extract` and merges its fingers into build/extracted/dcca_merged.spice |
| `make sim-BENCH CORNER=ss_hot` | runs one bench at one corner, with the extracted core |
| `make block-BENCH CORNER=ss_hot` | runs one block bench at one corner on the schematic, whose device names the dcca bench's noise groups read |
| `make test` | the test command of CI: pytest, then `signoff run` of signoff/spelf.toml and signoff/dcca.toml, each of which must end in SIGNOFF PASS or SIGNOFF OPEN |
| `make logic` | the control logic's self-checking bench and reset test in Icarus |
| `make flow` | spelf_ctrl through the stock OpenROAD flow, timed at the slow and fast corners |
| `make records` | the model at every code of both ranges, its noise and its THD from block curves at the four corners, outside CI, written to doc/model_records.rst |
| `make crossed` | the block benches at the crossed corners, outside CI, written to doc/crossed.rst |
| `make seeds` | the dcca block bench over 8 mismatch seeds at the four corners, outside CI, with stretch rows for the Z offset and the VDD-to-Z current (seeds/seeds.toml) |

`.ci/run` installs the Python packages and runs `make test`.

Benches are plain ngspice decks in benches/. The AC benches share benches/fixture.inc, which
drives the code from sources, and the transient benches share benches/logic.inc, where the
control logic runs in Icarus through ngspice's d_cosim. Their figures come from the measurement
code in measure/, which is tested by pytest on synthetic responses and sines. A run whose
operating point fell back to ngspice's transient start is refused by the measurement code.

The whole filter's operating point takes about 2000 gmin-stepping iterations from ngspice's
junction guesses. The response, stability, psrr, thd and noise benches, and the model's
comparison with the transistors, are therefore command benches (model/walk.py) that run a deck's
control section once for each code and range in turn. The first code is solved from the junction
guesses, and every later one starts by nodesets on every node from the solution of the code before
it, with the code lines and the level shifters' nodes moved to the new code's state (taken from a
shifter already in that state), and the fast range started from slow code 8. Direct Newton then
converges in 12 to 14 iterations. In a mismatch sample the first code is solved without mismatch
first, from the same corner's model sections, and the sample's own operating point starts from
that solution, since mismatch moves it by millivolts. The noise bench solves fast code 32 before
its code 63, whose operating point from the junction guesses failed at ss_hot. Each code's
iterations and any fallback to gmin stepping are printed, and a fallback costs time and never
changes the answer.

The model in model/ is Python with numpy. Its command bench, model, runs the blocks at one corner
through the netlists that signoff supplies (the extracted core among them), reads the resistor
and capacitor sizes from circuits/spelf.sp, predicts fc and peaking at every code of both
ranges, and simulates the transistor filter at the response bench's 16 codes to compare. The
logic bench, tb/logic.py, compiles tb/spelf_ctrl_tb.sv with rtl/spelf_ctrl.sv in Icarus, and
flow/run.sh takes spelf_ctrl through OpenROAD-flow-scripts and times the routed block with
flow/sta.tcl, one library corner at a time.

Each integrator holds zero-valued probe sources at its buffer and common-mode loop closures, at
the DCCA's terminals and between each error amplifier and the follower it drives, and the filter
holds them in series with each load of X and at the servo's output. They carry no signal in
operation. The stability bench uses them to open each loop by Middlebrook's double injection and
to form the Norton current that the loads deliver into each X node.
