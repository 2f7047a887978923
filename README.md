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

RESULTS_TABLE

## Commands

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`):
it judges the benches against the locked limits in `signoff/ansa.limits.toml`. Only its last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails is all on `signoff/pending`.
It also needs ngspice and the SKY130 kit under `$PDK_ROOT`, and Python with numpy, scipy,
matplotlib and pytest.

- Main job, the whole modulator at typical (mean error at -0.5 FS, supply current, and
  `docs/img/mod_tt.png`, the bitstream's running mean and both integrator outputs):

      make run

- Tests (the project's own: measurement code):

      make test

- Sign-off, whole, as CI runs it: `make signoff`; one bench at one corner while designing:
  `make bench B=int1_settle C=ss_cold`. CI is `.ci/run` (installs the Python packages, runs
  `make test`, prints `signoff/pending`, runs `signoff run` on each configuration in signoff/).

CI_TIME

## Layout of the repository

- `cells/`: one leaf block a file (bias, ota1, ota2, int1_sw, int1_cap, int2_sw, int2_cap,
  comparator, clockgen, dacdrv), and the levels above (int1, int2, ansa_mod), included by decks.
- `benches/`: plain ngspice decks, one for each row (ota1_ac, ota2_ac, int1_settle, mod_tt,
  mod_dc, startup) and design benches (bias_op, ron_sw, comp, clkgen); `host.spice` is what the
  host gives the IP in every bench.
- `measure/`: the bitstream measurement (post step of mod_tt and mod_dc) and the main job's plot.
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `tests/`: pytest tests; `tests/faults/`: planted faults (patches).
- `docs/`: sizing (`sizing.md`), design notes, review table, datasheet figures.
