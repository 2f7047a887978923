Second review of the plan (issue 4)
===================================

Cases found by reading the plan and the specification, entered here as they held for the plan,
with what the project did about each. The project's review table, with the first review's
findings R1 to R10, is ``docs/review.md``.

Case 1: only one row judged on the extracted integrator
-------------------------------------------------------

The plan gave ``signoff/int1.toml`` (kind analog, the only kind that simulates an extracted
netlist) a single row, while the specification asks for ota1's DC gain, ota1's phase margin and
int1's settling all on extracted transistors at every corner. Two of the three would have been
judged on the schematic only: routing capacitance at the folding nodes could take the extracted
phase margin below 55 degrees while the schematic row still passed.

Rule for the layout (not built yet): ``signoff/int1.toml`` holds ota1_dc_gain, ota1_phase_margin
and int1_settling, each at every corner, on the extracted ota1 or int1 netlist. Until the layout
lands the three rows are judged on the schematic in ``signoff/ansa.toml``, and the case stands on
``signoff/pending`` (row ``int1-extracted-rows``).

Case 2: the input common mode sets ota1's input common mode
-----------------------------------------------------------

Cs1 samples the input against VCM and is then switched to references centred on VCM, so charge
balance puts ota1's summing nodes at 2 VCM - (INP + INN)/2. The plan bounded no input common mode,
and every bench drove the input symmetrically about VCM. A single-ended connection (INN at VCM)
moves the summing nodes by half the input: at 1.62 V, -40 C and u = +0.5 they would sit near
0.61 V, and the nfet input pair would leave its tail source no headroom. In the other direction
the summing-node switches (plain lvt nfets) lose their overdrive.

What was done: the allowed input common mode is stated in ``cells/ansa_mod.spice`` and the
datasheet, and the benches int1_settle and mod_dc take the input common mode as a parameter
(``uicm``) so that rows of the project's own run them at both limits of that range, at ss_cold and
ss_hot, as well as at VCM at every corner (see ``signoff/ansa.toml``, rows ``dc_mean_input_cm``
and ``int1_settling_input_cm``). The case held: with the input common mode at VCM + 0.1 V the
full-scale step took 1.23 us to settle at ss_cold against 0.97 us at VCM - 0.1 V and 1.00 us at
VCM (signoff run, 2026-12-23, schematic); the mean error did not move (0.0047 FS).
