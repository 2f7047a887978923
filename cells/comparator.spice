* comparator: the modulator's 1-bit quantiser. StrongARM latch (evaluates while CLK is high,
* resets while CLK is low), a NAND SR latch that holds the decision through the reset phase, and a
* two-inverter DOUT buffer for the host. CLK is P1 from the clock generator: the latch decides at
* the rise of P1, while the second integrator's outputs (INP, INN) are held since P2 fell.
* The latch outputs reach the SR latch through two minimum inverters each, which keep its stored
* state from loading them unequally (see XM25 to XM32).
* Q = 1 when INP > INN at the decision. No static current: with CLK low the tail is off and all four
* latch nodes sit at VDD; with CLK high one side ends at 0 V and the other at VDD, both inverters of
* the cross-coupled pair then conduct no current. The supply current is the dynamic charge of a few
* fF per node each cycle plus DOUT's 50 fF load when the bit changes: about 0.02 uA at tt. At ff_hot
* the average is 0.14 uA, mostly leakage (the switched charge grows only with VDD).
*
* Nodes: T tail; XP, XN drains of the input pair; OA (INP side, falls when INP > INN), OB.
.subckt comparator VDD VSS INP INN CLK Q QB DOUT
* Tail switch: its on-current only sets the speed; 1 um at minimum L regenerates 1 mV in a few ns
* at ss_cold, far inside the 100 ns asked, and adds little to the load on P1.
XM0 T CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Input pair: lvt for headroom with the input at VCM = 0.81 V at ss_cold; 1 x 0.5 um keeps the gate
* (about 4 fF) and so the kickback into the 0.8 pF integrator small; its offset (several mV) is
* inside the loop's second integrator gain and hurts nothing but a fraction of the range.
XM1 XP INP T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 XN INN T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cross-coupled inverters: minimum devices, least charge per cycle; regeneration is fast anyway.
XM3 OA OB XP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 OB OA XN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Reset switches: all four internal nodes to VDD while CLK is low, so no decision remembers the
* last one; minimum pfets charge a few fF each within the 1.9 us low phase many times over.
XM7 OA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 OB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Isolation: each latch output drives two minimum inverters in series before the SR latch. Loaded
* straight by the NANDs, OA and OB saw gate capacitances that depended on the stored Q (a NAND
* nfet with its channel formed or not): a hysteresis that held the last decision against 1 mV at
* ff_hot. The first inverter's gate is the same on both sides at every reset, whatever Q holds.
XM25 OA1 OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM26 OA1 OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 OA2 OA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 OA2 OA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 OB1 OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 OB1 OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 OB2 OB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM32 OB2 OB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND SR latch: Q = NAND(OA2, QB), QB = NAND(OB2, Q). Both inputs at VDD (reset) hold the state;
* OA falling sets Q = 1. Minimum devices: it drives only the buffer and dacdrv's two gates.
XM11 Q OA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 Q OA2 S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 S1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 QB OB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 QB OB2 S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 S2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DOUT buffer: a minimum inverter on Q, then one 2.5x larger for the 50 fF to the host (settles in
* a few ns, against 1 us allowed); a matching minimum inverter loads QB so Q and QB stay equal.
XM19 DB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 DB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM21 DOUT DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 DOUT DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 DBB QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM24 DBB QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
