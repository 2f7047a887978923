# Ansa datasheet

Ansa is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130, with a sinc3 decimator by 128, for a microcontroller's housekeeping ADC. It converts a
differential input within a 20 Hz to 1 kHz band at a 256 kHz clock (OSR 128) and draws 7.5 uA
from 1.8 V. The first integrator (ota1, int1_sw and int1_cap) is drawn and simulated from its
extracted layout; the rest of the modulator is a schematic of kit transistors and MIM capacitors.
The SNDR comes from a real-number model whose parameters are measured on the transistors at each
corner. Each figure below names the run that made it and says what was simulated: model,
schematic, extracted (the first integrator from its layout, the rest schematic) or logic.

## Ports and operating conditions

The modulator is `ansa_mod` (cells/ansa_mod.spice):

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, u = (INP - INN)/(VREFP - VREFN) |
| VREFP, VREFN | in | VCM + 0.4 V and VCM - 0.4 V from the host |
| VCM | in | VDD/2 from the host |
| IBIAS | in | sinks 0.5 uA |
| CLK | in | 256 kHz, 50 % duty |
| DOUT | out | the bit v (1 for +1), valid from 1 us after CLK rises until the next rise |

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 256 kHz, 50 % duty |
| band, OSR | 20 Hz to 1 kHz, 128 |
| full scale | VREFP - VREFN = 0.8 V differential |
| input common mode | (INP + INN)/2 within VCM +/- 0.1 V |
| stable input | \|u\| up to 0.75 FS (the settling and stress benches run there) |
| input source | 10 kohm and 2 pF a side as simulated; a source resistance R behind a capacitor that holds the pin lowers the gain by about R/3.9 Mohm |
| IBIAS compliance | from its diode voltage (0.71 to 0.80 V, bias_op) up to VDD - 0.35 V |

The decimator is `sinc3` (rtl/sinc3.sv), synthesised separately in the host's logic:

| port | direction | description |
|---|---|---|
| clk | in | CLK, 256 kHz |
| reset | in | synchronous, active high |
| dout | in | DOUT from the modulator (1 is +1, 0 is -1) |
| data[21:0] | out | word, two's complement, 2 kHz |
| valid | out | high for one CLK cycle after each new word |

## How to drive it

**Reference and common mode.** Drive VREFP, VREFN and VCM from low-impedance buffers (the benches
use 200 ohm). The DAC and the input share Cs1, so the full scale is exactly VREFP - VREFN. Each
reference switch draws a charge that depends on the bit; a change of the bit leaves a step of
about 0.2 mV on y1 (int1_isi below), which the loop shapes like the quantisation noise.

**Bias.** IBIAS must sink 0.5 uA from a current source that stays in compliance down to the bias
cell's diode voltage, such as a pfet mirror of the host (every bench uses one of kit transistors).
The bias cell has no self-biased loop, so the modulator is off while IBIAS is off.

**Clock.** CLK is a 256 kHz square wave with 50 % duty. The clock generator derives the
non-overlapping phases P1, P1D, P2 and P2D from it; the charge transfer lasts from P2D rising to P2
falling, 1.91 to 1.94 us at every corner and crossing.

