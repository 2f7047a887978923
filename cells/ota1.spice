* ota1: first-integrator OTA of Ansa. Fully differential folded cascode, nfet_01v8_lvt input pair
* in weak inversion, pfet sources and lvt nfet sinks in strong inversion with long L, and a
* switched-capacitor common-mode feedback (CMFB) that drives the sink gates.
* Currents (unit copies of the bias cell's 0.25 uA units; see cells/bias.spice, docs/sizing.md):
*   tail 2.5 uA: slews the 0.86 pC per side of a full-scale step at I_tail/2 in 0.7 us
*   pfet sources 2 x 2.5 uA, output branches 2 x 1.25 uA; supply 5.0 uA (limit 5.5 uA)
* OUTP rises when INP - INN rises. The CMFB holds (OUTP + OUTN)/2 at VCM: in P1 the refresh caps
* take VCM (bottom plate) and VBN (top plate); in P2 they sit in parallel with the sense caps
* (OUTP/OUTN to CTRL), so CTRL settles to VBN + (output CM - VCM) and the sinks carry their
* design current when the output CM is at VCM. The helper subcircuits ota1_core and ota1_cmfb
* exist so that the CM loop can be broken at CTRL in benches/ota1_ac.sp.

* ---- amplifier core (CTRL is the sink-gate net that the CMFB drives) ----
.subckt ota1_core VDD VSS INP INN OUTP OUTN CTRL VBN VBNC VBP VBPC
* Input pair: W/L = 48/1 (48 um^2 each, >= 40 um^2 for 1/f noise and offset); 1.25 uA each is
* deep weak inversion (gm/Id 27 at tt, 23 at 85 C); the wide W keeps VGS near 0.51 V at ss_cold,
* so the tail keeps about 0.3 V of VDS with the inputs at VCM = 0.81 V.
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 FP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* Tail: 10 UN units -> 2.5 uA, gate on VBN.
XMTA TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTB TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTC TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTD TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTE TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTF TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTG TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTH TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTI TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTJ TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pfet sources: 10 UP units per side -> 2.5 uA, equal to the tail: a fully steered
* pair takes one side's whole source current and never more.
XP1A FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1B FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1C FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1D FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1E FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1F FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1G FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1H FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1I FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP1J FN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2A FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2B FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2C FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2D FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2E FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2F FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2G FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2H FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2I FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
XP2J FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=10 ad=0.232 as=0.232 pd=2.18 ps=2.18
* pfet cascodes: 5 UC unit(s) per side at 1.25 uA, the density of the bias cell's replica,
* so the sources get the VSD that the bias cell sets; short L keeps the fold-node pole high.
XPC1A OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1B OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1C OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1D OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC1E OUTN VBPC FN VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2A OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2B OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2C OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2D OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XPC2E OUTP VBPC FP VDD sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* nfet cascodes: 5 UC unit(s) per side, the bias replica's density: the sinks get its VDS.
XNC1A OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1B OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1C OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1D OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC1E OUTN VBNC SN VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2A OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2B OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2C OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2D OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XNC2E OUTP VBNC SP VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Sinks: 5 UN unit(s) per side -> 1.25 uA when CTRL = VBN; long L for low 1/f noise and
* high output resistance.
XN1A SN CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1B SN CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1C SN CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1D SN CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1E SN CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2A SP CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2B SP CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2C SP CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2D SP CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2E SP CTRL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota1_core

* ---- switched-capacitor CMFB ----
.subckt ota1_cmfb VDD VSS OUTP OUTN CTRL VCM VBN P1 P1B P2 P2B
* Sense caps: 6 x 6 um MIM (about 80 fF) each, bottom plate on the driven output, top on CTRL.
* The sinks' gates (2 x 50 um^2) divide the CM signal by about 4: the CM loop keeps ample DC gain
* and crosses unity well below the differential loop.
XCS1 CTRL OUTP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCS2 CTRL OUTN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Refresh caps: 4 x 4 um MIM (about 37 fF), about half the sense caps: the CM error falls by about
* a third each clock cycle, and each P2 connection loads the outputs by only 37 fF.
XCR1 RT1 RB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCR2 RT2 RB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Refresh switches: small transmission gates (lvt nfet 0.5/0.5, pfet 0.5/0.5): the caps are
* tens of fF, so even the ss_cold Ron near VCM (hundreds of kohm) settles well within a phase,
* and the minimum size keeps the charge injected onto CTRL small.
* P1: bottom plates to VCM, top plates to VBN.
XS1N RB1 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P RB1 P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N RT1 P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2P RT1 P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3N RB2 P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3P RB2 P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4N RT2 P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4P RT2 P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P2: refresh caps in parallel with the sense caps (bottom to the output, top to CTRL).
XS5N RB1 P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS5P RB1 P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6N RT1 P2 CTRL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS6P RT1 P2B CTRL VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7N RB2 P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS7P RB2 P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8N RT2 P2 CTRL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS8P RT2 P2B CTRL VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota1_cmfb

* ---- the cell: core + CMFB ----
.subckt ota1 VDD VSS INP INN OUTP OUTN VCM VBN VBNC VBP VBPC P1 P1B P2 P2B
XCORE VDD VSS INP INN OUTP OUTN CTRL VBN VBNC VBP VBPC ota1_core
XCMFB VDD VSS OUTP OUTN CTRL VCM VBN P1 P1B P2 P2B ota1_cmfb
.ends ota1
