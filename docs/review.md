# Review table

Each finding of the plan's design review (`../shared/design-review.md`, R1 to R10) and of the second
review (issue 4, cases 1 and 2, entered in `doc/design_review.rst`), with the bench, row or test
that covers it and where it stands. "Run" names the command that made the figure; all figures are
from the schematic (transistors, estimated wire loads) unless marked otherwise.

| # | finding | covered by | stands |
|---|---|---|---|
| R1 | no plain transmission gate conducts from 0.9 to 1.2 V at ss_cold | lvt switches, bootstrapped gates on the input, y1 and VREFP switches (cells/int1_sw.spice, cells/int2_sw.spice); `ron_sw` bench (Ron over 0.3 to 1.3 V); int1_settle mid-rail case; startup and mod_dc at ss_cold | closed on the schematic: every switch type 0.76 to 3.5 kohm over 0.3 to 1.3 V at every corner (ron_sw); the mid-rail settling case, startup and mod_dc met at ss_cold (runs listed in docs/datasheet.md); stress on one bootstrap device open (pending: bootstrap-stress) |
| R2 | slew budget: a 1 uA tail cannot settle | ota1 tail 2.5 uA sized from the slew charge (docs/sizing.md); row int1_settling at every corner | closed on the schematic: int1_settling met at every corner, worst 1.06 us at ss_hot (CI run of 3512bca, 2026-12-23); the extracted figure comes with the layout |
| R3 | folded-cascode sources and sinks dominate the noise | sources and sinks in strong inversion, long L (gm/Id 5.2 to 7.3, ota1_ac op); pair 48 um^2 each; .noise in the model's characterisation | sizes done; the .noise run comes with the model (pending: model-noise) |
| R4 | settling bench could pass a clipped trace | benches/int1_settle.sp: v = +1 hold, one v = -1 cycle, final value from a 10x phase, step 0.4 V +/-2 % inside the swing, band entered, reltol 1e-5, vntol 1 uV, mid-rail case | built as specified |
| R5 | closed-loop rms agreement blind to the model's errors | model_agree's step_error_pct and its [[goal]] | model not built (pending) |
| R6 | ideal IBIAS hides a stacked-diode bias | bias cell with one nfet diode and low-voltage cascodes; every bench feeds IBIAS from the host's kit pfet mirror (benches/host.spice) | closed on the schematic: the bias cell has one nfet diode and low-voltage cascode branches; IBIAS sits at 0.71 to 0.80 V (bias_op) and is fed through the host's kit pfet mirror in every bench, ramped with VDD in startup |
| R7 | symmetric CMFB fault could never fail | the planted fault swaps the refresh caps' VCM and bias reference, aimed at startup | fault not planted yet (pending) |
| R8 | CI time | 32 settling cycles; bench minutes set from a timed run; mismatch samples at tt only | 32 settling cycles; whole-modulator runs 6 to 10 min and int1_settle 8 to 12 min in CI, minutes (30, 40) set from those runs; CI's wall time: 2379 to 2489 s on 8 cores (README); about 140 min on 2 cores would pass CI's 120 (pending: ci-time) |
| R9 | DC error budget | mod_dc at every corner and 10 mismatch samples | met on the schematic: mod_dc 0.0031 to 0.0047 FS at the four corners and 0.0031 to 0.0047 FS over 10 mismatch samples at tt (CI run of 3512bca, 2026-12-23); an earlier run at trtol 7, whose comparator decisions were numerically wrong (design note 22), gave up to 0.0125 FS (sample 7) |
| R10 | int2_sw lacked the delayed phases | int2_sw takes all eight phases (its port list) | closed: the port list holds P1 P1B P1D P1DB P2 P2B P2D P2DB |
| I4.1 | only one row judged on the extracted integrator | int1.toml (kind analog) will hold ota1_dc_gain, ota1_phase_margin and int1_settling, each at every corner | layout not built (pending) |
| I4.2 | the input common mode sets ota1's input common mode | the allowed input common mode stated in the datasheet and ansa_mod's port list; rows of the project's own at both limits | fixed: input common mode stated as VCM +/- 0.1 V (cells/ansa_mod.spice, docs/datasheet.md); rows dc_mean_input_cm and int1_settling_input_cm in signoff/ansa.toml run both limits at ss_cold and ss_hot; a signoff run with them at all four corners (2026-12-23) met both: mean error at most 0.0047 FS, settling at most 1.23 us (ss_cold, VCM + 0.1 V) |
