# OTA sizing from the settling model

Worst corner for settling is 85 C: weak-inversion gm = Id/(n·UT) falls with temperature.
UT(85 C) = 30.9 mV, n ≈ 1.3, kT(85 C) = 4.94e-21 J. Bench figures come from
`signoff sim signoff/ansa.toml BENCH --corner CORNER`, schematic; "op" means that bench's
operating point (device gm/Id read from it). Currents come in 0.25 uA unit devices (`cells/bias.spice`).

## ota1 (int1: Cs1 = 1.0 pF, Ci1 = 4.0 pF per side, 1.9 us integration phase)

| step | equation | number |
|---|---|---|
| slew charge | Q = Cs1·ΔV·(1 + Cext/Ci1), ΔV = 0.8 V, Cext ≈ 0.3 pF | 0.86 pC per side |
| slew time | t_s = Q/(I_tail/2), I_tail = 2.5 uA | 0.69 us |
| feedback | β = Ci1/(Ci1 + Cs1 + Cin), Cin ≈ 0.05 pF | 0.79 |
| load | CL = Cext + Ci1(1 − β), Cext ≈ 0.15 pF (CMFB 0.12 pF, route) | 0.98 pF |
| gm | gm = Id/(n·UT) = 1.25 uA/(1.3 · 30.9 mV) | 31 uS |
| gm, bench | gm/Id = 23.1 at 1.22 uA (ota1_ac op, ss_hot) | 28 uS |
| τ | τ = CL/(β·gm) | 44 ns |
| τ, bench | 1/(2π·f_u), f_u = 3.18 MHz (p2 loop, ota1_ac, ss_hot) | 50 ns |
| 0.1 % | t = t_s + ln(1000)·τ = 0.69 + 6.9 · 0.050 | 1.03 us < 1.9 us |
| with switches | + 6.9·τ_sw, τ_sw ≤ 2 · 50 kΩ · 0.8 pF (architecture section 3 Ron bound) | 1.59 us |

Lowest tail: t ∝ 1/I_tail for both terms. With the switch term, I_tail = 2.0 uA gives 1.84 us
(3 % margin), 2.25 uA 1.70 us, 2.5 uA 1.59 us (0.3 us left for the p2d jump and 2d + g ≤ 50 ns);
1.5 uA gives 2.27 us and fails. Kept: tail 2.5 uA, pfet sources 2 × 2.5 uA (= I_tail, so no
branch starves when the pair is fully steered), output branches 2 × 1.25 uA: 5.0 uA.
Bench: ota1_idd_ua = 4.90 (tt), 4.72 (ss_cold), 4.85 (ss_hot), 4.99 (ff_hot) from ota1_ac's op.

Leak: 1 − α = (Cs1/Ci1)/(A0 + 1 + Cs1/Ci1) ≈ 0.25/A0. A0 = 77.4 dB = 7400 (ota1_ac, ss_hot, the
lowest corner) gives 3.4e-5; at the row's 55 dB it is 4.4e-4. Both sit far inside the band edge
π/OSR = 0.0245, so the integrator's NTF zero moves by nothing that matters in band.

Noise at 85 C, differential, in band (20 Hz to 1 kHz = fs/(2·OSR)):
- kT/C: 4kT/(Cs1·OSR) = 4 · 4.94e-21/(1 pF · 128) = 1.5e-10 V².
- ota1 thermal: S_in = 2 · 2nkT/gm · 1.5 (sources and sinks add about 50 %, architecture
  section 5) = 1.4e-15 V²/Hz; sampled at the end of p2 with ENBW = 1/(4τ) = 5.0 MHz and folded
  into the band by 1/OSR: 1.4e-15 · 5.0e6/128 = 5e-11 V², a third of kT/C. (An estimate; the
  noise figures for the model come from `.noise`, later work.)
- 1/f: pair 48 um² each, sources 10 units of 0.8/10 and sinks 5 units of 0.5/20 per side in
  strong inversion (gm/Id 5.2 to 7.3 over the corners, ota1_ac op), long L; to be read from `.noise`.

Pair and tail at ss_cold (ota1_ac op): pair gm/Id 32 (weak inversion); tail node 0.30 V against
a tail VDSAT of 0.22 V; pfet sources VSD 0.29 V against VDSAT 0.23 V; sinks VDS 0.31 V against 0.22 V.

## ota2 (int2: Cs2 = 0.4 pF, Cd2 = 0.2 pF, Ci2 = 0.8 pF per side)

int2's errors reach the output shaped by the loop (first order at least: in-band power × (π/OSR)²/3
= 2e-4), so int2 settles to 1 % (4.6 τ), not 0.1 %.

| step | equation | number |
|---|---|---|
| slew charge | Q = (Cs2·Δy1 + Cd2·0.4 V)(1 + Cext/Ci2), Δy1 ≤ 0.32 V per side, Cext ≈ 0.17 pF | 0.25 pC |
| slew time | Q/(I_tail/2), I_tail = 0.5 uA | 1.01 us |
| feedback | β = Ci2/(Ci2 + Cs2 + Cd2 + Cin) | 0.56 |
| load | CL = Cext + Ci2(1 − β) (Cext: comparator, CMFB, 2 · 44 fF differential cap) | 0.52 pF |
| gm, bench | gm/Id = 23.7 at 0.245 uA (ota2_ac op, ss_hot) | 5.8 uS |
| τ | CL/(β·gm) = 0.52 pF/(0.56 · 5.8 uS) | 159 ns |
| τ, bench | 1/(2π·0.852 MHz) (p2 loop, ota2_ac, ss_hot, 37 fF CMFB sense caps) | 187 ns |
| 1 % | 1.01 + 4.6 · 0.187 | 1.87 us < 1.9 us |
| τ, bench | 1/(2π·0.788 MHz) (p2 loop, ota2_ac, ss_hot, 80 fF sense caps, the cell as it stands) | 202 ns |
| 1 % | 1.01 + 4.6 · 0.202 | 1.94 us: 2 % over the 1.9 us phase |

The sense caps went from 37 to 80 fF to hold ota2's output common mode through P1 at ff_hot
(doc/design-notes.md); int2 now reaches 1 % about 40 ns after P2 ends, by this arithmetic, at
ss_hot. int2's error is shaped by the loop; its effect on SNDR comes with the model (pending),
and a 0.75 uA tail (3 units) is the fix if it matters there.

0.5 uA is the lowest tail in 0.25 uA units (0.25 uA would take 3.7 us). Sources 2 × 0.5 uA, output
branches 2 × 0.25 uA: 1.0 uA. Bench: ota2_idd_ua = 0.98 (tt), 0.94 (ss_cold), 0.97 (ss_hot), 1.00
(ff_hot). Leak: 0.5/A0 = 0.5/7500 = 6.7e-5 (A0 = 77.5 dB, ota2_ac, ss_hot).

Hold phase (β ≈ 1, only the comparator as load): without the differential cap the loop crossed
at 19 MHz with 45° (ota2_ac, tt); 2 × 22 fF between the outputs brings it to 5.7 to 8.0 MHz and
69.8 to 73.3° (ota2_ac, every corner); 2 × 55 fF gave 76 to 80° but τ = 234 ns (1 % at 2.1 us).

## Bias

IBIAS 0.5 uA + three 0.25 uA branches = 1.25 uA. Bench: ibias_total_ua = 1.24 (tt), 1.18
(ss_cold), 1.21 (ss_hot), 1.25 (ff_hot) (bias_op).
