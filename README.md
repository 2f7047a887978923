# Ansa

Ansa is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130, delivered as IP for a microcontroller's housekeeping ADC: a 1 kHz band at a 256 kHz clock
(OSR 128), aiming at an SNDR of 76 dB or more on at most 25 uA from 1.8 V (1.62 to 1.98 V,
-40 to 85 C). Hand-written SPICE on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
cap_mim_m3_1, simulated in ngspice; the first integrator is drawn and simulated extracted. A
real-number SystemVerilog model, characterised on the transistors at each corner, gives the SNDR,
and a synthesisable sinc3 decimator by 128 goes through the stock OpenROAD flow on sky130hd.
`doc/datasheet.md` is the user's document.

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

The ports, operating conditions and how to drive the IP are in `doc/datasheet.md`.

## Results

From the CI run of commit 187a89a (2 cores, 2026-12-24, 7494 s) on a clean clone (`taskset -c 0,1 bash .ci/run` with an empty HOME).
`signoff run signoff/ansa.toml` ended SIGNOFF OPEN ansa: 2 passed; open: spec, goals; not applicable: logic, liberty, arcs, reference, rebuilt. `signoff run signoff/int1.toml` ended
SIGNOFF PASS int1: 6 passed; not applicable: lef, rebuilt, goals; run again with `--release` on 2026-12-24 it ended SIGNOFF PASS (DRC, LVS,
extraction, both rows at every corner, the layout fault caught). `--release` was not run on
`signoff/ansa.toml`: a whole run takes as long as CI, and its open rows (below) fail a release.
Only SIGNOFF PASS is signed off. The last column says what was simulated: extracted (ota1,
int1_sw and int1_cap from their layouts, the rest schematic), schematic, model or logic. The
datasheet has the same tables with the model's parameters a corner.

Since that run, model_agree's transistor run is at reltol 1e-4 over 16 + 64 cycles (design
review R28). `signoff sim` runs of 2026-12-24 on 8 cores gave int1_rms_error_pct 0.24 % (ss_cold),
2.78 % (ss_hot), 5.02 % (ff_hot) and step_error_pct 13.38, 10.91 and 9.94 % against its 10 % goal,
with a comparator since withdrawn (design note 41); with the landed comparator 0.41 % and 7.18 %
at tt, 3.95 % and 9.71 % at ff_hot. The table's model_agree rows are from the older deck. No whole
CI run of this commit was timed: a run of 3174bee on 8 cores was stopped after 31 min, when its
whole-modulator runs with that comparator were about to time out.

Whole modulator (`signoff/ansa.toml`):

