* clockgen: non-overlapping four-phase clock generator for the modulator's switches.
* From CLK (256 kHz, 50 % duty): P1 high while CLK is high, P2 while CLK is low, each less the gaps;
* P1D and P2D are P1 and P2 delayed by d on both edges; B outputs are the complements.
* Cross-coupled NORs: N1 = NOR(CLKB, P2D), N2 = NOR(CLK, P1D), so a family rises only after the
* other family's delayed phase has fallen. Each side then runs
*   N -> gap stage (delays the rising edge only, by g) -> P, PB drivers
*   P -> delay stage (delays both edges by d) -> PD, PDB drivers, PD fed back to the other NOR.
* Sequence at CLK falling: P1 falls, d later P1D falls, g later P2 rises, d later P2D rises.
* Delays come from long-L inverters whose load is the next long-L gate: delay ~ L^2 for the least
* gate area (charge per cycle ~ W*L). The sizes give d, g of about 7 ns at ff_hot (>= 5 ns asked)
* and 2d + g of 38 ns at ss_cold, 43 ns at ss_hot (<= 50 ns asked): the delays spread about 2x
* from ff_hot to ss_hot. Each output drives about 100 fF.
.subckt clockgen VDD VSS CLK P1 P1B P1D P1DB P2 P2B P2D P2DB
* CLK complement for NOR1: minimum inverter, it drives one NOR input.
XICK CLK CLKB VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
* Cross-coupled NORs: minimum devices, they drive only the gap stages' long gates.
XNOR1 CLKB P2D N1 VDD VSS clockgen_nor2
XNOR2 CLK P1D N2 VDD VSS clockgen_nor2
* ---- P1 family ----
* Gap stage: G1's long nfet slows N1's rise into G1A falling; G2's long pfet slows G1B rising.
* L = 7 (both): g = 7.3 ns at ff_hot, 12.9 ns at ss_cold; L = 6 left g only 0.7 ns above its
* 5 ns floor at ff_hot. The falling edge passes the short devices and stays fast.
XG11 N1 G1A VDD VSS clockgen_inv nw=0.42 nl=7 pw=0.42 pl=0.15
XG12 G1A G1B VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.42 pl=7
* Sharpener: L = 0.5 limits the crowbar current while G1B ramps; its load is one driver's gate.
XG13 G1B G1C VDD VSS clockgen_inv nw=0.42 nl=0.5 pw=0.42 pl=0.5
* Output drivers for about 100 fF each: a 2 ns edge at ss_cold with nw = 0.42 um, pw = 0.84 um.
XDP1 G1C P1 VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
XDP1B P1 P1B VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
* Delay stage: two long-L inverters; D1, loaded by D2's long gate, sets d. D1's pfet is shorter
* (L = 2 against the nfet's 4.5) for its lower mobility, so both edges take about the same d
* (with L = 6 for both, P1D's fall took 28 ns against 15 ns for its rise at tt).
XD11 P1 D1A VDD VSS clockgen_inv nw=0.42 nl=4.5 pw=0.42 pl=2
XD12 D1A D1B VDD VSS clockgen_inv nw=0.42 nl=4.5 pw=0.42 pl=4.5
XD13 D1B D1C VDD VSS clockgen_inv nw=0.42 nl=0.5 pw=0.42 pl=0.5
XDP1D D1C P1D VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
XDP1DB P1D P1DB VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
* ---- P2 family: equal to the P1 family ----
XG21 N2 G2A VDD VSS clockgen_inv nw=0.42 nl=7 pw=0.42 pl=0.15
XG22 G2A G2B VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.42 pl=7
XG23 G2B G2C VDD VSS clockgen_inv nw=0.42 nl=0.5 pw=0.42 pl=0.5
XDP2 G2C P2 VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
XDP2B P2 P2B VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
XD21 P2 D2A VDD VSS clockgen_inv nw=0.42 nl=4.5 pw=0.42 pl=2
XD22 D2A D2B VDD VSS clockgen_inv nw=0.42 nl=4.5 pw=0.42 pl=4.5
XD23 D2B D2C VDD VSS clockgen_inv nw=0.42 nl=0.5 pw=0.42 pl=0.5
XDP2D D2C P2D VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
XDP2DB P2D P2DB VDD VSS clockgen_inv nw=0.42 nl=0.15 pw=0.84 pl=0.15
.ends clockgen

* Static CMOS inverter; sizes are set per instance above, with their reasons.
.subckt clockgen_inv A Y VDD VSS nw=0.42 nl=0.15 pw=0.84 pl=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={nw} l={nl} ad={0.29*nw} as={0.29*nw} pd={2*(nw+0.29)} ps={2*(nw+0.29)}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*(pw+0.29)} ps={2*(pw+0.29)}
.ends clockgen_inv

* Two-input NOR: minimum nfets in parallel; series pfets at 0.84 um so the rise into the gap
* stage's long gate (about 20 fF) takes about 1 ns at ss_cold.
.subckt clockgen_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clockgen_nor2
