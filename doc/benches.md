# Benches

The benches drive the Ansa cells the way a host microcontroller would. Each one is a plain ngspice
deck in `benches/` (or a command bench for the model and the decimator) and is listed in
`signoff/ansa.toml`. You run one bench at one corner while designing with

    signoff sim signoff/ansa.toml BENCH --corner CORNER

or `make bench B=BENCH C=CORNER`. Every figure that a bench prints is measured in that run, and a
measure that fails prints nothing, so a missing figure fails its row.

## The host

`benches/host.spice` holds what the host gives the modulator. None of it is part of the IP.

| subcircuit | what it models |
|---|---|
| `host_supply` | the supply through 1 ohm |
| `host_refs` | VREFP = VCM + vref/2, VREFN = VCM - vref/2 and VCM = VDD/2, each through 200 ohm |
| `host_ibias` | an ideal 0.5 uA into a kit pfet diode (4/4), copied into IBIAS by an equal pfet |
| `host_clk` | 256 kHz, 50 % duty, through two kit inverters; CLK rises at tclk/4 and every tclk after |
| `host_input` | a DC input u in units of full scale around VCM + uicm, 10 kohm and 2 pF on each side |
| `host_input_step` | a DC input that moves from u0 to u1 at time tu |
| `host_input_sine` | u = uamp sin(2 pi ufreq (t - tdel)), 0 before tdel |

The host's pfet mirror runs in moderate inversion (Vdsat about 0.1 V). L = 4 keeps the copy within
1 %, and its compliance ends about 0.2 V below VDD. A deck sets `vstart` and `tramp` before it
includes the file. With `vstart = 1` every source is up at t = 0. With `vstart = 0` every source
ramps from 0 V over `tramp` (10 us in the start-up bench). The corner gives `vdd` and `vref`.

Three shared bodies are included by several decks:
- `mod_common.spice` is the whole modulator fed as architecture section 6 describes, with DOUT
  into a 50 fF host input. It settles for 32 cycles and then measures 256. Each deck that includes
  it adds its own input XIN.
- `int_pair.spice` holds both integrators with the clock generator, the bias cell and the DAC
  driver. The bench drives v on Q and QB in place of the comparator.
- `int2_open.spice` holds int2's cells, wiring and wire loads, with its summing nodes, ota2's inputs
  and the common-mode break (CTRLG, CTRLF) brought out as ports.

## Whole modulator (mod_tt, mod_dc)

mod_tt runs a DC input of -0.5 FS at tt. It feeds the rows modulator_tt (mean_error) and
supply_current (idd_ua). mod_dc runs +0.3 FS at every corner and in every mismatch sample, and also
at the input common modes of the rows dc_mean_input_cm (`uicm`). Both decks run at reltol 1e-3 with
KLU and device bypass (design note 33). Timestep breakpoints every 0.5 ns from 15 to 35 ns after
each CLK rise, and every 1 ns to 46 ns, cover P1's rise and the comparator's decision at every
corner, because P1 rises 19 to 26 ns after CLK (design note 22).

The deck prints `idd_ua`, the average current of the IP's VDD pin plus its IBIAS pin over cycles 32
to 288. It writes `mod_wave.dat` (CLK, DOUT, VDD, y1, y2 and u) on a uniform grid of tclk/32.
signoff then runs the post step `python3 -m measure.mod_post` in the project's root with
SIGNOFF_DIR set to the run's folder. The post step reads a bit as DOUT 0.6 of a period after each
CLK rise (DOUT is valid from 1 us after that edge to the next one), compared with half the supply.
It exits non-zero and prints no figure when the waveform is missing or garbled.

| figure | meaning |
|---|---|
| `u_fs` | the input in units of full scale |
| `bit_mean` | mean of the 256 measured bits |
| `mean_error` | abs(bit_mean - u) |
| `dc_error_fs` | the unquantised error, mean(v) + (y1 end - y1 start)/(a1 vref N) - u |
| `y1_peak_v`, `y2_peak_v` | largest abs(y1), abs(y2) over the window |
| `against_y2_count` | decisions against the sign of y2 held 50 ns before the clock edge, with abs(y2) above 20 mV |
| `against_y2_max_mv` | the largest abs(y2) of any decision against its sign |

`make run` plots a mod_tt run with `python3 -m measure.plot_mod RUN_FOLDER OUT.png`: the running
mean of the bits and both integrator outputs.