| Row | Limit | Worst | Unit | Where | Range | Status | Simulated |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 76.305 | dB | ff_hot | 76.305 to 79.837 | met | extracted |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 78.573 | deg | ff_hot | 78.573 to 81.097 | met | extracted |
| First integrator settles to 0.1% of a full-scale step within its 1.9 us integration phase, at every corner, extracted | at most 1.9 | 1.2565 | us | ss_hot | 0.95553 to 1.2565 | met | extracted |
| Second OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner | at least 55 | 74.228 | deg | ff_hot | 74.228 to 76.911 | met | schematic |
| First OTA common-mode feedback loop phase margin, at every corner | at least 45 | 90.549 | deg | ff_hot | 90.549 to 94.096 | met | extracted |
| Second OTA common-mode feedback loop phase margin, at every corner | at least 45 | 81.493 | deg | ff_hot | 81.493 to 83.617 | met | schematic |
| After a supply ramp from 0 V, both OTAs' output common modes lie within 50 mV of VCM by the 32nd clock cycle, at every corner | at most 50 | 23.72 | mV | ff_hot | 6.0974 to 23.72 | met | extracted |
| Whole modulator at typical: DC input at -0.5 of full scale, bitstream mean over 256 cycles within 0.02 of full scale, transistors | at most 0.02 | 0 | FS | tt | 0 | met | extracted |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, at every corner, transistors | at most 0.02 | 0.0046875 | FS | tt | 0.003125 to 0.0046875 | met | extracted |
| DC input at 0.3 of full scale: bitstream mean over 256 cycles within 0.02 of full scale, untrimmed, in every mismatch sample, transistors | at most 0.02 | 0.010937 | FS | tt sample 10 | 0.003125 to 0.010937 | met | extracted |
| Supply current of the whole modulator, with the bias current that it takes, at typical, 1.8 V and 27 C, transistors | at most 25 | 7.5315 | uA | tt | 7.5315 | met | extracted |
| Stretch: supply current at most 15 uA at typical, transistors | at most 15 | 7.5315 | uA | tt | 7.5315 | met (stretch) | extracted |
| SNDR from 20 Hz to 1 kHz for a -6 dBFS coherent tone near 300 Hz, at the worst corner, from the model; its noise is an estimate from .noise | at least 76 | 80.98 | dB | ff_hot | 80.98 to 82.47 | met | model |
| Stretch: SNDR of 84 dB from the model | at least 84 | 80.98 | dB | ff_hot | 80.98 to 82.47 | missed (stretch) | model |
| The model's first-integrator rms output lies within 10% of the transistors' over the same run, at every corner | at most 10 | 0.859 | % | ff_hot | 0.118 to 0.859 | met | model and extracted |
| Self-checking decimator bench around the modulator model: failures | at most 0 | 0 | count | tt | 0 | met | logic |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | count | tt | 0 | met | logic |
| Decimator through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 | count | tt | 0 | met | logic |
| Decimator setup slack at the slow and the fast corner with a 5% derate | at least 0 | 953.12 | ns | tt | 953.12 | met | logic |
| Decimator hold slack at the slow and the fast corner with a 5% derate | at least 0 | 0.27191 | ns | tt | 0.27191 | met | logic |
| DC input at +0.3 FS with its common mode at VCM - 0.1 V and VCM + 0.1 V: bitstream mean over 256 cycles within 0.02 FS, slow corners, transistors | at most 0.02 | 0.0046875 | FS | ss_cold uicm=0.1 | 0.003125 to 0.0046875 | met | extracted |
| First integrator settles to 0.1 % within 1.9 us with the input common mode at VCM - 0.1 V and VCM + 0.1 V, slow corners | at most 1.9 | 1.4363 | us | ss_cold uicm=0.1 | 1.1318 to 1.4363 | met | extracted |
| Highest gate-source, gate-drain or drain-source voltage of any bootstrap device in the running modulator at the input's limits, at every corner | at most 1.98 | 2.3069 | V | ff_hot | 1.7963 to 2.3069 | missed | extracted |
| Bootstrap device voltages within 1.98 V at ss, -40 C and 1.98 V | at most 1.98 | 2.1588 | V | ss_cold vdd=1.98 | 2.1588 | missed | extracted |
| Comparator decisions against y2 held before the clock edge, more than 20 mV from the comparator's own threshold, over the 256 measured cycles at +0.3 FS, at every corner | at most 0 | 0 | count | tt | 0 | met | extracted |
| Comparator decisions against y2 more than 20 mV from the comparator's own threshold, in every mismatch sample | at most 0 | 0 | count | tt sample 1 | 0 | met | extracted |
| Unquantised DC error at +0.3 FS, mean(v) + (y1 end - y1 start)/(a1 vref N) - u, at every corner, transistors | at most 0.02 | 0.00046549 | FS | tt | 8.2264e-07 to 0.00046549 | met | extracted |
| Unquantised DC error at +0.3 FS in every mismatch sample, transistors | at most 0.02 | 0.0038645 | FS | tt sample 4 | 0.00042181 to 0.0038645 | met | extracted |
| The model's one-cycle residual of int1, fed the transistors' own y1, u and v, against the transistors' residual, as a share of its rms, at every corner | at most 10 | 42.54 | % | tt | 13.61 to 42.54 | missed (stretch) | model and extracted |

Drawn first integrator (`signoff/int1.toml`):

| Row | Limit | Worst | Unit | Where | Range | Status | Simulated |
|---|---|---|---|---|---|---|---|
| First OTA differential DC gain, at every corner, extracted transistors | at least 55 | 76.305 | dB | ff_hot | 76.305 to 79.837 | met | extracted |
| First OTA phase margin with its switched-capacitor load, worse of the two phases, at every corner, extracted | at least 55 | 78.573 | deg | ff_hot | 78.573 to 81.097 | met | extracted |


