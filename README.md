# Ansa

Ansa is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130, delivered as IP for a microcontroller's housekeeping ADC: a 1 kHz band at a 256 kHz clock
(OSR 128), aiming at an SNDR of 76 dB or more on at most 25 uA from 1.8 V (1.62 to 1.98 V,
-40 to 85 C). Hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
cap_mim_m3_1, simulated in ngspice; the decimator (sinc3 by 128) and the real-number model follow.

```
             +------------------- int1 -------------------+   +---------------- int2 ---------------+
INP,INN --R--| int1_sw --- int1_cap (Cs1 1 pF, Ci1 4 pF) --|-y1-| int2_sw --- int2_cap (Cs2, Cd2, Ci2)|-y2-+
VREFP,VREFN -|   (bootstrapped TGs)        ota1 (SC CMFB)  |   |   (bootstrapped TGs)  ota2 (SC CMFB) |    |
             +---------------------^----------------------+   +------------------^------------------+    |
                                   | DP DPB DN DNB                                 |                       |
CLK -> clockgen -> P1 P1D P2 P2D ->+--------- dacdrv <- Q,QB <- comparator (StrongARM + SR latch) <------+
IBIAS -> bias -> VBN VBNC VBP VBPC (both OTAs)                       DOUT <-+
```

Loop (architecture section 1): y1[n+1] = y1[n] + (u - v)/4, y2[n+1] = y2[n] + y1[n]/2 - v/4,
v = sign(y2); NTF = (1 - z^-1)^2. Full scale is VREFP - VREFN = 0.8 V differential around VCM.

## Ports of `ansa_mod` (cells/ansa_mod.spice)

| port | what |
|---|---|
| VDD, VSS | 1.62 to 1.98 V |
| INP, INN | differential input, u = (INP - INN)/(VREFP - VREFN); input common mode (INP + INN)/2 within VCM +/- 0.1 V (issue 4, case 2: it sets ota1's summing-node common mode at 2 VCM - (INP + INN)/2) |
| VREFP, VREFN | VCM +/- 0.4 V from the host |
| VCM | VDD/2 from the host |
| IBIAS | sinks 0.5 uA; works from its diode voltage up to VDD - 0.35 V |
| CLK | 256 kHz, 50 % duty |
| DOUT | v: valid from 1 us after CLK rises until the next rise |

## Results

From the CI run of commit 06150e2 on a clean clone (`bash .ci/run`, 2026-12-23, 8 cores; the run of 3512bca gave the same table):
`signoff run signoff/ansa.toml` ended SIGNOFF OPEN (not signed off): 13 of 20 spec items met,
every failing item on `signoff/pending`, the planted fault caught. Only SIGNOFF PASS is signed
off. Every figure is from the **schematic** (transistors, estimated wire loads); rows that the
specification asks on the extracted integrator are met on the schematic only until the layout
lands. The table is signoff's spec/table.md of that run.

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

## Commands

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`):
it judges the benches against the locked limits in `signoff/ansa.limits.toml`. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails is all on `signoff/pending`.
It also needs ngspice and the SKY130 kit under `$PDK_ROOT`, and Python with numpy, scipy,
matplotlib and pytest.

- Main job, the whole modulator at typical (mean error at -0.5 FS, supply current, and
  `doc/img/mod_tt.png`, the bitstream's running mean and both integrator outputs):

      make run

- Tests (the project's own: measurement code):

      make test

- Sign-off, whole, as CI runs it: `make signoff`; one bench at one corner while designing:
  `make bench B=int1_settle C=ss_cold`. CI is `.ci/run` (installs the Python packages, runs
  `make test`, prints `signoff/pending`, runs `signoff run` on each configuration in signoff/).

CI's wall time: 2379 s (39.7 min) on this 8-core machine (commit 06150e2, 2026-12-23; 2489 s for 3512bca), over the 30 min
aimed at; most of it is 19 whole-modulator transients of 6 to 11 min each and 8 settling runs of
8 to 12 min, run 8 side by side. A 2-core machine would need about 140 min: over CI's 120.

## Layout of the repository

- `cells/`: one leaf block a file (bias, ota1, ota2, int1_sw, int1_cap, int2_sw, int2_cap,
  comparator, clockgen, dacdrv), and the levels above (int1, int2, ansa_mod), included by decks.
- `benches/`: plain ngspice decks, one for each row (ota1_ac, ota2_ac, int1_settle, mod_tt,
  mod_dc, startup) and design benches (bias_op, ron_sw, comp, clkgen); `host.spice` is what the
  host gives the IP in every bench.
- `measure/`: the bitstream measurement (post step of mod_tt and mod_dc) and the main job's plot.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/`: pytest tests; `tests/faults/`: planted faults (patches).
- `docs/`: datasheet (`datasheet.md`), sizing (`sizing.md`), design notes, review table
  (`review.md`), the datasheet's plot; `doc/design_review.rst`: the second review's cases (issue 4).