## Start-up (startup)

The supply, the references, the bias mirror and the clock driver ramp from 0 V in 10 us, with the
whole modulator at an input of 0. The common-mode feedback of both OTAs holds its operating point on
capacitors only, so nothing but the supply ramp sets it. `cm_error_mv` is the worst
abs(output common mode - VCM) of ota1 and ota2 at the ends of both phases of the 32nd cycle (20 ns
before P1 and P2 end), where the outputs are used. The common mode also dips for about 1 us after
each phase edge as the switched capacitors connect (about -60 mV for ota1 and -95 mV for ota2 at
tt). `cm_kick_mv` prints the worst dip over the cycle for the datasheet and is judged by no row.

## OTA loops (ota1_ac, ota2_ac)

Each deck holds four copies of the integrator's cells in their real switched-capacitor loads. For
ota1 the load is int2's switches and capacitors, with int2's summing nodes and outputs at VCM. For
ota2 it is the comparator, with int1's outputs at VCM.

| copy | phases | loop broken |
|---|---|---|
| A | p2 (integrate) | differential, at the summing nodes |
| B | p1 (hold) | differential, at the summing nodes |
| C | p2 | common mode, between CTRLF and CTRLG |
| D | p1 | common mode, between CTRLF and CTRLG |

Each break closes DC through 1e9 H and injects AC through 1 uF, and the crossings are searched from
1 kHz (design notes 6 and 7). A static deck holds no bootstrap charge, so DP and DN are both up and
the VREFP pin takes VREFN: each bottom plate sits on VREFN through its plain nfet in p2. In ota1_ac,
int2's y1 switches in copies B and D take their on-state gate voltage through 1e9 H (design
note 23). In ota2_ac each summing node takes its DC from its own output through a source of
vy2/2 (y2 held at 0.1 V), because at y2 = 0 the comparator sat metastable. The comparator has its
own supply pin, so the supply figure covers ota2 and int2_sw only.

| figure | meaning |
|---|---|
| `ota1_idd_ua`, `ota2_idd_ua` | supply current of copy A at the operating point |
| `offset_mv` | (ota1_ac) the output of copy B, whose DC loop is unity-gain |
| `dc_gain_db` | the lower DC gain of copies A and B |
| `phase_margin_deg` | the lower phase margin of copies A and B |
| `cm_phase_margin_deg` | the lower phase margin of copies C and D |

The loop gains of A and B go to `ota1_loop.dat` (or `ota2_loop.dat`) for the datasheet plot.

## First integrator settling (int1_settle)

The deck runs three copies of `int_pair` at the real clocks, each with its own case. After
nstep = 12 hold cycles (design note 27) comes the step cycle, with v = -1 in every case. v changes
50 ns after CLK rises, as the comparator's does.

| case | input and decisions | step of y1 |
|---|---|---|
| fs | u = +1, v = +1 through the hold (no net charge) | 0 to +0.4 V |
| mid | u = 0, v alternating | 0 to +0.2 V, input switches at mid-rail |
| wst | u = +1 and v = +1, then u = 0.75 from cycle N - 2 and v = -1 from cycle N - 1 | +0.30 to +0.65 V |

Case wst is the loop's worst reachable state for settling (design note 31). The clock is gated off
from the step cycle's P2 on, so up to the host clock's next rise the P2 is the real one, and the
held P2 after it gives the final value (design note 34).

A case is timed only when its step lies within 2 % of a1 (u - v) vref and both outputs start and
end inside the swing (0.3 V from either rail). Its settling time runs from P2D rising to the last
crossing of a band of 0.1 % of the step, and counts only when the error at the end of the real P2
is inside the band. `settle_time_us` is the slowest of the three cases and is printed only when all
three gave a time (design note 29). The deck also prints int2's settling to 1 % and 0.1 %
(`int2_settle_1pct_us`, `int2_settle_01pct_us`), and the lowest and highest voltage of every node
of int1 in the step cycle of cases fs and wst (`jump_lowest_v`, `jump_highest_v`, design note 20).
It runs at reltol 1e-5 and writes y1 of case fs around its step to `settle_fs.dat`.

## Bias (bias_op)

The bias cell alone, fed from the host's mirror, runs a 2 us transient (idle current is taken
from a transient, not from an operating point). `ibias_total_ua` is the cell's VDD current plus the
IBIAS current, averaged over the second microsecond.