Unmet, on `signoff/pending` with their figures: the bootstrap stress at 1.98 V (boot_stress,
boot_stress_cold_high), the goal on the model's one-cycle residual (model_step_error, 10 %), the
84 dB stretch, the CI time aims, and ota1's offset budget.

## Commands

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`).
It judges the benches against the locked limits in `signoff/ansa.limits.toml` and
`signoff/int1.limits.toml`. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that what fails is all on `signoff/pending`. It also needs ngspice, Magic, netgen and KLayout
(with its Python module, `$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, Icarus Verilog
(`iverilog`, `vvp`), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`
(platform sky130hd), and Python with numpy, scipy, matplotlib and pytest.

- Main job, the whole modulator at typical (mean error at -0.5 FS, supply current, and
  `doc/img/mod_tt.png`): `make run`
- Tests (measurement code, the spectrum code, the model, the drawn cells' extractions; it runs
  `make layout` first): `make test`
- The drawn cells (ota1, int1_sw, int1_cap) into `build/gds`, extracted into `build/extracted`: `make layout`
- The model's SNDR against input level at the worst corner (`WORST=ff_hot`, outside CI):
  `make sweep`; every picture of the datasheet into `doc/img`: `make plots`
- Sign-off, whole, as CI runs it: `make signoff`; one bench at one corner while designing:
  `make bench B=int1_settle C=ss_cold`
- The crossings of the ranges and ota1's offset over ten samples (long, outside CI):
  `make crossings`
- The DC staircase at ff_hot and tt, the static linearity (CI runs it at ff_hot): `make stair`

CI is `.ci/run`: it checks the tools, installs the Python packages, builds the layout, runs
`make test`, prints `signoff/pending` and runs `signoff run` on `signoff/ansa.toml` and
`signoff/int1.toml`, one ngspice a core (`-j $(nproc)`).

CI's wall time on a clean clone with an empty HOME: 7494 s (124.9 min) on two cores (`taskset -c 0,1
bash .ci/run`, commit 187a89a, 2026-12-24), over the 100 min aimed at and over the 120 min that
CI allows. On eight cores the spec check of commit f2831ed (the same decks, with the earlier count
of decisions against y2 in the post step) took 1612 s alone; that run was stopped during its faults, so a whole run is estimated at about 34 min, over the 30 min aimed at. Most of the time goes to the 23 whole-modulator runs (about
400 s each on two cores: mod_tt, mod_dc at four corners, ten samples and four input common modes,
and model_agree's transistor runs) and the 8 settling runs (about 200 s). The per-run aims (4 and
3 CPU-min) and the time aims are not met (signoff/pending, ci-time; design notes 33, 34, 36, 39).

## Layout of the repository

- `cells/`: one leaf block a file (bias, ota1, ota2, int1_sw, int1_cap, int2_sw, int2_cap,
  comparator, clockgen, dacdrv), and the levels above (int1, int2, ansa_mod), included by decks.
- `layout/`: one klayout.db script a drawn cell (`ota1.py`, `int1_sw.py`, `int1_cap.py`) on the
  device primitives of `primitives.py`, each reading its sizes from the cell's schematic;
  `plot_cells.py` makes their pictures. `make layout` draws them into `build/gds` and extracts
  them into `build/extracted` for `tests/test_layout.py`.
- `benches/`: plain ngspice decks, one for each row and the design benches (bias_op, ron_sw,
  comp, clkgen), with `host.spice` (what the host gives the IP) and the shared bodies; the
  decimator's Icarus benches and `dec_sim.sh`. `doc/benches.md` describes each.
- `model/`: the real-number model (`ansa_model.sv`), its runner, its characterisation
  (`characterise.py` with the decks `char_int.sp` and `char_noise.sp`) and the command benches
  model_sndr, model_agree and model_sweep.
- `rtl/`: the sinc3 decimator; `flow/`: its configuration, constraints and script for the stock
  OpenROAD flow.
- `measure/`: the bitstream measurements, the spectrum and SNDR code, and the plots.
- `signoff/`: the two configurations, the locked limits' copies and the pending list;
  `signoff/crossings/` the configuration for the crossings (not run by CI).
- `tests/`: pytest tests; `tests/faults/`: planted faults (patches).
- `doc/`: datasheet, cell design and sizing, benches, design notes, review table
  (`design_review.rst`), pictures.
