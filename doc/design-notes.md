# Design notes: failures met on the way, with cause and fix

Each entry names the block, what failed, why, and what was changed. Figures come from
`signoff sim signoff/ansa.toml BENCH --corner C` (schematic) unless a note says otherwise.

## bias, ota1, ota2 (first cut)
1. **Mirrors scaled by W did not copy.** An 8/8 pfet copied a 0.8/8 diode at 1.26 uA instead of
   2.5 uA: the kit's models are binned by W, so devices of other widths are other models. The fold
   starved and the OTA sat with no output-branch current. Fix: every mirror is built from equal
   unit devices (nfet lvt 0.5/20, pfet 0.8/10, cascodes 0.8/1, 0.25 uA each).
2. **No model at L = 45 um.** The kit's bins end at L = 20 ("could not find a valid modelname").
   Fix: series stacks (3 x 15 nfet, 2 x 12 pfet).
3. **Sinks just outside strong inversion at ss_cold** (gm/Id 8.2 with L = 16). Fix: L = 20
   (gm/Id at most 7.3 over the corners, ota1_ac op).
4. **pfet sources nearly out of saturation at ss_cold** (17 mV of VSD margin): the OTA's cascodes
   were not at the bias replica's current density. Fix: cascodes as unit copies, the bias cell's
   triode device at L = 24 (58 mV of margin).
5. **IBIAS and VBN as two ports of one node** cannot be written in SPICE. Fix: an always-on lvt pass
   device (about 5 mV) from IBIAS into the diode.
6. **False operating point in the AC deck.** The switched-capacitor nodes have no DC path; an
   unclamped source setting CTRL's DC drove it to -0.95 V, the "off" refresh switches conducted and
   pulled VBN to -0.73 V. Fix: DC through 1e9 H from a source clamped to 0.3..1.2 V.
7. **Noisy AC result under signoff's HSPICE compatibility mode** with 1e12 H / 1 F elements (a
   common-mode margin read 112 deg against 84.6 deg in a plain ngspice run). Fix: 1e9 H and 1 uF,
   crossings searched from 1 kHz.
8. **ota2 hold-phase margin 45 deg at tt**: with beta about 1 and only the comparator as load the
   loop crossed at 19 MHz. Fix: 2 x 22 fF MIM between the outputs (69.8 to 73.3 deg over the
   corners); 2 x 55 fF slowed int2 by 20 %.

## Switches and capacitor arrays (first cut)
9. **VREFP bootstrap overstress.** The VREFP switch's bootstrap followed VREFP; at turn-on the gate
   rose to VREFP + 0.9 VDD while the capacitor's bottom plate was still up to 1 V lower: Vgd 2.49 V
   at ff_hot for about 5 ns. VREFP is stiff, so nothing slowed the gate. Fix: the bootstrap follows
   the capacitor's bottom plate (Vgd 1.78 V at ff_hot). A longer bottom-plate nfet did not help.
10. **Protection nfet gated from the bootstrap's own pfet-gate node deadlocked** (a latch: a high
   gate kept that node low). Reverted; the stress on that device stays open (see below).
11. **Bench pitfalls in ngspice control sections**: `<` and `>` in `let` are read as redirection
   (use lt/gt); `meas` in a loop prints each step as a figure (window means used instead).

## Comparator, clock generator, DAC driver (first cut)
12. **Comparator hysteresis at ff_hot** (Q held at 1 against a 1 mV input every cycle). The NAND SR
   latch loaded the StrongARM outputs directly and its gate capacitance depended on the stored Q,
   biasing each decision toward the last. Fix: each latch output reaches the SR latch through two
   minimum inverters that look the same on both sides at every reset; 0.1 mV is then decided right.
13. **The simulator's tolerance decided 1 mV wrongly.** At reltol 1e-3 (about 1.8 mV on a node at
   VDD) 1 mV and even 10 mV decisions came out wrong; which corners failed changed with the
   integration method. Fix in the comparator bench: method=gear, reltol=1e-5, vntol=1e-8.
14. **A parameter named `ln` clashed with ngspice's ln()**. Fix: renamed (nw, nl, pw, pl).
15. **Clock delay stage slow and lopsided** (first sizing, L = 6 both): P1D fell 28 ns after P1 but
   rose 15 ns after it; 2d + g = 63 ns at tt, 94 ns at ss_cold. Cause: the pfet's lower mobility in
   the first delay inverter. Fix: first delay inverter nfet L = 4.5, pfet L = 2; second L = 4.5.
16. **Clock gap thin at ff_hot** (5.73 ns against the 5 ns floor with L = 6). Fix: L = 7 (7.3 ns).