## Bootstrap stress (boot_stress)

Two whole modulators run at the input's limits (u = +0.75 and -0.75 FS, common mode VCM + 0.1 V),
so that each input switch closes onto a plate that a v = -1 (or +1) cycle left at the far
reference. The outputs start at VCM, and the deck is judged from the cycle after which every
output common mode stays within 20 mV of VCM (it prints each cycle's figure). It uses gear
integration. `boot_stress_v` is the highest gate-source, gate-drain or drain-source voltage of any
device of int1's two input bootstraps, with gate to body counted only while no channel is formed,
and `junction_forward_v` is the largest forward bias of a drain or source junction against its
body. Each new worst device is printed as it is found. The startup bench prints the same stress
figure over its supply ramp and the 32 cycles after it (`boot_stress_ramp_v`).

## Switch on-resistance (ron_sw)

Each instance of int1_sw or int2_sw has only the measured switch's phase on, and each switch
passes 10 mV at its own level, so no other switch conducts beside it. Ron is 10 mV over the
current.

| figure | switch, and its level |
|---|---|
| `ron_boot_max_kohm`, `ron_boot_min_kohm` | int1's input switch, bootstrapped, P1D clocked, input stepped over VCM +/- 0.5 V, read before P1D falls |
| `ron_refp_kohm`, `ron_refn_kohm` | int1's VREFP pfet and VREFN nfet, DP or DN on, at VREFP and VREFN |
| `ron_reset_kohm` | int1's bottom-plate reset (two in series), P1 on while P1D is still low, at VCM |
| `ron_vcm_kohm`, `ron_sum_kohm` | int1's top plates to VCM (P1) and to the summing nodes (P2), at VCM |
| `ron_y1_max_kohm` | int2's y1 transmission gate, P1D on, y1 swept over VCM +/- 0.4 V |
| `ron2_refp_kohm`, `ron2_refn_kohm` | int2's reference switches onto Cd2, at VREFP and VREFN |
| `ron2_dvcm_kohm`, `ron2_svcm_kohm` | int2's Cd2 and Cs2 bottoms to VCM |
| `ron2_vcm_kohm`, `ron2_sum_kohm` | int2's top plates to VCM and to the summing nodes |
| `idd_boot_na` | average VDD current of the clocked input bootstrap over cycle 3 |

## DC staircase (mod_stair)

The whole modulator at reltol 1e-4 steps its input over seven levels from -0.7363 to
+0.7637 FS, 38 cycles a level after 22 settling cycles, each step landing in P2. The levels sit
0.0137 FS off the rational ones, whose short idle patterns would not separate the fit's terms.
`measure/stair_post.py` reads y1 as a mean over P1's hold and fits, over every window cycle, the
residual of int1's charge equation as each level's DC error plus int1's step error (on the
cycle's and the previous cycle's u - v) and its leak; each level's last cycle is left out,
because the next step kicks y1. It prints each level's error and its standard error
(`level_sd_fs`), the gain error, the offset, `inl_fs` (the largest error after gain and offset),
and the second and third harmonics that the fitted polynomial gives a -6 dBFS tone. At reltol
1e-3 the solver's own charge error in int1 (about 5e-4 FS a cycle at ff_hot) leaves the INL
unresolved (design note 45).

## Comparator (comp)

Two comparators, XC at 1 mV and XL at 0.2 V, each decide on a real int2 clocked by the clock
generator, so the kickback lands on ota2's output in hold. int2's references sit at VCM and DP and
DN are held on, so each Cd2 bottom plate sits on both reference pins and y2 moves only by a2 y1
(design note 35). y1 steps 100 ns after each CLK fall so that y2 alternates between -v and +v.
Until 10 ns, DC paths hold the summing nodes on their outputs and CTRL on the CMFB's settled value.
Both latches start at Q = 1, and the first decision (on y2 = 0) is not measured. The deck runs at
reltol 1e-5 (design note 13).

| figure | meaning |
|---|---|
| `t_decide_ns` | the worst delay from P1's rise to Q at VDD/2, decisions 1 to 8 |
| `idd_ua` | XC's supply current over eight cycles, DOUT's 50 fF included |
| `errors` | wrong DOUT 1 us after P1 rose, over 10 decisions of each comparator |

## Clock generator and DAC driver (clkgen)

