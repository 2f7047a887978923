* dacdrv: the 1-bit DAC's switch drive. During P2D it selects which reference each integrator's
* feedback capacitor bottom plate takes: DP = Q AND P2D, DN = QB AND P2D, with complements DPB and
* DNB, static CMOS (NAND2 then inverter). Q and QB change at the rise of P1, while P2D is low, so DP
* and DN are both low whenever the decision moves. Each output drives about 100 fF (a bootstrapped
* transmission gate and a plain nfet per side, both integrators, plus route).
.subckt dacdrv VDD VSS Q QB P2D DP DPB DN DNB
* P side. NAND2: series nfets at 0.84 um so the falling DPB into 100 fF matches a 0.42 um single
* nfet; parallel pfets at 0.84 um for a 2 ns rise at ss_cold.
XNP1 DPB Q SP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNP2 SP P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPP1 DPB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPP2 DPB P2D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Inverter for DP: 100 fF in about 2 ns at ss_cold; pfet twice the nfet for equal edges.
XNP3 DP DPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP3 DP DPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* N side, equal to the P side.
XNN1 DNB QB SN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN2 SN P2D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPN1 DNB QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPN2 DNB P2D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN3 DN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN3 DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dacdrv