## Whole modulator and its benches (first cut)
17. **Measures on `par()` expressions found nothing.** ngspice makes a hidden source for each
   `par('...')` in a `.meas`, and the deck's `.save` list left its vector out. Fix: differences
   and windows computed with `let` and `meas` in the control section. Results of `.meas` lines in
   the netlist are not vectors in the control section either, so the control lines restate the
   few times they need (the clock is 256 kHz).
18. **`.meas ... param=` failed under signoff's compatibility mode** ("insertnumber: fails", the
   supply current came out unmeasured though printed once). Fix: computed with `let` and `echo`.
19. **int1_settle's instance B saw v change in its long phase.** The bench's v went back to +1 one
   period after the step, which fell inside B's 10x phase, so B's final value was that of v = +1
   and the step measured 0. Fix: v stays at -1 from the step cycle to the end.
20. **The p2d jump takes y1 near the rail.** In the full-scale step, Cs1's bottom plate falls
   0.8 V and, before ota1 acts, the summing node and (through Ci1) the output follow: Y1P dipped
   to 0.21 V at tt (0.21 to 0.33 V over the four corners, CI run of 06150e2; 0.13 V in an early run whose
   common mode had not settled). This is a transient inside the settling time that is measured; the bench
   checks that each output starts and ends inside the swing (0.3 V from either rail) and prints
   the jump's extremes (jump_lo_fs_v, jump_hi_fs_v) for the datasheet.
21. **ota2's output common mode 53 mV high through P1 at ff_hot** (startup row missed: 52.4 mV
   against 50). The refresh switches' charge, left on CTRL as P2 falls, divided by 2 x 37 fF sense
   caps, holds the common mode off until P2 reconnects the refresh caps. Fix: sense caps 2 x 80 fF
   (22 mV at ff_hot); ota2's p2 loop then crosses at 0.79 MHz at ss_hot (was 0.85), so int2 reaches
   1 % about 40 ns after its phase ends by the sizing arithmetic (doc/sizing.md).
22. **Simulator tolerance and the comparator in the whole loop.** At reltol 1e-3 (trtol 7, the
   defaults), 24 to 27 of 256 decisions at tt disagreed with the sign of y2, some at 170 mV, and y2
   swung to 1.1 V; at reltol 1e-4 none did (20 min a run). A tighter charge tolerance (chgtol
   1e-16) changed nothing; 3e-4 still gave 17. Cause: the truncation-error bound let the StrongARM's
   regeneration be integrated in too few steps. Fix: reltol 1e-3 with trtol 1 in the whole-modulator
   benches: 1 of 256 disagreed (at 1.2 mV), mean error 0, idd 7.49 uA, peaks y1 0.73 V and y2 0.34 V,
   the same as at 1e-4 (mod_tt at tt, runs in /tmp on 2026-12-23, not kept). The comparator bench
   and int1_settle run at reltol 1e-5.

## Repairs of the first cut, and the drawn integrator
Runs are `signoff sim signoff/ansa.toml BENCH --corner C` on 2026-12-23 unless a note says
otherwise; "extracted" means ota1, int1_sw and int1_cap from their layouts.

23. **ota1's hold-phase margin read 21 degrees at ss_cold** once ota1_ac took int2's real switch
   cell as its load. A static deck holds no bootstrap charge: int2's y1 switch sat with its gate at
   about VDD, off at VCM at ss_cold, so Cs2 vanished from the load and the loop crossed at 43 MHz.
   Fix: in the two p1 copies the bootstrap gate takes its on-state DC (output + 0.75 VDD) through
   1e9 H, as the summing nodes do; the margin is then 75 to 81 degrees at the four corners.
24. **ota1_ac read -95 degrees** after the move to int1's cells: the deck tied the summing node XP to
   the OTA's non-inverting input. Cause: the copy's port order named XP where XN was meant. Fix:
   ports named XP and XN as in int1.spice.
