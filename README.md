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

Every figure below was made by the sign-off run of 2026-12-21 on commit fc5ef1e (`.ci/run` on a
fresh clone, `signoff run signoff/spelf.toml`), unless a row names another run. `.ci/run` on a
fresh clone of commit 863b867 (2026-12-21), whose circuits are the same, gave every figure of
this table again to the last printed digit, the model, logic and flow rows included. Every filter bench
simulates the drawn DCCA core, extracted: Magic's extraction with its capacitance, the fingers of
each transistor merged into one device by layout/merge_fingers.py. The other blocks are
schematics. Rows with mismatch take 8 fixed seeds at each corner, and the figure is the worst over
corners and samples. The schematic column is the sign-off run of 2026-12-20 on commit 4b81bd4.

| row | limit | extracted core | worst at | schematic | status |
|---|---|---|---|---|---|
| ratio | 2% | 4.02% where measured | ff_cold, sample 6 | 4.47% where measured | missed; 18 of 32 mismatch runs refused for an output offset of 101 to 344 mV at slow code 8 |
| span_low | 100 kHz | 97.6 kHz | ff_cold | 92.4 kHz | met |
| span_high | 3 MHz | 3.30 MHz | ss_hot | 3.30 MHz | met |
| overlap | 10% | 15.3% | ss_cold | 15.1% | met |
| peaking | 0.5 dB | 0.006 dB | ss_hot | 0.007 dB | met |
| function_typical | 5% | 4.26% | tt | 1.32% | met |
| function | -1 to 0 dB | -0.60 dB | ff_cold | -0.60 dB | met |
| startup | 50 mV | 19.0 mV | ff_cold | 18.9 mV | met |
| supply | 5 mA | 4.46 mA | tt | 4.44 mA | met |
| psrr | 40 dB | 36.2 dB | ss_cold, sample 1 | 34.7 dB | missed in 10 of 32 runs |
| psrr_stretch | 50 dB | 36.2 dB | ss_cold, sample 1 | 34.7 dB | stretch, missed in 29 of 32 runs |
| thd | -50 dBc | -56.5 dBc | ss_hot | -56.4 dBc | met |
| thd_stretch | -60 dBc | -56.5 dBc | ss_hot | -56.4 dBc | stretch, missed at ss_hot |
| noise | 200 uV | 471 uV | ff_cold | 468 uV | missed |
| buffer_stability | 60 deg | 70.7 deg | ff_cold | 70.2 deg | met |
| cmfb_stability | 45 deg | 85.2 deg | ff_cold | 85.3 deg | met |
| dcca_stability | 1 dB | 6.04 dB | ff_cold | 4.63 dB | missed |
| model_agreement | 3% | 0.88% | ff_cold | | met, model against the extracted view (model runs below) |
| model_peaking | 0.5 dB | 0.0011 dB | ss_cold | | met, model view (model runs below) |
| logic, logic_reset | 0, 0 | 0, 0 | | | met, Icarus (logic run below) |
| setup_slack, hold_slack, route | 0 ns, 0 ns, 0 | 13.36 ns, 0.148 ns, 0 | slow, fast | | met, routed spelf_ctrl (flow run below) |

The model rows come from `signoff sim signoff/spelf.toml model --corner tt` and `--corner
ss_hot,ss_cold,ff_cold` on commit c1a832c (2026-12-21), which simulate the extracted core. The
model takes its parameters from block runs at each corner and was compared with the transistor
filter at the 16 codes of the response bench in the same runs (0.56 to 0.88% of fc, worst at slow
code 8). The logic rows come from `signoff sim signoff/spelf.toml logic` and the flow rows from
`signoff sim signoff/spelf.toml flow` on commit c1a832c (2026-12-21). The flow routes spelf_ctrl
in OpenROAD-flow-scripts at 50 MHz and times it with its own script at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) libraries with a 5% derate. The datasheet is doc/datasheet.rst.

