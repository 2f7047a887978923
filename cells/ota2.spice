* ota2
* ota1's topology scaled down for the second integrator, whose errors int1's gain suppresses in
* band; sizing in doc/sizing.md. OUTP rises when INP - INN rises.
* CTRLF is the CMFB's output and CTRLG the sink gates: int2.spice joins them, and the AC bench
* breaks the common-mode loop there.
.subckt ota2 VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC P1 P1B P2 P2B CTRLG CTRLF
* ---- amplifier core ----
* Input pair: W/L = 16/1 (16 um^2; int2's noise and offset are shaped by int1's gain); 0.25 uA
* each is deep weak inversion (gm/Id 28 at tt, 23 at 85 C); its VGS stays below ota1's, so the
* tail keeps its saturation at ss_cold.
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Tail: 2 UN units -> 0.5 uA, gate on VBN. At I_tail/2 it slews the 0.25 pC per side of int2's
* largest step in 1.0 us.
XMTA TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet sources: 2 UP units per side -> 0.5 uA, equal to the tail: a fully steered
* pair takes one side's whole source current and never more. Supply 1.0 uA (1.5 uA allowed).
XP1A FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1B FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2A FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2B FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
* pfet cascodes: 1 UC unit per side at 0.25 uA, the density of the bias cell's replica,
* so the sources get the VSD that the bias cell sets; short L keeps the fold-node pole high.
XPC1 OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2 OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* nfet cascodes: 1 UC unit per side, the bias replica's density: the sinks get its VDS.
XNC1 OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2 OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Sinks: 1 UN unit per side -> 0.25 uA when CTRLG = VBN; long L for low 1/f noise and
* high output resistance.
XN1 SN CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 SP CTRLG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Differential load: two 3 x 3 um MIM caps (about 22 fF each) between the outputs, antiparallel
* so that both outputs see the same plate parasitics. In the hold phase ota2 drives only the
* comparator (beta ~ 1, tens of fF); without them the loop crossed at 19 MHz with 45 deg of margin
* (ota2_ac, tt); with them it crosses near 8 MHz with 70 deg (ff_hot). Larger caps (2 x 55 fF)
* gave 76 to 80 deg but slowed int2's integration phase by 20%. A differential cap leaves the CM
* loop alone.
XCC1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCC2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ---- switched-capacitor CMFB ----
* In P1 the refresh caps take VCM and VBN; in P2 they sit in parallel with the sense caps, so
* CTRLF settles to VBN + (output CM - VCM).
* Sense caps: 6 x 6 um MIM (about 80 fF) each, bottom plate on the driven output, top on CTRLF.
* 4 x 4 (37 fF) left the output common mode 53 mV high through P1 at ff_hot: the refresh
* switches' charge on CTRLF at P2's fall, divided by the sense caps (doc/design-notes.md). At
* 80 fF the P1 shift is 22 mV (startup bench, ff_hot). The sinks' gates divide the CM signal by
* about 1.3.
XCS1 CTRLF OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCS2 CTRLF OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Refresh caps: 3 x 3 um MIM (about 22 fF), about half the sense caps: the CM error falls by
* about a third each clock cycle, with little load on the outputs.
XCR1 RT1 RB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCR2 RT2 RB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* Refresh switches: small transmission gates (lvt nfet 0.5/0.5, pfet 0.5/0.5): the caps are
* tens of fF, so even the ss_cold Ron near VCM (hundreds of kohm) settles well within a phase,
* and the minimum size keeps the charge injected onto CTRLF small.
* P1: bottom plates to VCM, top plates to VBN
XS1N RB1 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P RB1 P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N RT1 P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P RT1 P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3N RB2 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P RB2 P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4N RT2 P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P RT2 P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P2: refresh caps in parallel with the sense caps
XS5N RB1 P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P RB1 P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6N RT1 P2 CTRLF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6P RT1 P2B CTRLF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7N RB2 P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7P RB2 P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8N RT2 P2 CTRLF VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8P RT2 P2B CTRLF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota2
