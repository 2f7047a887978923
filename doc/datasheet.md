# Ansa datasheet (first cut, schematic)

Second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on SKY130 for a
microcontroller's housekeeping ADC. Every figure here is from the schematic (kit transistors and
MIM capacitors, junction areas on every MOSFET, estimated wire loads between blocks), simulated in
ngspice, and names the run that made it. Nothing here is from a layout or from the model yet.

## Operating conditions and ports

| item | value |
|---|---|
| supply | 1.62 to 1.98 V, -40 to 85 C |
| clock | 256 kHz, 50 % duty (CLK) |
| band, OSR | 20 Hz to 1 kHz, 128 |
| full scale | VREFP - VREFN = 0.8 V differential, VREFP/VREFN = VCM +/- 0.4 V from the host |
| VCM | VDD/2 from the host |
| input | u = (INP - INN)/0.8 V; common mode (INP + INN)/2 within VCM +/- 0.1 V (see below) |
| bias | IBIAS sinks 0.5 uA; compliance from its diode voltage (0.71 to 0.80 V, bias_op) up to VDD - 0.35 V |
| output | DOUT = v, valid from 1 us after CLK rises until the next rise |

Input common mode: Cs1 samples the input against VCM and then moves to references centred on VCM,
so ota1's summing nodes settle at 2 VCM - (INP + INN)/2; the nfet input pair's tail headroom (0.30 V
against a 0.22 V VDSAT at ss_cold with the inputs at VCM) and the summing-node switches (Ron under
50 kohm up to 0.95 V at ss_cold) bound it. The stated range, VCM +/- 0.1 V, is held by the rows
dc_mean_input_cm and int1_settling_input_cm. A single-ended source (INN at VCM) is outside it for
|u| > 0.25 and needs the host's buffer to centre the input.

## Results

From the CI run of commit 06150e2 on a clean clone (`bash .ci/run`, 2026-12-23, 8 cores; the run of 3512bca gave the same table):
`signoff run signoff/ansa.toml` ended SIGNOFF OPEN (not signed off): 13 of 20 spec items met,
every failing item on `signoff/pending`, the planted fault caught. Only SIGNOFF PASS is signed
off. Every figure is from the **schematic** (transistors, estimated wire loads); rows that the
specification asks on the extracted integrator are met on the schematic only until the layout
lands. 

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 77.392 | dB | ss_hot | 77.392 | 80.079 | met on the schematic |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 75.414 | deg | ff_hot | 75.414 | 81.434 | met on the schematic |
| First integrator settles to 0.1% of a full-scale step within its 1.9 us integration phase, at every corner, extracted | at most 1.9 | 1.0585 | us | ss_hot | 0.67899 | 1.0585 | met on the schematic |
| Second OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner | at least 55 | 74.541 | deg | ff_hot | 74.541 | 77.142 | met on the schematic |
| First OTA common-mode feedback loop phase margin, at every corner | at least 45 | 90.728 | deg | ff_hot | 90.728 | 95.539 | met on the schematic |
| Second OTA common-mode feedback loop phase margin, at every corner | at least 45 | 81.866 | deg | ff_hot | 81.866 | 83.827 | met on the schematic |
| After a supply ramp from 0 V, both OTAs' output common modes lie within 50 mV of VCM by the 32nd clock cycle, at every corner | at most 50 | 29.971 | mV | ff_hot | 5.67 | 29.971 | met on the schematic |
| Whole modulator at typical: DC input at -0.5 of full scale, bitstream mean over 256 cycles within 0.02 of full scale, transistors | at most 0.02 | 0 | FS | tt | 0 | 0 | met on the schematic |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, at every corner, transistors | at most 0.02 | 0.0046875 | FS | tt | 0.003125 | 0.0046875 | met on the schematic |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, in every mismatch sample, transistors | at most 0.02 | 0.0046875 | FS | tt sample 2 | 0.003125 | 0.0046875 | met on the schematic |
| Supply current of the whole modulator, with the bias current that it takes, at typical, 1.8 V and 27 C, transistors | at most 25 | 7.4891 | uA | tt | 7.4891 | 7.4891 | met on the schematic |
| Stretch: supply current at most 15 uA at typical, transistors | at most 15 | 7.4891 | uA | tt | 7.4891 | 7.4891 | met on the schematic (stretch) |
| SNDR from 20 Hz to 1 kHz for a -6 dBFS coherent tone near 300 Hz, at the worst corner, from the model; its noise is an estimate from .noise | at least 76 |  | dB |  |  |  | not measured |
| Stretch: SNDR of 84 dB from the model | at least 84 |  | dB |  |  |  | not measured (stretch) |
| The model's first-integrator rms output lies within 10% of the transistors' over the same run, at every corner | at most 10 |  | % |  |  |  | not measured |
| Self-checking decimator bench around the modulator model: failures | at most 0 |  | count |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  | count |  |  |  | not measured |
| Decimator through the kit's stock OpenROAD flow: routing violations | at most 0 |  | count |  |  |  | not measured |
| Decimator setup slack at the slow and the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator hold slack at the slow and the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DC input at +0.3 FS with its common mode at VCM - 0.1 V and VCM + 0.1 V: bitstream mean over 256 cycles within 0.02 FS, slow corners, transistors (issue 4, case 2) | at most 0.02 | 0.0046875 | FS | ss_cold uicm=0.1 | 0.003125 | 0.0046875 | met on the schematic |
| First integrator settles to 0.1 % within 1.9 us with the input common mode at VCM - 0.1 V and VCM + 0.1 V, slow corners (issue 4, case 2) | at most 1.9 | 1.2342 | us | ss_cold uicm=0.1 | 0.86309 | 1.2342 | met on the schematic |