**Input.** Cs1 (1 pF a side) samples the input from the host's source; the benches drive it through
10 kohm a side with 2 pF of pin capacitance, and it settles well within the sampling phase. Cs1's
bottom plate is reset to VCM before each sample, so at a clock of f each input draws a mean current
of about f Cs1 (INP - VCM), an equivalent resistance of about 1/(f Cs1) = 3.9 Mohm to VCM at
256 kHz. Where a capacitor holds the pin (a host's filter capacitor, for example), a source
resistance R therefore lowers the gain by about R/3.9 Mohm, which the DC rows count as error. Drive
a high-impedance source such as a divider through a buffer. Keep the input common mode within
VCM +/- 0.1 V: Cs1 samples the input against VCM, so ota1's summing nodes
settle at 2 VCM - (INP + INN)/2, and the input pair's tail headroom and the summing-node switches
bound it. A single-ended source (INN at VCM) is outside that range for \|u\| > 0.25 and needs the
host's buffer to centre the input. The loop is stable for \|u\| up to 0.75 FS.

**Output.** DOUT changes within 1 us after CLK rises and holds until the next rise. Sample it on
the falling edge of CLK, as the decimator does. A 50 fF load was simulated.

**Decimator.** data/2^21 is the sinc3-weighted mean of the bits in full-scale units (DC gain 1).
Words run from -2^21 to 2^21 - 1 and are even; the only input that would give +2^21 (382 ones in a
row) is clipped to 2^21 - 1. After reset the first valid word comes on the 384th rising edge of
CLK and then every 128 edges; the group delay is 194.5 CLK cycles (760 us). The response falls to
-0.98 dB at 300 Hz and -11.8 dB at 1 kHz, so correct the droop in the host's filter if you need a
flat band.

## Results

From the CI run of commit b21cb67 on a clean clone, `bash .ci/run` with an empty HOME, 8 cores,
2026-12-24, with `signoff/int1.toml` run by hand in the same clone after it (README, Results).
Only SIGNOFF PASS is signed off. The last column says what was simulated: extracted (ota1,
int1_sw and int1_cap from their layouts, the rest schematic), schematic, model (parameters
measured on the extracted first integrator at that corner), or logic.

Whole modulator (`signoff/ansa.toml`):

| Row | Limit | Worst | Unit | Where | Range | Status | Simulated |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 77.239 | dB | ss_hot | 77.239 to 79.967 | met | extracted |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 80.614 | deg | ff_hot | 80.614 to 82.037 | met | extracted |
| First integrator settles to 0.1% of a full-scale step within its 1.9 us integration phase, at every corner, extracted | at most 1.9 | 1.3395 | us | ss_hot | 1.0494 to 1.3395 | met | extracted |
| Second OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner | at least 55 | 74.2 | deg | ff_hot | 74.2 to 76.911 | met | schematic |
| First OTA common-mode feedback loop phase margin, at every corner | at least 45 | 90.478 | deg | ff_hot | 90.478 to 93.662 | met | extracted |
| Second OTA common-mode feedback loop phase margin, at every corner | at least 45 | 81.493 | deg | ff_hot | 81.493 to 83.617 | met | schematic |
| After a supply ramp from 0 V, both OTAs' output common modes lie within 50 mV of VCM by the 32nd clock cycle, at every corner | at most 50 | 23.537 | mV | ff_hot | 6.173 to 23.537 | met | extracted |
| Whole modulator at typical: DC input at -0.5 of full scale, bitstream mean over 256 cycles within 0.02 of full scale, transistors | at most 0.02 | 0.0078125 | FS | tt | 0.0078125 | met | extracted |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, at every corner, transistors | at most 0.02 | 0.0046875 | FS | ff_hot | 0.003125 to 0.0046875 | met | extracted |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, in every mismatch sample, transistors | at most 0.02 | 0.0046875 | FS | tt sample 3 | 0.003125 to 0.0046875 | met | extracted |
| Supply current of the whole modulator, with the bias current that it takes, at typical, 1.8 V and 27 C, transistors | at most 25 | 7.5152 | uA | tt | 7.5152 | met | extracted |
| Stretch: supply current at most 15 uA at typical, transistors | at most 15 | 7.5152 | uA | tt | 7.5152 | met (stretch) | extracted |
| SNDR from 20 Hz to 1 kHz for a -6 dBFS coherent tone near 300 Hz, at the worst corner, from the model; its noise is an estimate from .noise | at least 76 | 80.42 | dB | ss_hot | 80.42 to 82.68 | met | model |
| Stretch: SNDR of 84 dB from the model | at least 84 | 80.42 | dB | ss_hot | 80.42 to 82.68 | missed (stretch) | model |
| The model's first-integrator rms output lies within 10% of the transistors' over the same run, at every corner | at most 10 | 7.575 | % | ss_cold | 0.663 to 7.575 | met | model and extracted |
| Self-checking decimator bench around the modulator model: failures | at most 0 | 0 | count | tt | 0 | met | logic |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | count | tt | 0 | met | logic |
| Decimator through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 | count | tt | 0 | met | logic |
| Decimator setup slack at the slow and the fast corner with a 5% derate | at least 0 | 953.12 | ns | tt | 953.12 | met | logic |
| Decimator hold slack at the slow and the fast corner with a 5% derate | at least 0 | 0.27191 | ns | tt | 0.27191 | met | logic |
| DC input at +0.3 FS with its common mode at VCM - 0.1 V and VCM + 0.1 V: bitstream mean over 256 cycles within 0.02 FS, slow corners, transistors | at most 0.02 | 0.0046875 | FS | ss_hot uicm=0.1 | 0.003125 to 0.0046875 | met | extracted |
| First integrator settles to 0.1 % within 1.9 us with the input common mode at VCM - 0.1 V and VCM + 0.1 V, slow corners | at most 1.9 | 1.5118 | us | ss_cold uicm=0.1 | 1.2167 to 1.5118 | met | extracted |
| Highest gate-source, gate-drain or drain-source voltage (gate-body while no channel is formed) of any input bootstrap device in the running modulator at the input's limits, once the output common modes are within 20 mV of VCM, at every corner | at most 1.98 | 2.0613 | V | ff_hot | 1.6899 to 2.0613 | missed | extracted |
| Bootstrap device voltages within 1.98 V at ss, -40 C and 1.98 V | at most 1.98 | 2.1034 | V | ss_cold vdd=1.98 | 2.1034 | missed | extracted |
| The same stress figure over the supply ramp from 0 V and the 32 cycles after it, at every corner | at most 1.98 | 2.1048 | V | ff_hot | 1.7402 to 2.1048 | missed | extracted |
| Highest forward bias of any junction of the input bootstrap's devices in the running modulator at the input's limits, at every corner | at most 0.3 | 0.12504 | V | ff_hot | 0.07651 to 0.12504 | met | extracted |
| Forward bias of int1's junctions while the P2D jump lasts (its lowest node below VSS, its highest above VDD), in the deepest-jump and worst-state cases, at every corner | at most 0.3 | 0 | V | tt | 0 | met | extracted |
| Comparator decisions against y2 held before the clock edge, more than 20 mV from the comparator's own threshold, over the 256 measured cycles at +0.3 FS, at every corner | at most 0 | 0 | count | tt | 0 | met | extracted |
| Comparator decisions against y2 more than 20 mV from the comparator's own threshold, in every mismatch sample | at most 0 | 0 | count | tt sample 1 | 0 | met | extracted |
| DOUT changes outside the 0.5 us decision window after each CLK rise, over the 256 measured cycles at +0.3 FS, at every corner | at most 0 | 0 | count | tt | 0 | met | extracted |
| DOUT changes outside the decision window in every mismatch sample | at most 0 | 0 | count | tt sample 1 | 0 | met | extracted |
| Unquantised DC error at +0.3 FS, mean(v) + (y1 end - y1 start)/(a1 vref N) - u, at every corner, transistors | at most 0.02 | 0.001065 | FS | ff_hot | 1.3824e-05 to 0.001065 | met | extracted |
| Unquantised DC error at +0.3 FS in every mismatch sample, transistors | at most 0.02 | 0.0037082 | FS | tt sample 3 | 0.000147 to 0.0037082 | met | extracted |
| The model's one-cycle residual of int1, fed the transistors' own y1, u and v, against the transistors' residual, as a share of its rms, transistors at reltol 1e-4, at every corner | at most 10 | 1.61 | % | ss_cold | 0.81 to 1.61 | met (stretch) | model and extracted |
| Largest DC error of seven levels from -0.7363 to +0.7637 FS after gain and offset, each level's long-run error fitted from int1's step over 36 cycles, transistors at reltol 1e-4 | at most 0.00015 | 2.893e-05 | FS | ff_hot | 2.893e-05 | met | extracted |
| Standard error of each staircase level's DC error from the step fit | at most 2e-05 | 6.4666e-06 | FS | ff_hot | 6.4666e-06 | met | extracted |


Drawn first integrator (`signoff/int1.toml`):

| Row | Limit | Worst | Unit | Where | Range | Status | Simulated |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 77.239 | dB | ss_hot | 77.239 to 79.967 | met | extracted |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 80.614 | deg | ff_hot | 80.614 to 82.037 | met | extracted |


The rows missed are on `signoff/pending` with their reasons: the input bootstrap's stress at
1.98 V of supply, in the running modulator, at its crossing with ss and -40 C, and over the
supply ramp (design note 44).

## Curves

![model output spectrum at ff_hot](img/model_spectrum.png)

The model's output spectrum for a -6 dBFS tone at 300.8 Hz (bin 77 of 65,536 samples, Hann
window) at ff_hot, the corner of the lowest SNDR. Model, parameters from the extracted first
integrator and the schematic rest at that corner (`make sweep`, 2026-12-24, the model and
characterisation of the CI run below).