The clock generator takes CLK from the host and drives phase lines loaded with the gates they
drive in int1_sw, int2_sw, ota1, ota2, the comparator and dacdrv (at their own sizes, with their
channel ends on the nodes they sit on in the IP) plus 25 fF of route each. P1 carries the most,
about 120 fF of gates. dacdrv takes P2D and a bit that flips 200 ns after each CLK rise, and its
outputs carry 100 fF. The deck runs gear at reltol 1e-5, and the figures come from two whole
cycles after one cycle of start.

| figure | meaning |
|---|---|
| `d_ns` | smallest delay from P1 to P1D and from P2 to P2D, both edges, at VDD/2 |
| `g_ns` | smallest gap from the last output of one family turning off to the first of the other turning on, complements included |
| `transfer_us` | smallest time from P2D on to P2 off |
| `d2g_ns` | largest 2d + g at one edge |
| `idd_ua`, `dac_idd_ua` | average supply current of the clock generator and of dacdrv |
| `dac_skew_ns` | largest delay from P2D rising to DP or DN rising |
| `dac_both_max_v` | highest value of min(DP, DN); below VDD/2 means DP and DN never overlap |

## Model (model_sndr, model_agree, model_sweep)

The model benches characterise the blocks afresh at their corner with `model/characterise.py`,
which runs ota1_ac, ota2_ac, ron_sw and two decks of its own through the sign-off's header and
netlist:
- `model/char_int.sp` runs both integrators at u = 0 with v = +1 -1 -1 +1 for cycles 0 to 15, then
  u = +1 and v = -1. The step cycle 16 holds its P2 for 4.5 clock periods, and four more cycles at
  v = -1 drive y1 into its swing. It gives the step sizes, jumps, slew, tau and swings. A least
  squares fit over hold cycles 8 to 15 and the held step gives a1, the constant step of each cycle
  and the step that follows a change of the bit (int1_isi).
- `model/char_noise.sp` runs `.noise` on int1's two phase networks with static phases as in
  ota1_ac. ngspice has no periodic noise analysis, so its figures are estimates.

model_sndr then runs the model in Icarus and prints `sndr_db`, and `sndr_noiseless_db` for the
same run without noise. model_sweep prints the SNDR at each input level with one seed,
`peak_sndr_db` and `dynamic_range_db` (from the levels of -20 dBFS and below). model_agree runs
`model/agree_mod.sp`, the whole modulator with a -6 dBFS tone at 1 kHz over 32 + 256 cycles, and
the model on the same tone. It prints `int1_rms_error_pct` (y1 rms of the model against the
transistors) and `step_error_pct` (one-cycle residuals from the transistors' own states).

## Decimator (dec_bench, dec_reset, dec_flow)

`benches/dec_sim.sh` compiles a bench with Icarus (`iverilog -g2012`), runs it, and fails when a
figure is missing. dec_bench runs rtl/sinc3.sv on the model's bitstream (a -6 dBFS tone at
300.8 Hz, nominal block parameters) and checks each of 600 words against a reference kernel of
three boxes of 128. dec_reset drives its own bitstreams (runs that reach both ends of the range, a
first-order loop on a 0.9 FS sine, and a 16-bit LFSR) and asserts reset inside a word period,
during the window's fill, on a word's edge, and for a long time.

| bench | figures |
|---|---|
| dec_bench | `failures`, `words` |
| dec_reset | `unknown_outputs`, `failures`, `words` |
| dec_flow | `route_violations`, `antenna_nets`, `setup_slack_ns`, `hold_slack_ns`, `core_area_um2`, `instances` |

dec_flow (`flow/run_flow.sh`) runs the stock ORFS stages from synthesis to finish in an empty work
folder under the run's folder, at the slow and the fast corner in one session, and reads its
figures from the flow's metrics.

## Make targets

| target | what it does |
|---|---|
| `make run` | the main job: mod_tt at tt and its plot (`doc/img/mod_tt.png`) |
| `make test` | the project's own tests of the measurement code and the model |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make bench B=int1_settle C=ss_cold` | one bench at one corner |
| `make layout` | the drawn cells into `build/gds` |
| `make plots` | the datasheet's pictures into `doc/img` (drawn cells, loop gains, settling, model) |
| `make sweep` | the model's SNDR against input level at the worst corner (long, outside CI) |
| `make crossings` | the crossings of the ranges and ota1's offset over mismatch samples (long, outside CI) |
