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
 ibias --> bias (mirrors, VCM divider, VG filter) --> every block
```

With R2 = R, both capbanks at C and alpha = code/64, the response from an ideal source is

    Vout/Vin = -(R/Rin) w0^2 / (s^2 + s w0/Q + w0^2),   w0 = alpha/(R C),   Q = Rq/R

| block | file | function |
|---|---|---|
| dcca | circuits/dcca.sp | class-AB current follower per half, N and P ladders, cross-coupled outputs |
| buffer | circuits/buffer.sp | folded-cascode op-amp with class-AB output, unity gain |
| cmfb | circuits/cmfb.sp | common-mode feedback of one integrator, drives the DCCA's Z sinks |
| capbank | circuits/capbank.sp | 4.46 pF fixed, four 7.2 pF slow-range units switched at their ground ends |
| bias | circuits/bias.sp | mirrors from ibias, VCM divider, VG filter |
| lvlshift | circuits/lvlshift.sp | 1.2 V to VG level shifter, rests in the slow state at power-up |
| integrator | circuits/integrator.sp | one DCCA, two capbanks, two buffers, one CMFB |
| spelf | circuits/spelf.sp | the filter: resistors, Cf, two integrators, bias, level shifters |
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

RESULTS_TABLE

## Building and testing

The project needs these tools on the path: ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, Icarus Verilog 13, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`,
the sign-off command that judges every figure against the specification's limits. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the logic for co-simulation and runs the main bench at typical |
| `make sim-BENCH CORNER=ss_hot` | runs one bench at one corner |
| `make test` | the test command of CI: pytest, then `signoff run signoff/spelf.toml`, which must end in SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs the Python packages and runs `make test`.

Benches are plain ngspice decks in benches/. The AC benches share benches/fixture.inc, which
drives the code from sources, and the transient benches share benches/logic.inc, where the
control logic runs in Icarus through ngspice's d_cosim. Their figures come from the measurement
code in measure/, which is tested by pytest on synthetic responses and sines.

Each integrator holds zero-valued probe sources at its buffer and common-mode loop closures and
at the DCCA terminals. They carry no signal in operation. The stability bench uses them to open
each loop by Middlebrook's double injection and to read the DCCA's terminal currents.
