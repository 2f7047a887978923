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
| INP, INN | differential input, u = (INP - INN)/(VREFP - VREFN); input common mode (INP + INN)/2 within VCM +/- 0.1 V (it sets ota1's summing-node common mode at 2 VCM - (INP + INN)/2) |
| VREFP, VREFN | VCM +/- 0.4 V from the host |
| VCM | VDD/2 from the host |
| IBIAS | sinks 0.5 uA; works from its diode voltage up to VDD - 0.35 V |
| CLK | 256 kHz, 50 % duty |
| DOUT | v: valid from 1 us after CLK rises until the next rise |

## Results

From the CI run of commit e87e0b8 on a clean clone (`bash .ci/run` with an empty HOME,
2026-12-24, 8 cores, 1551 s). `signoff run signoff/ansa.toml` ended SIGNOFF OPEN (not signed off):
15 of 24 spec items met, every failing item on `signoff/pending`, the planted CMFB fault caught.
`signoff run signoff/int1.toml` ended SIGNOFF PASS: DRC, LVS and extraction of ota1, int1_sw and
int1_cap, both rows met at every corner on the extracted cells, the planted layout fault caught.
Only SIGNOFF PASS is signed off. The CI runs of commit f427afd on two cores and of e6ad989 on eight
gave the same figures in every row (their benches differ from e87e0b8's in comp, which no row
runs, and in how ota2_ac includes int2's wiring).

ota1, int1_sw and int1_cap are simulated from their extracted layouts in both configurations
(signoff's notes list every other cell as simulated from its SPICE netlist). So the ota1 rows,
int1_settling and every whole-modulator row below include the extracted first integrator; the
other blocks are schematic.

Whole modulator (`signoff/ansa.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 76.3052 | dB | ff_hot | 76.305 | 79.837 | met |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 78.5728 | deg | ff_hot | 78.573 | 81.097 | met |
| First integrator settles to 0.1% of a full-scale step within its 1.9 us integration phase, at every corner, extracted | at most 1.9 | 1.25654 | us | ss_hot | 0.95553 | 1.2565 | met |
| Second OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner | at least 55 | 74.2276 | deg | ff_hot | 74.228 | 76.911 | met |
| First OTA common-mode feedback loop phase margin, at every corner | at least 45 | 90.5485 | deg | ff_hot | 90.549 | 94.096 | met |
| Second OTA common-mode feedback loop phase margin, at every corner | at least 45 | 81.4928 | deg | ff_hot | 81.493 | 83.617 | met |
| After a supply ramp from 0 V, both OTAs' output common modes lie within 50 mV of VCM by the 32nd clock cycle, at every corner | at most 50 | 23.7195 | mV | ff_hot | 6.0974 | 23.72 | met |
| Whole modulator at typical: DC input at -0.5 of full scale, bitstream mean over 256 cycles within 0.02 of full scale, transistors | at most 0.02 | 0 | FS | tt | 0 | 0 | met |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, at every corner, transistors | at most 0.02 | 0.0046875 | FS | ff_hot | 0.003125 | 0.0046875 | met |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, in every mismatch sample, transistors | at most 0.02 | 0.0109375 | FS | tt sample 10 | 0.003125 | 0.010937 | met |
| Supply current of the whole modulator, with the bias current that it takes, at typical, 1.8 V and 27 C, transistors | at most 25 | 7.53319 | uA | tt | 7.53319 | 7.53319 | met |
| Stretch: supply current at most 15 uA at typical, transistors | at most 15 | 7.53319 | uA | tt | 7.53319 | 7.53319 | met (stretch) |
| SNDR from 20 Hz to 1 kHz for a -6 dBFS coherent tone near 300 Hz, at the worst corner, from the model; its noise is an estimate from .noise | at least 76 |  | dB |  |  |  | not measured |
| Stretch: SNDR of 84 dB from the model | at least 84 |  | dB |  |  |  | not measured (stretch) |
| The model's first-integrator rms output lies within 10% of the transistors' over the same run, at every corner | at most 10 |  | % |  |  |  | not measured |
| Self-checking decimator bench around the modulator model: failures | at most 0 |  | count |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  | count |  |  |  | not measured |
| Decimator through the kit's stock OpenROAD flow: routing violations | at most 0 |  | count |  |  |  | not measured |
| Decimator setup slack at the slow and the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator hold slack at the slow and the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DC input at +0.3 FS with its common mode at VCM - 0.1 V and VCM + 0.1 V: bitstream mean over 256 cycles within 0.02 FS, slow corners, transistors | at most 0.02 | 0.003125 | FS | ss_cold uicm=-0.1 | 0.003125 | 0.003125 | met |
| First integrator settles to 0.1 % within 1.9 us with the input common mode at VCM - 0.1 V and VCM + 0.1 V, slow corners | at most 1.9 | 1.43626 | us | ss_cold uicm=0.1 | 1.1318 | 1.4363 | met |
| Highest gate-source, gate-drain or drain-source voltage of any bootstrap device in the running modulator at the input's limits, at every corner | at most 1.98 | 2.30686 | V | ff_hot | 1.7963 | 2.3069 | missed |
| Bootstrap device voltages within 1.98 V at ss, -40 C and 1.98 V | at most 1.98 | 2.1588 | V | ss_cold vdd=1.98 | 2.1588 | 2.1588 | missed |
| Unquantised DC error at +0.3 FS, mean(v) + (y1 end - y1 start)/(a1 vref N) - u, at every corner, transistors | at most 0.02 | 0.000309948 | FS | ff_hot | 3.4973e-05 | 0.00030995 | met |
| Unquantised DC error at +0.3 FS in every mismatch sample, transistors | at most 0.02 | 0.00373331 | FS | tt sample 4 | 0.00058855 | 0.0037333 | met |

Drawn first integrator, extracted (`signoff/int1.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 76.3052 | dB | ff_hot | 76.305 | 79.837 | met |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 78.5728 | deg | ff_hot | 78.573 | 81.097 | met |

## Commands

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
It judges the benches against the locked limits in `signoff/ansa.limits.toml` and
`signoff/int1.limits.toml`. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that what fails is all on `signoff/pending`. It also needs ngspice, Magic, netgen and KLayout
(with its Python module, `$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, and Python with numpy,
scipy, matplotlib and pytest.

- Main job, the whole modulator at typical (mean error at -0.5 FS, supply current, and
  `doc/img/mod_tt.png`): `make run`
- Tests (the project's own measurement code): `make test`
- The drawn cells (ota1, int1_sw, int1_cap) into `build/gds`: `make layout`; their pictures in
  `doc/img`: `make plots`
- Sign-off, whole, as CI runs it: `make signoff`; one bench at one corner while designing:
  `make bench B=int1_settle C=ss_cold`
- The crossings of the ranges and ota1's offset over ten samples (long, outside CI):
  `make crossings`

CI is `.ci/run`: it installs the Python packages, runs `make test`, builds the layout, prints
`signoff/pending` and runs `signoff run` on `signoff/ansa.toml` and `signoff/int1.toml`.

CI's wall time on clean clones with an empty HOME: 1551 s (25.9 min) on this 8-core machine
(commit e87e0b8, 2026-12-24; 1446 s for e6ad989), and 5580 s (93.0 min) on two of its cores (`taskset -c 0,1 bash .ci/run`,
commit f427afd; `make crossings` ran on the other six cores during its first 16 min). signoff runs
one ngspice a core (`-j $(nproc)`). Most of the time goes to the 19 whole-modulator runs (about
6.5 CPU-min each on two cores) and the 8 settling runs (about 3.5); the per-run aims of 4 and 3
CPU-min are not met yet (signoff/pending, ci-time).

## Layout of the repository

- `cells/`: one leaf block a file (bias, ota1, ota2, int1_sw, int1_cap, int2_sw, int2_cap,
  comparator, clockgen, dacdrv), and the levels above (int1, int2, ansa_mod), included by decks.
- `layout/`: `draw_int1.py` draws ota1, int1_sw and int1_cap with klayout.db, all three in one script;
  `plot_cells.py` makes their pictures.
- `benches/`: plain ngspice decks, one for each row (ota1_ac, ota2_ac, int1_settle, mod_tt,
  mod_dc, startup, boot_stress) and design benches (bias_op, ron_sw, comp, clkgen), which CI does
  not run;
  `host.spice` is what the host gives the IP in every bench, `int_pair.spice` both integrators
  with their clocks for the settling bench, `int2_open.spice` int2 with its loops brought out for
  ota2_ac and comp.
- `measure/`: the bitstream measurements (post step of mod_tt and mod_dc) and the main job's plot.
- `signoff/`: the two configurations, the locked limits' copies and the pending list;
  `signoff/crossings/` the configuration for the crossings (not run by CI).
- `tests/`: pytest tests; `tests/faults/`: planted faults (patches).
- `doc/`: datasheet, sizing, design notes, review table (`design_review.rst`), pictures.