## Block figures (design benches, `signoff sim signoff/ansa.toml BENCH --corner C`, schematic)

Run: `signoff sim signoff/ansa.toml ota1_ac ota2_ac bias_op ron_sw comp clkgen --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/signoff/small` (2026-12-23; the OTA figures are the same in the CI run above).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ota1 DC gain (dB) | 80.0 | 78.9 | 77.4 | 80.1 |
| ota1 phase margin, worse phase (deg) | 77.2 | 80.4 | 81.4 | 75.4 |
| ota1 CM loop phase margin (deg) | 91.5 | 95.5 | 94.7 | 90.7 |
| ota1 unity-gain, p2 loop (MHz) | 4.23 | 4.34 | 3.18 | 4.21 |
| ota1 supply current (uA) | 4.90 | 4.72 | 4.85 | 4.99 |
| ota2 DC gain (dB) | 80.1 | 79.2 | 77.5 | 80.1 |
| ota2 phase margin, worse phase (deg) | 75.4 | 75.0 | 77.1 | 74.5 |
| ota2 CM loop phase margin (deg) | 82.0 | 83.7 | 83.8 | 81.9 |
| ota2 supply current (uA) | 0.98 | 0.94 | 0.97 | 1.00 |
| bias cell with IBIAS (uA) | 1.24 | 1.18 | 1.21 | 1.25 |
| bootstrapped TG Ron, 0.3 to 1.3 V, max (kohm) | 1.77 | 1.71 | 2.69 | 1.82 |
| VREFN switch Ron, max (kohm) | 1.61 | 2.78 | 3.52 | 1.32 |
| VCM and summing-node switch Ron at VCM (kohm) | 0.97 | 2.03 | 1.94 | 0.76 |
| highest V across any bootstrap device (V) | 1.96 | 2.01 | 2.02 | 2.11 |
| clock delay d / gap g (ns) | 8.8 / 9.2 | 12.3 / 12.9 | 14.1 / 14.8 | 6.9 / 7.3 |
| charge transfer, P2D rise to P2 fall (us) | 1.924 | 1.912 | 1.907 | 1.930 |
| clock generator + DAC driver current (uA) | 0.58 | 0.51 | 0.52 | 0.91 |
| comparator: decides 1 mV in (ns) / current (uA) | 0.69 / 0.025 | 1.47 / 0.021 | 1.18 / 0.024 | 0.47 / 0.136 |