25. **Bootstrap stress (R12, R18), attempts.** boot_stress prints the highest gate-source, gate-drain
   or drain-source voltage of every bootstrap device. Figures are ss_cold at 1.98 V / ff_hot:
   - first cut, forced-v bench: 2.30 / 2.14 V (MG2 drain-source with the gate boosted to
     S + 0.9 VDD; N 0.16 V below VSS under MNP);
   - bootstrap cap 7 x 7 to 4 x 4 um (boost 0.9 to about 0.75 VDD), MB2 L = 1 to 3: 2.30 / 2.27 V
     (a slower BT lets G sit above a falling source: int2's y1 switch, G - S);
   - plus a reset of Cs1's bottom plates to VCM between P1 and P1D, MG1 L = 2: 2.55 / 3.50 V (GM
     floats up once MG2 is off, then MG1 sees it all);
   - reset kept, MB2 L = 1, MG1 back at 0.15 um: 2.18 / 2.25 V; the input switch's gate-drain fell
     from 2.08 to 1.67 V (the reset closes the gap that the far plate left);
   - MB1 w = 1, MG1 L = 0.5 for an earlier BT fall: 2.20 / 2.30 V, reverted.
   What remains is the turn-off order (G pulled down while CT is still boosted: MT1 gate-source and
   MT2 drain-source up to 2.2 V), N coupled below VSS at turn-off, int2's y1 switch when y1 dips as
   Cs2 connects, and phase lines coupled 10 to 30 mV above VDD, which alone breaks a 1.98 V bound at
   1.98 V. The cell keeps the 4 x 4 um cap and the reset; the rows stay on signoff/pending. A fix
   needs a turn-off sequence from a later phase (G released only after BT has fallen) and a
   stiffer drive of the phase lines.
26. **The first boot_stress bench forced v** and drove y1 into the rail (Y1N at 0.14 V), which
   made int2's y1 switch look worse than any running state. Fix: the bench runs the whole
   modulator at u = +/-0.75 FS, and judges from cycle 4 on.
27. **int1_settle with 4 hold cycles** gave steps 4 to 9 % off their charge-equation sizes, and with
   8 the output common mode still sat 0.1 V above VCM and the full-scale case took 1.62 us against
   about 1.0 us with 12. The common mode comes out of the operating point slowly (the startup row
   allows 32 cycles), so the hold stays at 12 cycles.
28. **ngspice control lines.** `$p.` is read as a variable named `p.` (use `{$p}`), and `{$c}` is not
   substituted inside an `if` condition (copy the value to a plain vector first).
29. **A failed full-scale case hid behind the mid-rail case (R11).** With the first cut's deck, the
   full-scale case at ss_cold ended P2 0.6 mV from its final value (band 0.4 mV) and printed
   nothing, and the row passed on the mid-rail case (0.86 us). settle_time_us is now printed once,
   as the slowest of the three cases, and only when all three are valid.
30. **Half the tail fails the row, as it must (R11).** A scratch copy with ota1's tail at 5 of its
   10 units (schematic, ss_hot, 2026-12-23) ended the full-scale case's P2 2.8 mV from its final
   value (band 0.4 mV), so int1_settle printed no settle_time_us and the row failed as not
   measured; the mid-rail case alone would have passed.
31. **The loop's worst reachable state for settling (R13, R19).** A difference-equation run of the
   loop of architecture section 1 (sines of 0.5 to 0.8 FS at three frequencies and DC inputs from
   -0.8 to +0.8 FS, 65,536 cycles each) bounds two things. The jump's depth, about
   0.35 (u - v) - 0.4 y1 volts per side, is largest in the full-scale case from y1 = 0 (1.73
   against 1.57 at best in the loop), so case fs stays the deepest jump. The highest y1 after a
   step is 0.81 FS, reached from y1 = 0.38 FS with u = 0.73 FS and v = -1: a 0.44 FS step that ends
   near the swing's edge. int1_settle's case wst runs that state (u = 0.75 FS). The jump is
   intrinsic: as P2D rises, Cs1's bottom plate moves by up to 0.8 V and, before ota1 acts, the
   summing node follows by Cs1/(Cs1 + Ci1 + Cp) of it and the output through Ci1. In the step cycle
   the lowest node of int1 was ota1's tail at 0.11 V, the summing node 0.27 V and the outputs
   0.42 V (ss_cold, extracted, jump_lowest_v); the highest was 1.39 V. No n+ junction to the
   substrate goes below VSS and no node in a VDD well rises above VDD, so none is forward biased,
   and every step agreed with the charge equation a1 (u - v) vref within 0.25 %, so no charge is
   lost. The settling times were 1.17 us (fs), 0.94 us (mid) and 1.09 us (wst) at ss_cold and
   1.26, 1.01 and 1.18 us at ss_hot.
32. **ota1's offset is over its 3 mV budget.** ota1_ac over ten mismatch samples at tt (make
   crossings, schematic) gave offsets from -4.1 to +2.3 mV, 3 sigma about the mean 5.0 mV against
   the 3 mV of architecture section 5. The DC error rows (0.02 FS, 16 mV) keep a wide margin; the
   budget item stays on signoff/pending until the mismatch is traced (pair, sources or sinks).