The extracted core moves the corner frequency at tt up by 4.3% against 1.3% on the schematic, and
function_typical is still met; Cf was last set by estimate on the schematic (doc/failures.rst,
Ratio). The same run printed, over its
stability settings, the X error loop's margin (38.3 to 55.2 deg) and the servo loop's margin (88.9
to 89.1 deg). The start-up bench's second run, with vdd_core first, the fast range held, a VDD
ramp, a dip and a change to slow, recovered in 1.3 to 2.9 us, and the hold released at 0.453 to
0.455 VDD at every corner. Every open item, with its best figure and reason, stands in
signoff/pending.

All four planted faults were caught in the run of 863b867. With the CMFB's inputs swapped, the
startup row gave 1025 to 1380 mV against 50. With Rq drawn at R, the model's peaking row gave
1.109 to 1.125 dB against 0.5. With code 7 let through the clamp, the logic bench gave 9
failures. In signoff/dcca.toml, one ladder gate drawn on its complement code line failed LVS.

![Response at tt](doc/response_tt.png)

The plot is drawn by doc/plot_response.py from the tt run of the response bench in the sign-off
run of 2026-12-21 on commit fc5ef1e, with the extracted core.

The drawn core is judged in its own configuration, signoff/dcca.toml, whose one row is the
extracted DCCA's gain ratio with its filter loads. Its run of 2026-12-21 on a fresh clone of commit
15ea092 (`signoff run signoff/dcca.toml`, 3.3 minutes on 8 cores, SIGNOFF PASS) found the layout
clean in the kit's KLayout DRC, matched it by LVS, and gave a gain ratio error of 0.11 to 1.07%
over 32 mismatch runs (worst at ss_cold sample 8) against 2%. Its planted fault, one ladder gate
drawn on its complement code line, was caught by LVS. The same configuration in `.ci/run` of
863b867 ended in SIGNOFF PASS with the same figures.

![Drawn DCCA core](doc/dcca_layout.png)

The view is drawn by doc/plot_layout.py from build/gds/dcca.gds. The core is 284.6 by 308.3 um,
with the shared common-centroid ladder array on the centre line and the two halves mirrored
about it. Its extraction holds 494 transistors against 252 in the schematic, since wide devices
are drawn as fingers of up to 10 um, and 2.17 pF of wiring, 1.29 pF of it to vdd and vss
(`python3 layout/wiring.py build/extracted/dcca.spice`, on the extraction of the run of
2026-12-21). With each finger a device, one operating point of the whole filter took 40.8 s at tt
against about 21 s on the schematic. `make extracted` merges the parallel fingers of each
transistor, and the twins that the schematic draws side by side, into 223 devices with all 1679
extracted capacitors; the same operating point then took 21.1 s. In each sign-off run signoff
matches that netlist against the schematic by netgen (a unique match on 2026-12-21).

CPU time of each bench in `.ci/run` on a fresh clone of commit 863b867 (2026-12-21), with the
extracted core, from `python3 doc/bench_time.py build/signoff/spelf/spec`. Each run is one
single-threaded process, and the runs shared 8 cores, so each figure is the run's wall time under
that load.

| bench | runs | CPU minutes | longest run, minutes |
|---|---|---|---|
| flow | 1 | 1.3 | 1.3 |
| logic | 1 | 0.0 | 0.0 |
| main | 4 | 13.0 | 3.3 |
| model | 4 | 23.1 | 6.3 |
| noise | 4 | 2.1 | 0.6 |
| psrr | 32 | 38.5 | 1.7 |
| response | 36 | 323.8 | 14.8 |
| stability | 4 | 48.1 | 13.4 |
| startup | 4 | 48.5 | 24.9 |
| thd | 4 | 19.7 | 5.0 |
| all | 94 | 518.2 | |