The Ron limit (architecture section 3) is 50 kohm with 1 pF wherever a switch passes a signal;
every switch type is under 4 kohm at every corner over 0.3 to 1.3 V. The bootstrap's protection
nfet holds up to 2.0 V (ss_cold) to 2.1 V (ff_hot) drain to source with the switch off and no
current; that stands open on signoff/pending (bootstrap-stress).

### Crossings of the ranges (run once, outside CI)

`signoff sim signoff/ansa.toml ota1_ac ota2_ac bias_op ron_sw comp clkgen --corner ff_hot --at vdd=1.62`
and the same at `--corner ss_cold --at vdd=1.98` (2026-12-23, schematic):

| figure | ff_hot at 1.62 V | ss_cold at 1.98 V |
|---|---|---|
| ota1 DC gain (dB) / phase margin (deg) / CM margin (deg) | 77.5 / 76.9 / 92.7 | 81.0 / 76.8 / 91.0 |
| ota2 DC gain (dB) / phase margin (deg) / CM margin (deg) | 77.6 / 74.1 / 82.8 | 81.3 / 76.1 / 81.3 |
| bias cell with IBIAS (uA) | 1.23 | 1.24 |
| bootstrapped TG Ron max (kohm) / largest device voltage (V) | 2.24 / 1.71 | 1.39 / 2.14 |
| comparator: decides 1 mV in (ns), errors | 0.68, 0 | 0.68, 0 |
| clock 2d + g (ns) / transfer (us) | 32.0 / 1.920 | 22.7 / 1.929 |

Not run at the crossings yet: passives against transistors, and the whole-modulator benches
(signoff/pending, crossings).

## Design choices and their reasons

- **Boser-Wooley loop, both integrators delaying** (a1 = 1/4, a2 = 1/2, c2 = 1/4): NTF =
  (1 - z^-1)^2, ideal SQNR 84.7 dB at -6 dBFS, integrator outputs within 0.68 and 0.52 FS
  (architecture section 1). One Cs1 serves input and DAC, so capacitor mismatch gives no gain error.
- **Bottom-plate sampling on delayed phases** (P1D, P2D): the top-plate switches open first, so
  the signal-dependent charge of the bottom-plate switches does not reach the summing node.
- **All switch nfets nfet_01v8_lvt, bootstrapped gates on the input, y1 and VREFP switches**: at
  ss_cold a plain transmission gate is off from 0.9 to 1.2 V (review R1). The bootstrap follows the
  capacitor's side for the VREFP switch, so its gate never rises VDD above the far side
  (doc/design-notes.md, note 9).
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

## Supply current

Whole modulator at tt, 1.8 V, 27 C, with IBIAS: 7.49 uA (mod_tt, schematic, `make run` on 2026-12-23; mean error 0 FS at -0.5 FS). Budget by block
(design benches above, tt): ota1 4.90, ota2 0.98, bias 1.24 (with IBIAS), clock generator and
DAC driver 0.58, comparator 0.03, bootstraps 0.02; the rest is the switches' gate charge.

## Main curve

![bitstream running mean and integrator outputs at tt](img/mod_tt.png)

`make run` (signoff sim signoff/ansa.toml mod_tt --corner tt, then measure/plot_mod.py): the
bitstream's running mean from cycle 32 for a DC input of -0.5 FS, and both integrators' outputs.

## Not yet done

The model (SNDR, noise from .noise), the decimator, the layout and extraction, and the planted
faults that need them are on `signoff/pending`.