33. **Solver options and CI time (R17, R20).** Each change was run side by side with the deck
   before it, mod_dc at ss_cold with the extracted cells, four to six runs at once on the 8-core
   machine (2026-12-23, worktrees under /tmp, not kept); decisions were checked against the sign
   of y2 20 ns before each CLK rise over cycles 32 to 288. The deck before took 9.5 CPU-min with
   no decision against y2 (tt: 9.0 CPU-min, one at 2.4 mV).
   - chgtol 1e-13: 0.69 of the time, 7 decisions against y2 at up to 19 mV; chgtol 3e-13: 0.57,
     19 at up to 68 mV; trtol 2: 0.83, 5 at up to 15 mV; trtol 2 with chgtol 1e-13: 0.61, 7 at
     up to 19 mV. Rejected: the StrongARM's regeneration is what these tolerances coarsen.
   - gear at the default trtol: 0.62, but 18 decisions against y2 at up to 110 mV at tt and a
     supply current of 7.97 against 7.53 uA. Rejected.
   - A maximum step of tclk/8: 0.97; itl4 = 30: no change (no step is rejected for Newton);
     10 ns edges on the host clock's source: no change.
   - Device bypass (bypass = 1): 0.83 at ss_cold and 0.78 at tt, no decision against y2 at
     ss_cold and three at up to 3.5 mV at tt; mean_error the same at ss_cold and one bit in 256
     apart at tt; dc_error_fs 4.3e-5 to 1.8e-4 (ss_cold) and 8.8e-5 to 2.6e-4 (tt), against a
     row of 0.02; supply current within 0.01 uA. In int1_settle: 0.81, the three settling times
     within 1 ns and the steps equal. Kept in both decks.
   - In startup and boot_stress, bypass with KLU moved the figures (cm_error 8.7 to 12.1 mV,
     boot_stress_v 1.855 to 1.913 V at ss_cold), so those decks keep their options.
   A whole-modulator run stays at about 7 to 8 CPU-min and a settling run at about 3.3, over the
   aims of 4 and 3 (signoff/pending, ci-time).
34. **int1_settle with one instance a case.** The first deck ran each case twice, at the real
   clock and with the clock held in the step cycle's P2, and took the final value from the held
   copy. One instance now does both: its clock is gated off in the step cycle's P2, so up to the
   host clock's next rise its P2 is the real one, and the held P2 after it gives the final value.
   Side by side at ss_cold, extracted: 4.5 against 10.6 CPU-min (0.42), full-scale 1.167 against
   1.167 us, worst state 1.080 against 1.087 us, mid-rail 0.869 against 0.939 us (its start
   differed by 0.14 mV after the twelve hold cycles, and its last band crossing lies on a shallow
   tail), jump_lowest_v 0.110 against 0.110 V. With 8 hold cycles in place of 12 the full-scale
   case took 1.85 us and the mid-rail case ended outside its band, as in note 27, so the hold
   stays at 12 cycles.
35. **The comparator bench on ota2's held output (R15).** comp now decides on a real int2 clocked
   by the clock generator, with its references at VCM and y1 stepping so that y2 alternates.
   - With dacdrv driving int2's DAC lines, XC's 1 mV walked away after a few cycles at tt and its
     bits stopped alternating: the reference switches inject a charge that depends on the bit even
     on references at VCM (a bootstrapped gate on VREFP's side, a plain nfet on VREFN's). Fix: DP
     and DN held on, so each Cd2 bottom plate sits on both reference pins; dacdrv stays on Q and QB
     as their load.
   - The operating point left ota2's outputs at 0.33 V (its switched-capacitor CMFB holds no
     defined charge at DC), and the first decisions took up to 178 ns while the common mode came
     up. DC paths through 1e9 H, from each output to its summing node and from the CMFB's settled
     value to CTRL, as in ota2_ac, fixed that, but over the run some corners stopped at t = 0
     (timestep too small) and others started y2 up to 1.5 mV off, so that 5 of XC's 10 decisions
     at ff, 85 C, 1.98 V with high RC followed the offset and not the input. A first version of
     those paths also went to the other summing node, which is positive feedback. Fix: the same
     paths through switches that open at 10 ns. y2 before the first decision is then -1.000 mV
     within 0.5 uV at every corner and crossing.
   Now: t_decide_ns 0.80 (tt) to 1.87 ns (ss, low RC), no errors (crossings and corners,
   2026-12-23).

## The model, the decimator and the release
Runs are `signoff sim signoff/ansa.toml BENCH --corner C` on 2026-12-24 unless a note says
otherwise, with ota1, int1_sw and int1_cap extracted.

