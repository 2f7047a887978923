Design review table
===================

Every finding of the reviews of Ansa, with the failing case as the review gave it, its severity,
what was done about it, and the test or run that covers it. R1 to R10 come from the review of the
plan, R11 to R17 from the review of the first cut, R18 to R22 from the review of the changed plan,
and C1 and C2 from the second review of the plan. Figures name the run that made them; "schematic"
and "extracted" say what was simulated (extracted: ota1, int1_sw and int1_cap from their layouts).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, and where it stands
   * - R1
     - No plain transmission gate conducts from 0.9 to 1.2 V at ss_cold.
     - high
     - All switch nfets lvt; bootstrapped gates on the input, y1 and VREFP switches.
     - ron_sw (Ron under 4 kohm over 0.3 to 1.3 V at every corner); int1_settle mid-rail case;
       startup and mod_dc at ss_cold. Closed.
   * - R2
     - A 1 uA tail cannot slew a full-scale step in 1.9 us.
     - high
     - Tail sized from the slew charge: 2.5 uA (doc/sizing.md).
     - int1_settling at every corner, extracted. Closed.
   * - R3
     - The folded cascode's sources and sinks dominate the noise.
     - high
     - Sources and sinks in strong inversion with long L; pair 48 um2 each.
     - char_noise (.noise of int1's two phase networks and ota1's input-referred density) sizes
       the model's noise at each corner: about 160 uV rms a sample at int1's input, SNDR 81.0
       to 82.5 dB (model_sndr). Closed.
   * - R4
     - The settling bench could pass a clipped trace.
     - high
     - Hold with no net charge, one step, final value from a 10x phase, size and swing guards,
       reltol 1e-5.
     - int1_settle. Closed.
   * - R5
     - Closed-loop rms agreement is blind to the model's errors.
     - medium
     - step_error_pct under a goal of 10 %.
     - model_agree: int1_rms_error_pct 0.4 to 1.8 %; step_error_pct 34 to 54 % at reltol 1e-3,
       8.3 % against a reltol 1e-4 run at tt (design note 38). Open: the goal is on
       signoff/pending.
   * - R6
     - An ideal IBIAS hides a stacked-diode bias input.
     - medium
     - One nfet diode, low-voltage cascodes; IBIAS from a kit pfet mirror in every bench.
     - bias_op and every bench. Closed.
   * - R7
     - A symmetric CMFB fault could never fail.
     - medium
     - The planted fault swaps the refresh caps' VCM and VBN.
     - [[fault]] cmfb_refs_swapped on startup. Closed.
   * - R8
     - CI time of about 19 whole-modulator runs.
     - medium
     - 32 settling cycles; minutes from timed runs; mismatch at tt only.
     - Superseded by R17 and R20.
   * - R9
     - DC error budget of the 256-cycle window.
     - low
     - Difference-equation bound 0.005 FS; offset and injection within the rest.
     - mod_dc at every corner and ten samples. Closed.
   * - R10
     - int2_sw lacked the delayed phases.
     - low
     - Both switch cells take all eight phases.
     - The port list. Closed.
   * - R11
     - int1_settle printed settle_time_us for each case, so a failed full-scale case passed on
       the mid-rail one.
     - high
     - settle_time_us printed once, the slowest of the three cases, only when all are valid;
       the per-case times keep their own names.
     - int1_settle. A scratch run with ota1's tail at half its units is in the design notes
       (note 30).
   * - R12
     - The input switch's gate reached 2.07 to 2.15 V above the far plate with a real input pin.
     - high
     - Host pin capacitance 2 pF; Cs1's bottom plates reset to VCM before P1D; bootstrap cap
       4 x 4 um. The input switch's gate-drain fell to 1.67 V, but other bootstrap devices
       still reach up to 2.31 V (design note 25).
     - boot_stress, rows boot_stress and boot_stress_cold_high. Open: on signoff/pending with the
       measured figure.
   * - R13
     - The p2d jump takes the outputs below the swing, and nothing judges it.
     - medium
     - Bound what matters: a settling case at the loop's worst reachable state (y1 = 0.38 FS,
       u = 0.73 FS, v = -1, from a difference-equation run, design note 31), every int1 node's
       lowest voltage printed, the step checked against the charge equation.
     - int1_settle case wst; jump_lowest_v; design note 31.
   * - R14
     - The DC rows are quantised, and ota1's offset is measured nowhere.
     - medium
     - ota1_ac prints the offset; mod_post prints the unquantised DC error, with tests.
     - Rows dc_error_corners and dc_error_mismatch; ota1_offset_3sigma in
       signoff/crossings/ansa_crossings.toml (run once).
   * - R15
     - Benches load the OTAs with stand-ins and reach inside drawn cells.
     - medium
     - ota1 and ota2 bring their CM break out as CTRLG and CTRLF, joined in int1.spice and
       int2.spice; ota1_ac and ota2_ac load each OTA with its own integrator's switch and
       capacitor cells (and int2's or the comparator after them) and probe ports only; comp decides
       on a real int2 whose ota2 holds y2; clkgen loads each phase with the gates it drives (about
       120 fF on P1) and 25 fF of route; switch cells, ota2 and clockgen are flat.
     - ota1_ac in both configurations, ota2_ac, comp and clkgen at every corner and at the
       crossings (design note 35). Closed.
   * - R16
     - Fast edges at ff, -40 C, 1.98 V, and int2's settling, are measured nowhere.
     - medium
     - int1_settle prints int2's settling to 1 % and 0.1 %; the block benches run at the
       crossings, ff_cold_hi among them.
     - int1_settle; the crossings table in doc/datasheet.md.
   * - R17
     - CI would take about 140 min on two cores.
     - high
     - KLU and device bypass in the whole-modulator and settling decks, one instance a settling
       case in place of a real and a held pair (0.42 of the time); looser charge or truncation
       tolerances, and gear, gave comparator decisions against the sign of y2 (design notes 33,
       34). Timestep breakpoints through the comparator's decision with trtol 2 in the
       whole-modulator deck, held by the rows decisions_follow_y2 (design note 36). CI runs one
       ngspice a core that it may use.
     - CI time on two and eight cores in the README. Open: with the model's runs and the
       decimator, CI takes 125 min on two cores, over its 120 min limit, and about 34 min on eight; the per-run aims
       (4 and 3 CPU-min) are not met (signoff/pending ci-time, design note 39).
   * - R18
     - "Any two terminals" cannot be met by a bootstrapped gate.
     - high
     - The rule is on gate-source, gate-drain and drain-source; gate to body only with no channel.
     - boot_stress prints those three and the junctions' forward bias.
   * - R19
     - The p2d jump leaves the planned swing in ordinary operation.
     - medium
     - As R13.
     - As R13.
   * - R20
     - The CI budget does not close at the first cut's costs.
     - high
     - As R17.
     - As R17.
   * - R21
     - Faults planted on a drawn cell's schematic stop working once it has a layout.
     - high
     - The CMFB fault patches the schematic and the layout script together, with build = "make
       layout"; the layout fault leaves one Ci1 unit open; the tail fault (3 of 10 units) patches
       both too and is aimed at sndr_model, whose slew and tau come from a phase held 4.5
       periods.
     - The faults check of both configurations.
   * - R22
     - The agreement figures cannot tell the model from an ideal one.
     - high
     - step_error_pct compares one-cycle residuals; the model carries int1's offset, constant
       charge injection and the step that follows a change of the bit, all from char_int.
     - As R5.
   * - C1
     - Only one row would be judged on the extracted integrator.
     - high
     - signoff/int1.toml holds ota1_dc_gain and ota1_phase_margin on the extracted cells;
       signoff/ansa.toml gives the drawn cells their layouts, so int1_settling and every
       whole-modulator row simulate them extracted.
     - signoff run on both configurations.
   * - C2
     - The input common mode sets ota1's input common mode.
     - medium
     - Input common mode stated as VCM +/- 0.1 V.
     - Rows dc_mean_input_cm and int1_settling_input_cm at the slow corners.
   * - R23
     - Bootstrap turn-off race: boosted nodes overshoot and a junction is forward biased at ff_hot.
     - high
     - An ordered turn-off for the input bootstrap (input tie opened by P1D itself, well on the
       higher of VDD and CT), plain switches elsewhere (R25), with int1_sw redrawn (design notes
       42, 44 and 46). The turn-off holds; at turn-on P1D rises about 0.5 ns before P1DB falls,
       and CT rises above VDD before G leaves VSS (2.023 V on the schematic at ff_hot).
     - boot_stress, boot_stress_ramp, boot_junction. Stress open: signoff/pending, with three
       attempts in design notes 42 and 44.
   * - R24
     - boot_stress judges from cycle 4, while the outputs still recover from the operating point.
     - medium
     - Judge after both output common modes are within 20 mV of VCM; power-up in startup.
       Landed with the switch change of R23.
     - boot_stress and boot_stress_ramp. Closed; the stress figure itself is R23's.
   * - R25
     - Six of eight bootstraps are not needed at L = 0.15 um.
     - high
     - Plain pfets on VREFP, plain transmission gates on y1 at L = 0.15 um (design note 42). A
       whole-modulator run at tt on the schematic cost 0.74 of the one before, side by side
       (752 against 1,019 CPU-s, 2026-12-24).
     - ron_sw (doc/datasheet.md), the whole-modulator rows. Closed.
   * - R26
     - ron_sw measures the reference switches with the bottom-plate reset conducting beside them.
     - high
     - One switch a figure with only its own phase on, written with R25 (design note 42): a VREFP
       switch at half width moved its figure from 3.81 to 7.50 kohm at ss_cold (scratch copy,
       rerun on 2026-12-24). The datasheet's Ron table is rewritten from it.
     - ron_sw. Closed.
   * - R27
     - Figures without a row; a pending list that is not true line by line.
     - medium
     - Rows boot_junction and int1_jump_junction (0.3 V at every corner); pending rewritten
       from the runs named in it.
     - boot_junction, int1_jump_junction. R13, R18 and R19 stay open while the stress row is.
   * - R28
     - model_agreement cannot fail, and step_error_pct is buried in the solver's noise.
     - high
     - model_agree's transistor run at reltol 1e-4 over 16 + 64 cycles at every corner, both
       figures from it; a test in which tau x 10 stands for the transistors gives 102.6 %.
     - model_agree; make test (tests/test_characterise.py). The goal is judged at 1e-4 and met:
       0.81 to 1.61 % at the four corners (CI run of b21cb67). Closed.
   * - R29
     - No test imports the characterisation code.
     - high
     - Known-answer tests of the step fits, the 1/f fit, the input referral, the parameter set
       end to end and model_agree's alignment (a one-cycle shift is flagged).
     - make test. Closed.
   * - R30
     - The model falls back to tt values when a parameter is missing.
     - high
     - A characterised run is started with +complete and fails on any missing key; samp_t, a2
       and int2's noise are measured; Cs1, the jitter and the offsets are named as assumptions.
     - make test (each key removed in turn). Closed.
   * - R31
     - The spectrum tests do not pin the band's lower edge.
     - medium
     - Bins 6 to 256 of 65,536 from literal 20 and 1000 Hz; tones at 25 Hz and 15 Hz.
     - make test (tests/test_spectrum.py). Closed.
   * - R32
     - ota1's input pair: end fingers and straps differ between INP and INN.
     - high
     - layout/ota1.py: ABBABAAB with a dummy finger at each end on the pair's diffusion,
       straps and drain buses of equal span (design note 46).
     - tests/test_layout.py: equal diffusion on all 16 fingers; INP and INN couplings to TAIL
       and the folding nodes within 1.7 %. Closed.
   * - R33
     - int1_cap's summing-node buses run beside the other side's plates.
     - high
     - layout/int1_cap.py: a VSS shield in each channel, summing-node exits at the array's
       middle (design note 46).
     - tests/test_layout.py: XP and XN wiring 333.5 fF each, XP to XN 16.4 fF. Closed.
   * - R34
     - int1_cap has no substrate tie.
     - medium
     - A p-tap ring on VSS around each of the three cells.
     - tests/test_layout.py: no untied substrate node. Closed.
   * - R35
     - The layout script is one long file with sizes copied by hand.
     - medium
     - layout/ota1.py, int1_sw.py and int1_cap.py on layout/primitives.py, sizes and devices
       read from the schematics; the planted faults regenerated.
     - make layout; DRC, LVS and the fault ci1_unit_open in signoff/int1.toml. Closed.
   * - R36
     - CI on two cores took 7,494 s against CI's limit of 7,200 s.
     - high
     - model_agree at 0.49 of its run (R28); the switch change (R25) cut a whole-modulator run to
       0.74. The forced timestep grid is 200 of 481 timepoints a cycle, and a slower comparator
       tried to remove it made the runs slower (design note 41). The CI run of b21cb67 took
       5848 s on 8 cores and about 591 CPU-min (design note 48).
     - CI times and the ledger in the README. Open: signoff/pending (ci-time).
   * - R37
     - The CI budget does not close with the modes.
     - high
     - As R36.
     - As R36. Open.
   * - R39
     - A bootstrap left with its gate boosted and its capacitor's bottom grounded draws from the
       input pin.
     - high
     - The input tie opened by P1D itself (R23), landed; the modes' resynchronisation comes
       with the modes.
     - The modes bench. Open.
   * - R40
     - The comparator's SR latch flipped at its reset at ff_hot in a long run.
     - high
     - comp_reset at ff_hot (157 decisions on 40 to 100 mV) and a whole-modulator run at ff_hot
       with a -6 dBFS tone (288 cycles) showed no flip, with the StrongARM's high side at 1.97 V
       or more through every reset; at a looser trtol the simulator did flip the latch. A latch
       gated by the comparator's clock was tried and withdrawn: it made the whole-modulator runs
       time out (design note 41).
     - Rows latch_holds and latch_holds_mismatch on mod_dc's latch_changes: 0 at the four
       corners and in the ten samples (CI run of b21cb67). Closed for the rows; the long-run
       flip is not reproduced.
   * - R41
     - A third harmonic near -73 dBc at ff_hot that the model cannot show.
     - high
     - A DC staircase (benches/mod_stair.sp, make stair): INL 1.53e-4 FS at ff_hot at the deck's
       options, 1.15e-4 at reltol 1e-4, cubics worth -95 dBc; a fit of the one-cycle residual of
       a 288-cycle sine run at ff_hot found a cubic worth about -87 dBc and nothing near -73 dBc
       (design note 43). The model carries an int1_cubic parameter, set to 0 and named as an
       assumption.
       The staircase now fits int1's step error over all cycles and runs at reltol 1e-4 (design
       note 45): INL 2.89e-5 FS at ff_hot, each level resolved to 6.5e-6 FS, gain error 0.056 %,
       third harmonic of the fitted cubic -97 dBc (CI run of b21cb67).
     - Rows static_linearity and static_linearity_resolved at ff_hot, in CI. The row is met;
       the -73 dBc of the long run has no static cause, and the solver's share at reltol 1e-3
       is the candidate left (a sine run at both tolerances was not made). Open for that.
   * - R42
     - Each input loads its source with about 3.9 Mohm to VCM, which the datasheet omitted; a
       high-impedance source with a pin capacitor misses the DC rows.
     - medium
     - Input current and source limit stated in the datasheet.
     - Datasheet. Closed.