![model SNDR against input level at ff_hot](img/model_sweep.png)

SNDR against input level from the same run: peak 80.5 dB at -6 dBFS, dynamic range 87.8 dB (the
input level where the SNDR line of the low levels reaches 0 dB), overload from about -2 dBFS.
Model. The sweep's -6 dBFS tone is 0.501 FS against model_sndr's 0.500 FS; that alone moves the
bitstream's pattern and the SNDR by 0.5 dB (80.45 against 80.98 dB), a measure of the spread of
one 65,536-sample run.

![int1 settling at ss_hot](img/int1_settle.png)

int1's full-scale step at ss_hot, the slowest corner: y1 reaches the 0.1 % band 1.257 us after
P2D rises, against 1.9 us of charge transfer. Extracted (`make plots`, int1_settle at ss_hot,
2026-12-24).

![ota1 loop gain and phase at tt](img/ota1_loop.png)
![ota2 loop gain and phase at tt](img/ota2_loop.png)

Loop gain and phase of ota1 (extracted, with int1's cells and int2's as load) and ota2 (schematic)
at tt, both phases; the lower phase margin is the hold phase p1 (79.1 and 75.1 degrees).
`make plots` (ota1_ac and ota2_ac at tt, 2026-12-24).

![bitstream running mean and integrator outputs at tt](img/mod_tt.png)

