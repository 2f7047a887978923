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

From the CI run of commit b21cb67 on a clean clone (`bash .ci/run` with an empty HOME, 8 cores,
2026-12-24). `signoff run signoff/ansa.toml` ended SIGNOFF FAIL in that run, for two reasons
that the next commit mends in `signoff/pending` (it also moves the staircase's rows to the head
of the project's rows in `signoff/ansa.toml`; no deck or cell changes): the stress row boot_stress_ramp, new in
that commit, missed with no pending row, and the pending row on the step-error goal was stale (the
goal is now met). Every other failing item was on pending. `signoff run signoff/int1.toml` stopped
the script there (`set -e`), so it was run by hand in the same clone and ended SIGNOFF PASS int1:
6 passed; not applicable: lef, rebuilt, goals. Only SIGNOFF PASS is signed off. The last column
says what was simulated: extracted (ota1, int1_sw and int1_cap from their layouts, the rest
schematic), schematic, model or logic. signoff's own wording in a models configuration is "met on
the schematic" for both. The datasheet has the same tables with the model's parameters a corner.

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


Unmet, on `signoff/pending` with their figures: the bootstrap stress at 1.98 V (boot_stress,
boot_stress_cold_high and boot_stress_ramp; design note 44), the 84 dB stretch, the CI time aims,
and ota1's offset budget.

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

CI is `.ci/run`: it checks the tools, installs the Python packages, runs `make test` (which
builds the layout first), prints `signoff/pending` and runs `signoff run` on `signoff/ansa.toml` and
`signoff/int1.toml`, one ngspice a core (`-j $(nproc)`).

CI's wall time on a clean clone with an empty HOME, commit b21cb67, 8 cores, 2026-12-24: 5848 s
(97.5 min) from the start of `.ci/run` to the end of `signoff run signoff/ansa.toml`, and 32 s for
`signoff/int1.toml`, run by hand after it. That is over the 25 min aimed at on eight cores and over
the 30 min that the guide allows there, but within the 120 min that CI allows. The two-core time
was not measured: at about 600 CPU-min a whole run would take about 300 min on two cores, against
85 min aimed at (signoff/pending, ci-time). The last measured two-core time is 7494 s, commit
187a89a. The machine of that run printed 20 million Python additions in about 4.6 s of CPU, and a
whole-modulator run on it took 12 to 19 CPU-min against about 6.5 on 2026-12-23; the cause of
that difference is not found.

Ledger of the CI run above (minutes from each run's start to its end, one ngspice a core, so about
its CPU-min; the eight cores were all busy for most of the run):

| bench | runs | CPU-min | a run |
|---|---|---|---|
| mod_dc (four corners, ten samples, four input common modes) | 18 | 337.6 | 18.8 |
| int1_settle | 8 | 62.7 | 7.8 |
| model_agree (characterisation, model, transistors at reltol 1e-4) | 4 | 56.7 | 14.2 |
| boot_stress | 5 | 32.0 | 6.4 |
| mod_stair (ff_hot, reltol 1e-4) | 1 | 25.3 | 25.3 |
| mod_tt | 1 | 17.1 | 17.1 |
| model_sndr | 4 | 14.0 | 3.5 |
| startup | 4 | 13.8 | 3.4 |
| dec_flow, dec_bench, dec_reset | 3 | 6.3 | |
| ota1_ac, ota2_ac | 8 | 0.7 | 0.1 |
| faults: cmfb_refs_swapped (startup), ota1_tail_3units (model_sndr), comb_delay | 9 | 23.6 | |
| int1.toml (DRC, LVS, extraction, ota1_ac, ci1_unit_open) | | about 1 | |
| total | | about 591 | |

The switch change (design review R25) is the circuit change that pays for the staircase: a
whole-modulator run at tt on the schematic took 752 CPU-s with the new switches against 1,019
with the old, side by side on 2026-12-24 (0.74). The staircase started late and was the last
run to finish.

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