36. **Timestep breakpoints through the comparator's decision (R17, R20).** A 25-cycle mod_dc run
   at tt took 383 accepted and 131 rejected timepoints a cycle at 4.2 Newton iterations each,
   0.61 ms an iteration, and 335 of the 383 points fell within 60 ns of a clock edge: the four
   phase edges and the comparator after each CLK edge, about 40 points each. Leaving trtol at its
   default cut the time to 0.44, with 34 decisions against the sign of y2 at up to 145 mV (tt).
   Breakpoints (pulse sources that drive nothing) around the decision then force short steps
   there:
   - every 1 ns from 15 to 46 ns after CLK rises: 0.58 of the time at tt, no decision against y2
     beyond 2.6 mV at tt, ss_cold and ss_hot, but 13 at up to 67 mV at ff_hot, where P1 rises
     18.6 ns after CLK and the StrongARM decides within 1 ns;
   - every 2 ns from 12 to 50 ns: 0.53, 12 against y2 at up to 64 mV at tt;
   - every 0.25 ns from 16 to 26 ns and 1 ns to 46 ns: 53 against y2 at up to 164 mV at ff_hot,
     so a finer grid alone does not make the decision right;
   - trtol 2 with the 1 ns grid: one against y2 at 2.3 mV at ff_hot, slower than the grid below;
   - every 0.5 ns from 15 to 35 ns and every 1 ns to 46 ns, default trtol: no decision
     against y2 beyond 2.2 mV at the four corners; mean_error equal to the deck before at every
     corner; dc_error_fs 1.6e-5 to 4.1e-4 (before 3.5e-5 to 3.1e-4, row 0.02); supply current
     7.515 against 7.533 uA at tt. Side by side with the deck before at ss_cold, one core each:
     280 against 415 s (0.67).
   The grid was found by trial, so the rows decisions_follow_y2 and decisions_follow_y2_mismatch
   hold it: mod_post counts the decisions against the sign of y2, held 50 ns before the edge,
   with |y2| above 20 mV.
   - The first CI run with this deck (commit 7761726, 8 cores) failed decisions_follow_y2_mismatch:
     four of the ten samples at tt had decisions against y2 beyond 20 mV, up to 28.6 mV in sample
     4. The deck before (trtol 1, no grid) gave at most 13.1 mV in samples 4 and 8, so the
     excess was the simulator's. Samples 4 and 8 again, side by side on a loaded machine: the
     grid at trtol 2, at most 2.4 and 4.7 mV, 6.4 min; at trtol 3, 4.4 mV but 26.6 mV in sample
     8, 5.9 min; the grid at 0.5 ns all the way to 46 ns at the default trtol, 30.2 and 28.9 mV,
     4.7 min; the deck before, 14.5 min. Kept: the grid at trtol 2.
   - The next CI run (commit f2831ed, 8 cores) failed the mismatch row again in sample 6, by two
     decisions at 20.3 and 22.4 mV. All eleven of that sample's decisions against y2 lay on one
     side (-22.4 to -1.9 mV): the comparator's own offset from mismatch, not the simulator. The
     figure is now taken from the comparator's threshold in that run (the level on y2 that the
     fewest decisions go against, printed as decision_threshold_mv), and counts the decisions
     more than 20 mV from it. On the runs kept from before: the default trtol fails it in four
     of the ten samples (up to 45.5 mV, sample 4), trtol 3 in sample 8 (44.2 mV), the 0.5 ns
     grid to 46 ns in sample 4 (38.8 mV), the deck before in sample 4 (two at up to 21.3 mV);
     the grid at trtol 2 passes every sample and corner (at most 9.5 mV), with thresholds from
     -15.5 to +13.8 mV.