The bitstream's running mean from cycle 32 for a DC input of -0.5 FS, and both integrators'
outputs, at tt. Extracted (`make run`).

## The real-number model

`model/ansa_model.sv` is a real-number SystemVerilog model in Icarus, one module a block, after
"Behavioural modelling of a second-order switched-capacitor sigma-delta modulator" (chapter 5).
Each integrator settles from the output's jump at P2D, slews at the measured rate and then settles
exponentially with the measured tau; its leak follows from A0 and the cap ratio, and settled
values are clipped at the measured swing. The model adds int1's offset, constant charge injection
and the step that follows a change of the bit, kT/C and ota1's thermal and 1/f noise as seeded
sequences (estimates from `.noise`, because ngspice has no periodic noise analysis), 1 ns rms of
clock jitter on the input sample (an assumption about the host's clock), and the comparator's
offset (0 at the corners, which carry no mismatch).

`model/characterise.py` measures the parameters afresh at each corner for every model bench, from
ota1_ac, ota2_ac, ron_sw and two short decks of its own (doc/benches.md). From the CI run of commit 187a89a (2 cores, 2026-12-24, 7494 s)
(model_sndr's characterisation; extracted first integrator, schematic rest):

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| a1 | 0.24994 | 0.24983 | 0.24987 | 0.24996 |
| ota1 A0 (dB) | 79.8 | 78.8 | 77.2 | 76.3 |
| int1 tau (ns) | 59 | 59 | 79 | 61 |
| int1 slew (V/us) | 1.38 | 1.03 | 1.21 | 1.82 |
| int1 jump / ideal step | -1.60 | -1.42 | -1.57 | -1.77 |
| int1 swing (V) | 1.73 | 1.55 | 1.54 | 1.87 |
| int1 step at a bit change (mV) | 0.23 | 0.16 | 0.17 | 0.26 |
| int2 tau (ns) / slew (V/us) | 153 / 0.79 | 153 / 0.72 | 208 / 0.68 | 151 / 0.87 |
| white noise at int1 input (uV rms a sample) | 160 | 122 | 163 | 193 |
| ota1 1/f, kf (V^2) | 9.7e-12 | 7.6e-12 | 1.3e-11 | 1.2e-11 |
| sndr_db / without noise (dB) | 81.50 / 83.89 | 82.47 / 84.04 | 82.20 / 83.52 | 80.98 / 83.49 |

At every corner the SNDR without noise is 83.5 to 84.0 dB against the ideal loop's 84.7 dB, so
the transistors' settling, leak and charge errors cost under 1.2 dB, and the noise, about 160 uV
rms a sample at int1's input, sets the SNDR (model_sndr prints both).

The model's one-cycle update agrees with the transistors' to 8.3 % of the transistors' residual when
the whole-modulator run is made at reltol 1e-4 (design note 38); at the reltol 1e-3 of CI the
transistors' residual is not resolved well enough to show it (signoff/pending).

## Decimator results

The decimator was checked in Icarus against a direct convolution with the sinc3 kernel over 600
words of the model's bitstream, and under reset asserted at the start and six times mid-stream.
The stock OpenROAD flow (sky130hd, slow and fast corners loaded together, 5 % derate, 3906 ns
clock) gives, in the CI run:

| figure | value |
|---|---|
| routing violations | 0 |
| setup slack, worse corner (ns) | 953.12 |
| hold slack, worse corner (ns) | 0.27191 |
| core area (um^2) | 24,964 |
| cells | 1,435, of which 165 are flip-flops |

## Block figures (design benches, `signoff sim signoff/ansa.toml BENCH --corner C`)

Run: `signoff sim signoff/ansa.toml ota1_ac ota2_ac bias_op ron_sw comp clkgen --corner
tt,ss_cold,ss_hot,ff_hot -j 8 --out build/signoff/small` (2026-12-23, the benches of commit
e6ad989, ota1 and the int1 cells extracted, the rest schematic; the OTA figures are the same in the
CI run above).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ota1 DC gain (dB) | 79.8 | 78.8 | 77.2 | 76.3 |
| ota1 phase margin, worse phase (deg) | 79.1 | 79.4 | 81.1 | 78.6 |
| ota1 CM loop phase margin (deg) | 91.0 | 94.1 | 93.9 | 90.5 |
| ota1 unity-gain, p2 loop (MHz) | 2.81 | 2.98 | 2.19 | 2.70 |
| ota1 supply current (uA) | 4.90 | 4.72 | 4.85 | 5.01 |
| ota2 DC gain (dB) | 80.0 | 79.1 | 77.3 | 80.1 |
| ota2 phase margin, worse phase (deg) | 75.1 | 74.8 | 76.9 | 74.2 |
| ota2 CM loop phase margin (deg) | 81.6 | 83.2 | 83.6 | 81.5 |
| ota2 supply current (uA) | 0.98 | 0.94 | 0.97 | 1.01 |
| bias cell with IBIAS (uA) | 1.24 | 1.18 | 1.21 | 1.25 |
| clock delay d / gap g (ns) | 8.3 / 9.4 | 11.2 / 13.1 | 13.3 / 15.0 | 6.5 / 7.4 |
| charge transfer, P2D rise to P2 fall (us) | 1.926 | 1.915 | 1.910 | 1.931 |
| clock generator / DAC driver current (uA) | 0.26 / 0.10 | 0.22 / 0.09 | 0.24 / 0.09 | 0.48 / 0.20 |
| comparator on ota2: decides 1 mV in (ns) / current (uA) | 0.80 / 0.025 | 1.85 / 0.021 | 1.41 / 0.023 | 0.55 / 0.136 |

### Switch resistances

ron_sw measures each switch with only its own phase on and each reference switch at its own
level (`signoff sim signoff/ansa.toml ron_sw --corner tt,ss_cold,ss_hot,ff_hot --samples 0`,
2026-12-24, commit b21cb67, int1_sw extracted, int2_sw from its schematic). Figures in kohm.

| switch | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| int1 input, bootstrapped, max over 0.3 to 1.3 V | 2.79 | 3.69 | 4.35 | 2.72 | |
| int1 VREFP (pfet) | 1.70 | 3.81 | 2.15 | 1.17 | 10 |
| int1 VREFN (nfet) | 1.12 | 1.05 | 1.65 | 1.15 | 10 |
| int1 bottom-plate reset to VCM (two in series) | 2.88 | 5.83 | 5.70 | 2.25 | |
| int1 top plates to VCM and to the summing nodes | 0.93 | 1.80 | 1.81 | 0.74 | |
| int2 y1 (transmission gate), max over the swing | 1.50 | 77.5 | 3.28 | 0.56 | 100 |
| int2 VREFP (pfet) | 3.45 | 7.50 | 4.34 | 2.38 | 10 |
| int2 VREFN (nfet) | 2.34 | 2.30 | 3.57 | 2.32 | 10 |
| int2 bottom plates to VCM | 3.05 | 6.70 | 6.10 | 2.29 | |
| int2 top plates to VCM and to the summing nodes | 1.44 | 2.90 | 2.84 | 1.13 | |

The limits are those of architecture section 3: a reference switch settles Cs1 within a small part
of ota1's time constant, and y1 is held through P1, so its switch needs only to settle 0.4 pF
within a quarter of P1. The bench reads the figure it prints from each switch alone: in a scratch
copy with int1's VREFP pfet at half its width, ron_refp at ss_cold moved from 3.81 to 7.50 kohm.
The bootstrap devices are judged by boot_stress (below).

### Crossings of the ranges (run once, outside CI)

`signoff sim signoff/crossings/ansa_crossings.toml ota1_ac ota2_ac bias_op ron_sw comp clkgen
boot_stress int1_settle mod_dc --corner ss_cold_hi,ff_hot_lo,ff_cold_hi,ss_cold_lorc,ff_hot_hirc`
(`make crossings`, 2026-12-23, the benches of commit f427afd, ota1 and the int1 cells extracted, the
rest schematic). The corners are ss at -40 C and 1.98 V, ff at 85 C and 1.62 V, ff at -40 C and
1.98 V, and the passives against the transistors (ss transistors with low resistance and
capacitance at -40 C and 1.62 V, ff with high at 85 C and 1.98 V). These crossings were run before
the switch change of design review R23 to R25 (one bootstrap a side on the input only, design note
42) and were not run again with it; the block figures above, except the Ron table, are from before
it too.

| figure | ss -40 C 1.98 V | ff 85 C 1.62 V | ff -40 C 1.98 V | ss, low RC | ff, high RC |
|---|---|---|---|---|---|
| ota1 DC gain (dB) / phase margin (deg) | 80.9 / 79.0 | 74.8 / 78.8 | 80.1 / 77.0 | 78.8 / 76.7 | 76.3 / 80.5 |
| ota1 CM margin (deg) | 90.5 | 92.0 | 90.5 | 94.9 | 90.3 |
| ota2 DC gain (dB) / phase margin (deg) | 81.2 / 75.8 | 77.4 / 73.8 | 80.4 / 72.3 | 79.1 / 69.9 | 80.1 / 78.1 |
| ota2 CM margin (deg) | 80.7 | 82.4 | 80.6 | 84.2 | 80.8 |
| bias cell with IBIAS (uA) | 1.24 | 1.23 | 1.25 | 1.18 | 1.25 |
| bootstrapped TG Ron max (kohm) | 1.77 | 3.69 | 1.62 | 3.82 | 2.25 |
| comparator on ota2: decides 1 mV in (ns), errors in 20 | 0.79, 0 | 0.84, 0 | 0.48, 0 | 1.87, 0 | 0.55, 0 |
| clock d / g (ns), 2d + g (ns) | 6.4 / 7.8, 21.8 | 9.7 / 10.8, 31.3 | 5.2 / 5.7, 16.5 | 11.2 / 13.1, 37.3 | 6.5 / 7.4, 21.9 |
| charge transfer, P2D rise to P2 fall (us) | 1.931 | 1.922 | 1.936 | 1.915 | 1.931 |
| int1 settling to 0.1 %, fs / mid / wst (us) | 1.09 / 0.78 / 1.01 | 0.98 / 0.75 / 0.92 | 0.87 / 0.63 / 0.80 | 0.94 / 0.70 / 0.88 | 1.19 / 0.89 / 1.11 |
| lowest int1 node in the P2D jump (V) | 0.23 | 0.29 | 0.23 | 0.10 | 0.32 |
| mod_dc at +0.3 FS: mean error / DC error (FS) | 0.0031 / 2.0e-4 | 0.0047 / 2.6e-4 | 0.0031 / 1.1e-4 | 0.0047 / 3.0e-5 | 0.0047 / 3.3e-4 |
| mod_dc: supply current with IBIAS (uA) | 7.57 | 7.68 | 7.62 | 7.18 | 8.11 |
| mod_dc: y1 / y2 peaks (V) | 0.59 / 0.29 | 0.55 / 0.29 | 0.54 / 0.32 | 0.55 / 0.29 | 0.60 / 0.30 |
| highest V across any bootstrap device (V) | 2.14 | 1.72 | 2.14 | 1.83 | 2.22 |

Every block and the whole modulator work at every crossing, and each figure that a row judges at
the four corners would meet that row there, except the bootstrap stress: it is over 1.98 V at the
three crossings with a 1.98 V supply, as at the corners (signoff/pending, boot_stress). The
comparator figures come from the bench of design note 35, run again at the five crossings after
the first run of this table had left y2 1.5 mV off at ff, 85 C, 1.98 V with high RC
(`signoff sim signoff/crossings/ansa_crossings.toml comp --corner tt,ss_cold_hi,ff_hot_lo,ff_cold_hi,ss_cold_lorc,ff_hot_hirc`).
The clock's d keeps 0.2 ns over its 5 ns floor at ff, -40 C and 1.98 V, its fastest case, now that
each phase carries the gates it drives.

## The drawn first integrator

ota1, int1_sw and int1_cap are leaf cells, each drawn by its own klayout.db script in `layout/`
(`make layout`) on a small module of device primitives, with its sizes read from its schematic.
Each is checked alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an
LVS match in netgen (`signoff run signoff/int1.toml`). The nets between the three cells keep
int1.spice's estimated wire loads until an int1 assembly is drawn.

| cell | size (um) | what is matched |
|---|---|---|
| ota1 | 67.8 x 51.1 | input pair as 8 + 8 fingers of 6/1 in ABBABAAB (each letter two fingers about a shared drain) with a dummy finger at each end on the pair's diffusion, straps and drain buses of equal span; interleaved unit rows with dummies; p-tap and n-tap rings |
| int1_sw | 47.6 x 35.7 | the P half drawn once and mirrored onto the N half; each input bootstrap with its own well and 6 x 6 um cap; p-tap ring |
| int1_cap | 220.7 x 108.5 | common-centroid units with a dummy ring on VSS, a VSS shield in each routing channel, summing-node exits at the array's middle, p-tap ring |

![ota1](img/layout_ota1.png)
![int1_sw](img/layout_int1_sw.png)
![int1_cap](img/layout_int1_cap.png)

`tests/test_layout.py` reads the extracted netlists (`make layout` writes them to build/extracted)
and holds the matching: every INP and INN finger has the same diffusion area and perimeter, INP's
and INN's couplings to the tail and the folding nodes agree within 10 % (they agree within 1.7 %),
XP and XN carry equal wiring (333.5 fF each, 16.4 fF between them), and no cell has an untied
substrate node. The shields cost width and capacitance: XP to VSS is 102 fF against 70 fF without
them, and int1 settles about 7 % slower than with the first layout (design note 46).

## Settling of the first integrator

int1_settle runs three steps at real clocks, each against a copy held 10x longer for its final
value: the full-scale step (u = +1, y1 from 0 to +0.4 V), the mid-rail step (u = 0, +0.2 V), and
the loop's worst reachable state (y1 = 0.38 FS, u = 0.75 FS, v = -1, a 0.35 V step ending at 0.65 V
differential, from a difference-equation run, design note 31). The row takes the slowest of the
three. In the same runs int2, the load, reaches 1 % of its step but not 0.1 % within P2 at the
slow corners; its error is shaped by the loop, and the model carries it (int2's tau and slew).

Settling times (us) from the CI run of commit b21cb67 (8 cores, 2026-12-24), extracted first integrator:

| corner | full-scale | mid-rail | worst reachable | int2 to 1 % | lowest int1 node (V) |
|---|---|---|---|---|---|
| tt | 1.11 | 0.83 | 1.04 | 0.94 | 0.29 |
| ss_cold | 1.25 | 0.94 | 1.16 | 1.46 | 0.12 |
| ss_hot | 1.34 | 1.00 | 1.25 | 1.76 | 0.22 |
| ff_hot | 1.05 | 0.78 | 0.97 | 0.92 | 0.32 |

With the input common mode at VCM + 0.1 V the slowest case took 1.51 us (ss_cold). No int1 junction
is forward biased during the P2D jump (int1_jump_junction reads 0 V at every corner). The figures
are about 7 % slower than with the first layout: the redrawn int1_cap's shields add capacitance
on the summing nodes and the outputs (design note 46).

## Bootstrap stress

Only int1's input switches are bootstrapped. boot_stress runs two whole modulators at the input's
limits (u = +0.75 and -0.75 FS with the input common mode at VCM + 0.1 V, 2 pF on each input pin)
and judges them once every output common mode has stayed within 20 mV of VCM. It prints the
highest gate-source, gate-drain or drain-source voltage (gate-body while no channel is formed) of
every input bootstrap device, and the largest forward bias of their junctions. The startup bench
prints the same stress figure over the supply ramp.

From the CI run of commit b21cb67 (8 cores, 2026-12-24), extracted int1_sw:

| corner | highest device voltage (V) | over the ramp (V) | junction forward (V) |
|---|---|---|---|
| tt | 1.89 | 1.92 | 0.08 |
| ss_cold | 1.69 | 1.74 | 0.08 |
| ss_hot | 1.70 | 1.75 | 0.08 |
| ff_hot | 2.06 | 2.10 | 0.13 |
| ss_cold at 1.98 V | 2.10 | | 0.12 |

The highest voltage is MT1's gate-source at turn-on. P1D rises about 0.5 ns before P1DB falls, so
the input tie starts to lift the capacitor's bottom while G is still held at VSS, and CT rises
above VDD. At 1.98 V of supply this leaves 80 to 120 mV over the limit; the rows stand on
signoff/pending (design notes 42 and 44). The turn-off is ordered and no junction is forward
biased by more than 0.13 V.

## Offset

ota1_ac prints ota1's input-referred offset. Over ten mismatch samples at tt (schematic) it lay
between -4.1 and +2.3 mV, 3 sigma 5.0 mV against a 3 mV budget (design note 32). The unquantised
DC error of the whole modulator, printed by mod_dc, holds it (table above).

## Design choices and their reasons

- **Boser-Wooley loop, both integrators delaying** (a1 = 1/4, a2 = 1/2, c2 = 1/4): NTF =
  (1 - z^-1)^2, ideal SQNR 84.7 dB at -6 dBFS, integrator outputs within 0.68 and 0.52 FS
  (architecture section 1). One Cs1 serves input and DAC, so capacitor mismatch gives no gain error.
- **Bottom-plate sampling on delayed phases** (P1D, P2D): the top-plate switches open first, so
  the signal-dependent charge of the bottom-plate switches does not reach the summing node.
- **A bootstrap on int1's input switches only**: the input is tracked until P1 opens, so a Ron that
  changes with the signal becomes distortion, and no plain gate is flat enough at ss_cold. The
  reference switches are plain (a pfet on VREFP, an lvt nfet on VREFN), and int2's y1 switches are
  plain transmission gates at L = 0.15 um, since y1 is held through P1 (review R25, design note 42).
  The other switch nfets are nfet_01v8_lvt.
- **ota1 folded cascode, lvt input pair in weak inversion, 2.5 uA tail**: the tail is the lowest
  that slews Cs1's 0.86 pC per side and settles to 0.1 % in 1.9 us at 85 C (doc/sizing.md); weak
  inversion gives the most gm for the current. Sources and sinks in strong inversion with long L
  keep their noise below the pair's (review R3). 48 um^2 pair devices for 1/f noise and offset.
- **Unit-device mirrors** (0.25 uA units): the kit's models are binned by width, so a wider
  device does not copy a narrow one (note 1).
- **Switched-capacitor CMFB**: no static current and no continuous-time amplifier; the refresh
  caps carry VCM - VBN. Sense caps of 80 fF hold the common mode through P1 (note 21).
- **StrongARM comparator with SR latch**: no static current (0.02 uA at tt); inverters isolate
  the latch from the SR latch's state-dependent load (note 12).
- **Cross-coupled NOR clock generator with long-L delays**: 2d + g from 22 to 43 ns (under 50 ns)
  leaves at least 1.907 us of charge transfer.
- **Timestep breakpoints in the whole-modulator benches**: pulse sources that drive nothing force
  short steps from 15 to 46 ns after each CLK rise, where the comparator decides. With them the
  decisions follow y2 at trtol 2 in every corner and mismatch sample, and the rows
  decisions_follow_y2 check each run for a decision more than 20 mV from the comparator's own
  threshold (design note 36).
- **A model fed from block runs, not fitted to the modulator**: the model's parameters come from
  short decks at each corner (about 1 CPU-min), so a fault in a block (the ota1 tail fault) moves
  the model's SNDR, and model_agree compares the model with a whole-modulator run that it was not
  fitted to.
- **sinc3 by 128 with unsigned integrators**: the bits enter as 0 and 1, so 22 bits hold the window
  sum exactly; the word is 2S - 2^21. DOUT is registered on the falling edge of CLK, in the middle
  of its valid window.

## Supply current

Whole modulator at tt, 1.8 V, 27 C, with IBIAS: 7.52 uA (mod_tt in the CI run of commit b21cb67, 8 cores, 2026-12-24, extracted
first integrator; mean error 0.0078 FS at -0.5 FS). Budget by block (design benches above, tt): ota1
4.90, ota2 0.98, bias 1.24 (with IBIAS), clock generator 0.26 and DAC driver 0.10, comparator 0.03, bootstraps 0.02; the rest is the switches' gate charge.

## Verification

`doc/benches.md` describes each bench and what it prints; `doc/design-notes.md` records each
design failure with its cause and fix, and `doc/design_review.rst` each finding of the reviews.
