# Cell design and sizing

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

## Unit devices

Every mirror in bias, ota1 and ota2 is built from equal unit devices at 0.25 uA each, one W and L
for each family (design note 1).

| unit | device | W/L (um) | Id per unit W/L | gm/Id over the corners |
|---|---|---|---|---|
| UN | nfet_01v8_lvt | 0.5/20 | 10 uA | 5.2 to 7.3 (strong inversion) |
| UP | pfet_01v8 | 0.8/10 | 3.1 uA | 5.4 to 7.1 (strong inversion) |
| UC | cascode, either type | 0.8/1 | | weak to moderate inversion |

## Bias

IBIAS (0.5 uA, sunk from the host's pfet mirror) sets a single nfet diode of two UN units, VBN.
Three branches of 0.25 uA copy it into VBP (a pfet diode) and into the cascode references VBNC and
VBPC. Each cascode reference is a diode-connected UC replica over a triode device that shares its
gate, so each branch holds one diode and no diode stacks on another. There is no self-biased loop,
and every current is a copy of IBIAS. The triode devices set the VDS of the OTA sinks and the VSD
of the OTA pfet sources about 0.1 V above VDSAT (L = 45 for the nfet, L = 24 for the pfet). The
OTA cascodes run at the replica's current density, so they pass that headroom on.

V(IBIAS) is the diode's VGS plus about 5 mV, 0.7 to 0.8 V. That is far below VDD - 0.35 V, so the
host's mirror stays saturated over the whole compliance range.

IBIAS 0.5 uA + three 0.25 uA branches = 1.25 uA. Bench: ibias_total_ua = 1.24 (tt), 1.18
(ss_cold), 1.21 (ss_hot), 1.25 (ff_hot) (bias_op).

## OTA topology

ota1 and ota2 are folded cascodes with an lvt nfet input pair, pfet sources, pfet and nfet
cascodes, nfet sinks and a switched-capacitor CMFB. OUTP rises when INP - INN rises. The pfet
sources carry the tail current on each side, so a fully steered pair takes one side's whole source
current and never more. The cascodes' short L keeps the fold-node pole high, and the sinks' long L
gives low 1/f noise and a high output resistance.

| item | ota1 | ota2 |
|---|---|---|
| input pair W/L | 48/1 (at least 40 um^2 for 1/f noise and offset) | 16/1 (int1's gain shapes int2's noise and offset) |
| pair gm/Id | 27 at tt, 23 at 85 C | 28 at tt, 23 at 85 C |
| tail, sources a side, sinks a side | 10, 10 and 5 units | 2, 2 and 1 units |
| sense caps (output to CTRLF) | 6 x 6 um, about 80 fF | 6 x 6 um, about 80 fF |
| refresh caps | 4 x 4 um, about 37 fF | 3 x 3 um, about 22 fF |
| CM division at the sink gates | about 4 | about 1.3 |

ota1's wide pair keeps VGS near 0.51 V at ss_cold, so the tail keeps about 0.3 V of VDS with the
inputs at VCM = 0.81 V. ota2's pair runs at a lower VGS than ota1's, so its tail stays saturated at ss_cold too.

In P1 the refresh caps take VCM on their bottom plates and VBN on their top plates. In P2 they sit
across the sense caps, so CTRLF settles to VBN + (output CM - VCM). The refresh caps are about half
the sense caps, so the CM error falls by about a third each clock cycle. The refresh switches are
small transmission gates (lvt nfet 0.5/0.5, pfet 0.5/0.5). Even their Ron near VCM at ss_cold
(hundreds of kohm) settles tens of fF well within a phase, and the small size keeps the charge
injected onto CTRLF small. In ota1 the division at the sink gates leaves the CM loop ample DC gain
and a crossing well below the differential loop. ota2's sense caps were raised from 37 to 80 fF
(design note 21).

CTRLF (the CMFB's output) and CTRLG (the sink gates) are separate ports. int1.spice and int2.spice
join them, and ota1_ac and ota2_ac break the common-mode loop there. ota2's two 22 fF hold-phase
caps sit antiparallel between the outputs, so both outputs see the same plate parasitics.

## Integrators

int1 (ota1, int1_sw, int1_cap) and int2 (ota2, int2_sw, int2_cap) are levels above the leaf cells.
The decks include them and they are never listed as cells. They are wired as architecture section 1:

    y1[n+1] = y1[n] + a1 (u[n] - v[n]),          a1 = Cs1/Ci1 = 1/4
    y2[n+1] = y2[n] + a2 y1[n] - c2 v[n],         a2 = Cs2/Ci2 = 1/2, c2 = Cd2/Ci2 = 1/4

Cs1P samples INP on its bottom plate (P1D) against VCM on its top plate (P1). In P2 its top plate
goes to the summing node XP and its bottom plate to VREFP (DP, v = +1) or VREFN (DN), so Y1P moves
by a1 (V(INP) - Vref). XP is ota1's inverting input, and Ci1P closes XP to Y1P. In int2, Cs2P
samples Y1P on its bottom plate (P1D), which goes to VCM in P2D. Cd2P rests at VCM (P1D) and goes
to VREFP (DP) or VREFN (DN). Both top plates share C2PT, which is at VCM in P1 and on the summing
node X2P in P2.

| capacitor | int1 | int2 | top plate | bottom plate |
|---|---|---|---|---|
| Cs | 1.0 pF a side, 5 units | 0.4 pF a side, 2 units | summing-node side | input or y1 |
| Cd | none | 0.2 pF a side, 1 unit | shared with Cs2 | DAC (D2PB, D2NB) |
| Ci | 4.0 pF a side, 20 units | 0.8 pF a side, 4 units | summing node | OTA output |

The unit is a 10 x 10 um cap_mim_m3_1 of about 0.2 pF (2 fF/um^2 plus the edge), the smallest
whose edge share stays small. Its top plate (the first terminal, capm and met4) faces the summing
node, and its bottom plate (met3, the larger parasitic to the substrate) faces the driven side.
The coefficients are ratios of unit counts, so they hold to the units' matching. 1 pF a side keeps
kT/C at 1.5e-10 V^2 in band. int2's noise is shaped by int1's gain, so its caps are the smallest
that give c2 a whole unit. int1_cap is drawn as a common-centroid array of its 50 units in a ring
of dummy units, which are in the layout only.

Wire loads between the leaf cells are estimated at 1 fF per 10 um of planned route (at least
2 fF), in the integrators and at the top level.

## Switches

The input (or y1) and VREFP switches are bootstrapped transmission gates, because a plain gate is
off from about 0.9 to 1.2 V at ss_cold (R1) and VREFP reaches 1.21 V there. VCM, VREFN and the
summing nodes use plain lvt nfets. The sizes come from ron_sw. Each bootstrap follows its source
side, which is the input for a sampling switch and the capacitor's bottom plate for a reference
switch (design note 9). Its internal nodes are named after it (xbip_g). The 4 x 4 um bootstrap cap
boosts the gate by about 0.75 VDD.

| int1_sw switch | devices | closed in | connects |
|---|---|---|---|
| input | XBIP, XBIN | P1D | INP to CSPB, INN to CSNB |
| bottom-plate reset | XMZP1/2, XMZN1/2 | P1 before P1D | CSPB, CSNB to VCM |
| top plates | XMCP, XMCN | P1 | CSPT, CSNT to VCM |
| summing nodes | XMXP, XMXN | P2 | CSPT to XP, CSNT to XN |
| VREFP | XBRP (DP), XBRN (DN) | P2D | CSPB or CSNB to VREFP |
| VREFN | XMRNP (DN), XMRNN (DP) | P2D | CSPB or CSNB to VREFN |

| int2_sw switch | devices | closed in | connects |
|---|---|---|---|
| y1 sampling | XBYP, XBYN | P1D | Y1P to C2PB, Y1N to C2NB |
| Cd2 reset | XMDCP, XMDCN | P1D | D2PB, D2NB to VCM |
| Cs2 reset | XMSCP, XMSCN | P2D | C2PB, C2NB to VCM |
| top plates | XMCP, XMCN | P1 | C2PT, C2NT to VCM |
| summing nodes | XMXP, XMXN | P2 | C2PT to X2P, C2NT to X2N |
| VREFP | XBRP (DP), XBRN (DN) | P2D | D2PB or D2NB to VREFP |
| VREFN | XMRNP (DN), XMRNN (DP) | P2D | D2PB or D2NB to VREFN |

The bottom-plate reset makes the input switch close onto a plate at most 0.42 V away, so its
boosted gate stays within 1.98 V of both sides (R12, design note 25). VREFN is 0.41 V at ss_cold,
where its nfet sees Vgs = 1.2 V and about 1.1 kohm. At ss_cold VCM = 0.81 V leaves the top-plate
nfets about 0.08 V of overdrive. int1's w = 6 gives about 2 kohm there and stays under 50 kohm up
to about 0.95 V (int2's w = 4 to about 0.94 V). These switches use L = 0.35 rather than 0.5 for less
channel charge, whose injection is signal-independent and matched between the P and N sides.
When y1 is below VCM, int2's Cs2 reset switch has its source on the y1 side and is stronger still.

## Comparator

The comparator is a StrongARM latch that evaluates while CLK (P1) is high and resets while it is
low, followed by two minimum inverters on each output (design note 12), a NAND SR latch that holds
the decision through the reset phase, and a DOUT buffer for the host. The latch decides at the rise
of P1, while y2 is held since P2 fell. Q = 1 when INP > INN at the decision, and OA (the INP side)
falls then.

The comparator draws no static current. With CLK low the tail is off and all four latch nodes sit at
VDD, and with CLK high one side ends at 0 V and the other at VDD. The supply current is the dynamic
charge of a few fF per node each cycle plus DOUT's 50 fF when the bit changes, about 0.02 uA at tt.
At ff_hot it averages 0.14 uA, mostly leakage. The 1 um tail switch regenerates 1 mV in a few ns at
ss_cold, far inside the 100 ns allowed. The 1 x 0.5 um input pair keeps the kickback into the
0.8 pF integrator small, and its offset of several mV is inside the loop's second integrator gain,
where it costs only a fraction of the range. The DOUT buffer settles its 50 fF in a few ns against
the 1 us allowed.

## Clock generator

clockgen makes four non-overlapping phases from CLK (256 kHz, 50 % duty). P1 is high while CLK is
high and P2 while CLK is low, each less the gaps. P1D and P2D are P1 and P2 delayed by d on both
edges, and the B outputs are the complements. Cross-coupled NORs, N1 = NOR(CLKB, P2D) and
N2 = NOR(CLK, P1D), let a family rise only after the other family's delayed phase has fallen. Each
side then runs a gap stage, which delays the rising edge only by g, into the P and PB drivers, and a
delay stage, which delays both edges by d, into the PD and PDB drivers. PD is fed back to the other
NOR. At CLK falling, P1 falls, d later P1D falls, g later P2 rises, and d later P2D rises.

The delays come from long-L inverters loaded by the next long-L gate. The delay grows as L^2 while
the charge per cycle grows as W L, which gives the least gate area. The sizes give d and g of about
7 ns at ff_hot (at least 5 ns required) and 2d + g of 38 ns at ss_cold and 43 ns at ss_hot (at most
50 ns). The delays spread about 2x from ff_hot to ss_hot. Each inverter and NOR is written out as
its transistors, named after the gate (XG11_N, XNOR1_PA).

## DAC driver

dacdrv drives the reference switches during P2D: DP = Q AND P2D and DN = QB AND P2D, with their
complements DPB and DNB, each a static NAND2 followed by an inverter. Q and QB change at the rise of
P1 while P2D is low, so DP and DN are both low whenever the decision moves. Each output drives about
100 fF (a bootstrapped transmission gate and a plain nfet a side in both integrators, plus route).

## Top level

ansa_mod holds bias, clockgen, int1, int2, the comparator and dacdrv. The comparator evaluates while
P1 is high, and dacdrv turns its latched decision into the reference-switch drives for both
integrators during P2D. The loop is stable for abs(u) < 0.8. Its ports and operating conditions are
in doc/datasheet.md.