signoff starts the runs in the order of the specification's rows, so the stability and model
runs start last. The whole `.ci/run` took 93.8 minutes on 8 cores: 69.1 minutes for the spec
stage of signoff/spelf.toml, 20.8 minutes for its three planted faults, which ran side by side
(the faulted startup run at ss_cold set it), and about 3 minutes for signoff/dcca.toml. That is
over the 60 minutes asked for. Each whole-filter operating point needs about 2000 gmin-stepping
iterations and no code can start from the one before it (doc/failures.rst), and the ratio row
asks for 32 mismatch runs of 16 codes each. The startup run at ss_cold is long because the
filter oscillates during its second VDD ramp, which is open in signoff/pending. The run of
fc5ef1e took 650.6 CPU minutes, with 18 operating points in each response run.

## DCCA block figures

The dcca block bench loads the DCCA as the filter does (Rin, R and Rq at X1, R2 at X2, the drawn
Cf, wiring estimates) and prints the figures below. They come from `signoff sim
signoff/spelf.toml dcca --corner tt,ss_hot,ss_cold,ff_cold --schematic` on commit 268efd0
(2026-12-21), on the schematic, since the noise groups read the schematic's device names. The Z
offset and the differential VDD-to-Z current need mismatch. They come from the design runs of
the same core over 8 fixed seeds at each corner (scratch copies of the dcca bench with Cf at
23.4 um, 2026-12-21), and were not rerun in the project's bench.

| figure | budget | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| DC current into each Z at code 63, uA | 25 | 38.5 | 38.5 | 36.5 | 39.1 |
| Z offset at code 63, 1 sigma, uA | 0.3 | 0.67 | 0.50 | 0.67 | 0.88 |
| VDD to Z at 1 MHz, common mode, uA/V | 4 | 0.21 | 0.21 | 0.23 | 0.22 |
| VDD to Z at 1 MHz, differential, worst seed, uA/V | 0.12 | 0.148 | 0.120 | 0.149 | 0.185 |
| pin-to-Z delay at code 63, ns | 1.0 at tt | 1.64 | 2.02 | 1.65 | 1.46 |
| change of that delay from code 8 to 63, ns | 0.1 | 0.97 | 0.50 | 0.82 | 1.82 |
| X1 node delay at code 63, ns | | 0.83 | 1.30 | 0.85 | 0.61 |
| X error loop margin with the X1 / X2 load, deg | 60 | 56.7 / 71.6 | 62.6 / 77.9 | 58.9 / 73.5 | 52.2 / 66.7 |
| gain ratio error without mismatch, % | 0.15 | 0.047 | 0.229 | 0.095 | 0.134 |
| supply current at code 63, mA | 0.8 | 0.749 | 0.749 | 0.734 | 0.753 |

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
budgets. The boost loops are the flipped followers' slow loops, with 87 to 89 deg of margin in a
scratch copy of the core with probes. The drawn core cannot hold such probes, since signoff's
LVS refuses ideal sources inside it, so the bench prints a note in place of the boost figures.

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

`.ci/run` installs the Python packages and runs `make test`.

Benches are plain ngspice decks in benches/. The AC benches share benches/fixture.inc, which
drives the code from sources, and the transient benches share benches/logic.inc, where the
control logic runs in Icarus through ngspice's d_cosim. Their figures come from the measurement
code in measure/, which is tested by pytest on synthetic responses and sines. A run whose
operating point fell back to ngspice's transient start is refused by the measurement code.

The whole filter's operating point takes about 2000 gmin-stepping iterations from ngspice's
junction guesses. The response, stability and psrr benches, and the model's comparison with the
transistors, are therefore command benches (model/walk.py) that run a deck's control section once
for each code and range in turn. The first code is solved from the junction guesses, and every
later one starts by nodesets on every node from the solution of the code before it, with the code
lines and the level shifters' nodes moved to the new code's state (taken from a shifter already
in that state), and the fast range started from slow code 8. Direct Newton then converges in 12
to 14 iterations. Each code's iterations and any fallback to gmin stepping are printed, and a
fallback costs time and never changes the answer.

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