37. **The model's parameters come from five short block runs.** model/characterise.py runs, at
   the corner, ota1_ac and ota2_ac (A0 of each OTA, ota1's offset), ron_sw (the input sampling
   network's Ron), char_int (both integrators with real clocks, bias and DAC drive, v from the
   bench) and char_noise (.noise of int1's two phase networks). char_int holds the step cycle's
   P2 for 4.5 periods, so a slow OTA still gives its slew and tau; the tail fault (3 of 10 units)
   gives 0.41 V/us and 190 ns against 1.35 V/us and 59 ns (tt), and sndr_model 36.3 dB.
   - The transistors' one-cycle residual of int1 follows the change of the bit: in a model_agree
     run at tt, r[n] was +0.50 mV after v went from -1 to +1 and +0.16 mV with v held at +1
     (-0.52 and -0.17 mV the other way). The model carries it as int1_isi (v[n] - v[n-1]),
     measured in char_int's hold cycles, where v follows +1 -1 -1 +1.
   - At ss_cold y1 had not settled to its steady pattern until cycle 7 of the hold: a fit over
     cycles 4 to 11 gave a1 = 0.2577 and a constant step of -6.7 mV. The hold now runs 16 cycles
     and the fit takes cycles 8 to 15.
   - Each characterisation takes about 1 CPU-min (tt, one core).
38. **step_error_pct against the transistors' numerical floor (R5, R22), attempts.** model_agree
   at tt; the step error is the rms of the model's one-cycle residual less the transistors', as a
   share of the transistors' rms residual.
   - Without a term for the change of the bit: 53.7 % (transistor run with the 1 ns breakpoint
     grid of note 36).
   - With int1_isi from char_int (note 37): 31.7 % against that run, 53.8 % against a run of the
     kept grid. The transistors' residual itself differs between the two runs: a linear fit on
     y1, u, v and the previous v gives coefficients of -0.18 and +0.02 mV/V on y1 and -0.18 and
     -0.07 mV on the previous v, and leaves 0.11 mV rms unexplained in both. At reltol 1e-3 the
     whole-modulator run does not resolve the residual to better than about 0.1 mV a cycle.
   - The same deck at reltol 1e-4 (10 min at tt against 6): a linear fit leaves 0.017 mV, and the
     same model parameters miss by 8.3 %, within the goal. int1_rms_error_pct 1.1 %.
   CI keeps reltol 1e-3 for model_agree: at four corners reltol 1e-4 would add about 13 CPU-min,
   some 6 min of the two-core CI, which is near its 100 min already. The goal stays on
   signoff/pending with the CI figure.
39. **CI time with the model and the decimator (R17, R20).** On two cores (`taskset -c 0,1 bash
   .ci/run`, clean clone of commit 187a89a) a whole-modulator run took about 400 s and a settling
   run about 200 s, each with two runs side by side; the whole CI took 7494 s (124.9 min), over
   the 120 min that CI allows a two-core machine. The grid at
   trtol 2 that note 36 keeps costs about what the deck before did at trtol 1 without a grid, so
   the 23 whole-modulator runs (19 before, and 4 transistor runs of model_agree) and the twelve
   characterisations (about 1 CPU-min each) add their full cost. The grid at the default trtol
   ran at 0.73 of that but failed decisions_follow_y2_mismatch (note 36). On eight cores the
   run of commit 7761726 (default trtol) took 1243 s up to its failing spec check, faults
   included; that of f2831ed (trtol 2) took 1612 s for its spec check alone and was stopped
   during the faults. Left: the per-run aims (4 CPU-min for a whole-modulator run) and the 100
   and 30 min aims (signoff/pending, ci-time).
40. **Two bench slips found by their runs.** The first [[goal]] named the bench figure
   model_agree.step_error_pct; signoff reads goals from row figures only, so it measured nothing
   and stood open without a figure (CI run of 7761726). Fix: the stretch row model_step_error
   makes the figure and the goal bounds spec.model_step_error. model_sweep first saved its -6 dBFS
   trace with the 256 warm-up cycles, so the spectrum plot refused the tone as not coherent
   (0.3 bins off). Fix: the trace keeps the 65,536 cycles after the warm-up.
41. **The comparator's latch and its regeneration (R40, R36), a change withdrawn.** A comparator
   bench at ff_hot (benches/comp_reset.sp: the cell with its clock generator, dacdrv and loads,
   y2 stepped in P2 through 50 kohm and 1 pF a side) decided 157 times on 40 to 100 mV with no
   latch change at the whole-modulator deck's options. A whole-modulator run at ff_hot with a
   -6 dBFS tone (288 cycles, the comparator's nodes saved) showed no flip either: the StrongARM's
   high output never fell below 1.97 V through a reset. On 2 to 30 mV the cell at the deck's
   options decided 51 of 157 times against its input (all under 14 mV), and none at reltol 1e-5;
   without the timestep grid at trtol 4 the simulator also flipped the latch between decisions.
   So far the latch's failures are the simulator's.
   - Tried: the second isolation stage of each side as a NAND with the comparator's clock (the
     latch's inputs idle before the reset reaches OA and OB), the tail at L = 0.5 and the
     cross-coupled pair at L = 1. On comp_reset at ff_hot (2 to 30 mV) it made no error and no
     latch change with the grid at trtol 2 (80 CPU-s against 104), and comp at ss_cold decided
     1 mV in 3.95 ns. In the whole-modulator deck with its grid, though, every run passed
     26 CPU-min and ran into its 30 min limit (CI run of 3174bee, stopped), against about 8 for
     the cell before. The change is withdrawn until the modulator's deck is matched to it.
   - mod_dc prints latch_changes (DOUT changes outside a 0.5 us window after each CLK rise). No
     row holds it yet, because no run of the landed cell at every corner and sample has printed
     it (signoff/pending, latch-row).
42. **The switches of R23 to R26, drawn on the schematic and not landed.** int1's input
   bootstrap with its input tie opened by P1D itself, a well switch on the higher of VDD and CT,
   plain pfets (w = 4, L = 0.15) on VREFP and plain transmission gates on int2's y1 were run with
   --schematic. Attempts on the stress: a P1B series in the pull-downs let BT rise before MT2
   closed (2.22 V at ff_hot); a G-gated nfet in the input tie left its middle node at -0.28 V
   (2.23 V); a well held by a cross-coupled pair stuck 0.31 V below VDD at ss_cold (junction
   0.44 V); the kept cell gave 2.012 V at ff_hot and 2.018 V at ss, -40 C, 1.98 V, junctions
   0.21 V at most, because G rings 20 to 40 mV below VSS as it is pulled down. int1_settle held
   (1.035 us at ss_cold, 1.078 us at ss_hot) but mod_dc at ff_hot counted 5 decisions against y2
   (up to 28.7 mV). int1_sw is drawn, so the change waits for its layout.
43. **The DC staircase (R41).** benches/mod_stair.sp steps the input over seven levels from
   -0.75 to +0.75 FS, 38 cycles a level (2 skipped), after 22 cycles, and measure/stair_post.py
   fits gain, offset and a cubic to the unquantised DC error of each level. At ff_hot the INL was
   1.53e-4 FS at the deck's options and 1.15e-4 FS at reltol 1e-4 (gain errors 0.19 and 0.055 %),
   at tt 1.25e-4 FS. The figures first read 2.8e-4 at both tolerances: y1 was read 50 ns before
   a CLK edge that the tclk/32 grid places up to a step late, inside P1's kick. Fix: read y1 and
   y2 150 ns before the edge, in mod_post too. Other windows of the same runs give 0.9e-4 to
   2.6e-4, so the row (1.5e-4 FS, a cubic's third harmonic under -80 dBc at -6 dBFS) waits for a
   staircase that resolves it.
44. **The input bootstrap at turn-on, at 1.98 V.** With the switch cells of note 42, boot_stress
   at ff_hot (schematic, signoff sim of 2026-12-24) gave 2.023 V on MT1's gate-source. A saved
   run shows where: P1D rises about 0.5 ns before P1DB falls, so MBN starts to tie BT to the
   input while MB1 still holds BT at VSS and MG1 still holds G at VSS. BT rises by 60 to 80 mV
   in that overlap, CT follows it through the bootstrap capacitor to 2.03 V, and G is still at
   0 V. Attempts, each one boot_stress run at ff_hot on the schematic:
   - MT1 at w = 1 (it holds CT to VDD more firmly): 2.011 V, now MT1 and MW1 alike.
   - MBN at L = 1 (BT rises more slowly in the overlap): 2.017 V, junctions 0.25 V.
   - A P1B series device in BT's pull-down (note 42) frees BT before P1D rises: 2.22 V.
   The cause is the order of P1D and P1DB, which the clock generator makes, not the drive of the
   phase lines: BT must wait for G to reach CT. The kept cell is the one of note 42, and the
   stress rows stay on signoff/pending with their figures.
45. **The staircase's resolution (R41).** The window estimate of note 43 scattered by 0.5e-4 to
   1e-4 FS. Causes, found by fitting each cycle's step residual of the earlier runs: y1 read at
   the end of P2 lacks the shift that P2's fall adds (about 1.3e-3 of the cycle's step, 8.7e-5 FS
   of spread at ff_hot); int1's step gain error (-5.6e-4 at ff_hot) times each window's own mean
   of u - v; and the next input step, which kicks y1 by about 3e-4 FS in each level's last
   cycle. Fix: stair_post reads y1 as a mean over P1's hold, fits int1's step error over all
   window cycles, leaves each level's last cycle out, and prints each level's standard error
   (level_sd_fs); the levels sit 0.0137 FS off the rational ones so that the patterns separate
   the fit's terms. At reltol 1e-3 the solver's own charge error in int1 (5e-4 FS a cycle at
   ff_hot, mostly white) still leaves inl_fs at 1.86e-4 at ff_hot (tt 3.6e-5), so the bench
   runs at reltol 1e-4: 5.35e-5 at ff_hot (level_sd 6.9e-6) and 5.2e-6 at tt, in signoff sim runs
   of 2026-12-24 on the cells before the switch change. No static mechanism near the -73 dBc of
   the long runs was found: the static cubic at ff_hot is worth about -92 dBc.
46. **The first integrator's layout, redrawn (R32 to R35).** ota1.py, int1_cap.py and int1_sw.py
   on layout/primitives.py. Slips met on the way:
   - The pair's dummies with their gates on VSS and their strips on TAIL made LVS find one
     nfet too many, because netgen drops only a dummy shorted on one net. Fix: each dummy's gate
     tied to its outer strip.
   - VBNC's west exit crossed the pair beside the INN strap (INN to VBNC 2.36 fF against 0.52
     for INP), and the straps and drain buses were of unequal length (INN to FP 4.81 fF against
     4.52 for INP to FN). Fix: VBNC leaves on the east side, and both straps and buses span the
     same length (now within 1.7 %).
   - In int1_cap's first draft, P and N met4 tracks shared each channel 0.4 um apart, so the
     XP-XN bridge was 35.8 fF against 17.4 in the old layout. Fix: a VSS shield in each channel
     and tracks 1.4 um from the plates (bridge 16.4 fF). The cost is width (184.65 to
     220.65 um) and XP to VSS (70 to 102 fF); with Y1N to Y1P at 58 fF against 16, int1 settles
     about 7 % slower at ss_hot (1.316 us against 1.228 us at VCM - 0.1 V, limit 1.9 us).
   - In int1_sw, two close stubs of one net drew overlapping via2 cuts (via2.1a_b) and the
     supply stacks' 0.5 um met3 pads sat 0.25 um from the tracks (m3.2). Fix: close stubs of a
     net share one cut, the supply stacks' via2 lies inside the track, and a collision check over
     every stub and stack stops the script. Rows P and N had the same pin rhythm, so stubs from
     above and below crossed in the channel; row N is shifted 0.4 um and the track order is a
     written table.
47. **The drawn input bootstrap lost its boost.** With int1_sw drawn, G, CT and BT carried 7.8,
   6.1 and 11.5 fF of wiring (the old compact bootstrap 3.1, 4.0 and 4.1), and the 4 x 4 um cap
   (about 32 fF) no longer lifted G enough: ron_sw on the extracted cell read 28.8 Mohm at the top
   of the input range at ss_cold (2.2 kohm on the schematic) and 12.4 kohm at tt. Fix: the cap at
   6 x 6 um, and the script reads its size from the schematic. The extracted switch then reads
   3.69 kohm at ss_cold and 2.79 kohm at tt (signoff sim ron_sw, 2026-12-24).
48. **CI time after the switch change (R36, R37).** The CI run of b21cb67 on 8 cores took
   5848 s to the end of signoff/ansa.toml, about 591 CPU-min (README ledger), of which the 18
   mod_dc runs took 338 at 12 to 19 CPU-min a run, against about 6.5 in the runs of 2026-12-23
   with the same whole-modulator decks. The switch change cut a run to 0.74 of its time side by
   side, and the staircase at reltol 1e-4 added 25 CPU-min. The cause of the slower runs on that
   machine is not found; the two-core time was not measured. The same run also moved
   model_agree's step_error_pct from 7 to 13 % (runs of 2026-12-24 on the old switches) to
   0.81 to 1.61 % at the four corners, with int1_rms_error_pct at 0.66 to 7.6 %. The switch
   change is the only change to the transistor run between them; why it moves the residual
   this much was not analysed.
49. **Decisions against y2 with the new switches, on the schematic.** mod_dc at ff_hot with the
   switch cells on their schematics (signoff sim, 2026-12-24) counted 5 decisions against y2, up
   to 28.7 mV from the comparator's threshold. The decisions within about 15 mV of 0 V were
   mixed in both directions, and the threshold search, which takes the level nearest 0 V among
   those with the fewest disagreements, landed at -14.3 mV, at the edge of that band. A 24-cycle
   run at ff_hot showed the old switches deciding wrongly at 3.6 and 13.2 mV in the same way; y2
   moved by at most 3 mV between its reading and the decision, and the decision came 0.2 to
   0.45 ns after P1 rose, inside the timestep grid, with both switch sets. So the band is the
   solver's at reltol 1e-3 (note 41), and the row's 20 mV margin is only just wider than it. No
   fix was made: the CI run of b21cb67, on the extracted cells, counted 0 at every corner and
   sample.
